* pincouple arc bench: sky130_fd_sc_hd__a2bb2oi_1 (extracted, tt), a2bb2oi_1 extracted 0.0531329 ns window 0.32 ns deck 0
.lib models.lib.spice tt
.include sky130_fd_sc_hd__a2bb2oi_1.spice
.temp 25
.options noinit klu seed=1

vsupply vdd 0 1.8

* u00: B1 rise, slew 0.0531329 ns, load 0.0017224 pF, side state A1_N=1 A2_N=1 B2=1
vu00 u00_B1 0 pwl(0 0 2e-11 0 1.08554833e-10 1.8)
xu00 u00_A1_N u00_A2_N u00_B1 u00_B2 0 0 vdd vdd u00_Y sky130_fd_sc_hd__a2bb2oi_1
vu00_A1_N u00_A1_N 0 1.8
vu00_A2_N u00_A2_N 0 1.8
vu00_B2 u00_B2 0 1.8
cu00_Y u00_Y 0 0.0017224p

* u01: B1 fall, slew 0.0531329 ns, load 0.0339051 pF, side state A1_N=1 A2_N=1 B2=1
vu01 u01_B1 0 pwl(0 1.8 2e-11 1.8 1.08554833e-10 0)
xu01 u01_A1_N u01_A2_N u01_B1 u01_B2 0 0 vdd vdd u01_Y sky130_fd_sc_hd__a2bb2oi_1
vu01_A1_N u01_A1_N 0 1.8
vu01_A2_N u01_A2_N 0 1.8
vu01_B2 u01_B2 0 1.8
cu01_Y u01_Y 0 0.0339051p


.control
set num_threads=1
save v(u00_b1) v(u00_y) v(u01_b1) v(u01_y)
tran 1.771e-12 4.28555e-10 0 1.771e-12
write out.raw
.endc
.end
