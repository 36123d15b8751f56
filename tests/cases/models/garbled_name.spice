* device name with a dash
.subckt dashed A Y VGND
X0 Y A VGND VGND sky130_fd_pr__nfet-01v8 w=0.42 l=0.15
.ends dashed
