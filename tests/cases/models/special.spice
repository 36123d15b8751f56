* pass gate on mux4_2's special FET, which models_fet.spice lacks
.subckt special A B S VGND
X0 A S B VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends special
