* poly resistor: a kit device, but not a FET of models_fet.spice
.subckt poly_load A B VGND
X0 A B VGND sky130_fd_pr__res_xhigh_po w=0.35 l=5
.ends poly_load
