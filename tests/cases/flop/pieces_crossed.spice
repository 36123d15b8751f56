* a resistor joining pieces of two different nets, which a Magic extraction never writes
.subckt sky130_fd_sc_hd__sdfrtp_1 CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q
X0 Q.t0 a_1767_21.t5 VPWR.t4 VPB.t3 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Q.t1 a_1767_21.t3 VGND.t3 VNB.t3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Q Q.t0 353.606
R1 Q Q.t1 209.923
R2 a_1767_21.t5 a_1767_21.t3 20.5
R3 a_1767_21.t3 a_1592_47.t4 12.5
R4 VPWR VPWR.t4 3.1
R5 VGND VGND.t3 2.7
.ends
