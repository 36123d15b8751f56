* extra models
