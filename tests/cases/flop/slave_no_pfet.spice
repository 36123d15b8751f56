* sdfrtp_1 whose slave input is an nfet alone, so S0 has no transmission gate

.subckt sky130_fd_sc_hd__sdfrtp_1 CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I RESET_B:I SCD:I SCE:I VGND:I VNB:I VPB:I VPWR:I Q:O
XI642 clkneg CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI636 clkpos clkneg VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI42 db clkneg M0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XI656 net84 S0 net114 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI657 net114 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI33 net107 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI634 sceb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4 M0 clkpos net95 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XI34 net95 M1 net107 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI655 S0 clkneg net83 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XI652 Q net84 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI654 net83 net84 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI647 M1 M0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XI649 M1 clkpos S0 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XI98 db D n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI103 n1 SCD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XI120 db SCE n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI104 n0 sceb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI643 clkneg CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XI635 clkpos clkneg VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XI43 db clkpos M0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI662 net187 net84 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI659 net84 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI664 S0 clkpos net187 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI658 net84 S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI30 net166 M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI31 M0 clkneg net166 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI32 net166 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XI663 Q net84 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XI648 M1 M0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI633 sceb SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
XI101 db sceb p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
XI107 p0 SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
XI94 db D p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
XI108 p1 SCD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
.ends sky130_fd_sc_hd__sdfrtp_1
