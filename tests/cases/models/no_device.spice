* RC load without any kit device
.subckt rc_load A B
R0 A B 1k
C0 B 0 1f
.ends rc_load
