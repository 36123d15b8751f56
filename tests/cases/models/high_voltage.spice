* 20 V NFET, whose kit subckt instantiates diodes of models_diodes.spice
.subckt hv_switch D G S
X0 D G S S sky130_fd_pr__nfet_20v0 w=30 l=1
.ends hv_switch
