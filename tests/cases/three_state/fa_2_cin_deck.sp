* pincouple arc bench: sky130_fd_sc_hd__fa_2 (plain, tt), fa_2 plain 1.5 ns window 1.28 ns deck 3
.lib models.lib.spice tt
.include sky130_fd_sc_hd__fa_2.spice
.temp 25
.options noinit klu seed=1

vsupply vdd 0 1.8

* u00: CIN fall, slew 1.5 ns, load 0.0848957 pF, side state A=0 B=1
vu00 u00_CIN 0 pwl(0 1.8 2e-11 1.8 2.52e-09 0)
xu00 u00_A u00_B u00_CIN 0 0 vdd vdd u00_COUT u00_SUM sky130_fd_sc_hd__fa_2
vu00_A u00_A 0 0
vu00_B u00_B 0 1.8
cu00_SUM u00_SUM 0 0.0848957p


.control
set num_threads=1
save v(u00_cin) v(u00_cout) v(u00_sum)
tran 5e-12 3.8e-09 0 5e-12
write out.raw
.endc
.end
