Divider with a capacitor, operating point and step
V1 in 0 DC 2 PWL(0 0 1n 2 750u 2)
R1 in out 1k
R2 out 0 3k
C1 out 0 1u

.control
set num_threads=1
op
tran 50u 1.5m 0 50u
set filetype=binary
write op_tran_binary.raw op1.all tran1.all
.endc
.end
