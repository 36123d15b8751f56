* model library tree for the runner's include walk
.lib tt
.include "sub/fet.spice"
.lib corner.spice tt
.endl tt
.lib ss
.include sub/fet.spice
.endl ss
