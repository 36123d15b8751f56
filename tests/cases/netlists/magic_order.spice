* NGSPICE file in the form Magic writes, ports in another order than the CDL

.subckt sky130_fd_sc_hd__clkinv_8 VGND VPWR A Y
+ VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
C0 Y VGND 0.4f $ **FLOATING
.ends

.subckt sky130_fd_sc_hd__a2bb2oi_1 A1_N A2_N B1 B2 VGND VNB VPB VPWR Y X
X0 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
