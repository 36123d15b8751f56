* fet models
