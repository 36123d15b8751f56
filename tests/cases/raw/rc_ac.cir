RC low-pass with its corner at 1 kHz
V1 in 0 DC 0 AC 1
R1 in out 159.15494309189535
C1 out 0 1u

.control
set num_threads=1
ac dec 5 100 10k
set filetype=binary
write rc_ac_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_ac_ascii.raw v(in) v(out) i(v1)
.endc
.end
