* corner file
.lib tt
.include "../models/sub/extra.spice"
.endl tt
