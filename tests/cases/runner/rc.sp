* pincouple runner test: RC step
vin in 0 pwl(0 0 1p 1)
r1 in out {resistance}
c1 out 0 1p
{extra}
.control
set num_threads=1
save v(out)
tran 10p 3n
write {raw}
.endc
.end
