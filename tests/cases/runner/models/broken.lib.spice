* names a file that is not there
.lib tt
.include "sub/nokit.spice"
.endl tt
