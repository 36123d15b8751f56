* inverter whose NFET is the low-threshold device
.subckt lvt_inverter A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends lvt_inverter
