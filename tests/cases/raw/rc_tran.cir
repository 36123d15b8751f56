RC step response, 1k and 1u
V1 in 0 PWL(0 0 1n 1 1m 1)
R1 in out 1k
C1 out 0 1u

.control
set num_threads=1
tran 50u 2m 0 50u
set filetype=binary
write rc_tran_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out) i(v1)
.endc
.end
