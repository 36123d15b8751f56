* CDL cases for the plain column

.SUBCKT sky130_fd_sc_hd__case_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=3 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP0 Y A VPWR VPB pfet_01v8_hvt w=790000u l=150000u
+ ad=2.1725e+11p pd=2.13e+06u as=0p ps=0u
.ENDS sky130_fd_sc_hd__case_inv

.SUBCKT sky130_fd_sc_hd__case_buf A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XI0 A VGND VNB VPB VPWR mid / sky130_fd_sc_hd__case_inv
XI1 mid VGND VNB VPB VPWR X / sky130_fd_sc_hd__case_inv
.ENDS sky130_fd_sc_hd__case_buf

.SUBCKT sky130_fd_sc_hd__case_mult A VGND VNB Y
*.PININFO A:I VGND:I VNB:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=2
.ENDS sky130_fd_sc_hd__case_mult

.SUBCKT sky130_fd_sc_hd__case_nowidth A VGND VNB Y
*.PININFO A:I VGND:I VNB:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 l=0.15
.ENDS sky130_fd_sc_hd__case_nowidth

.SUBCKT sky130_fd_sc_hd__case_badcount A VGND VNB Y
*.PININFO A:I VGND:I VNB:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=two w=0.42 l=0.15
.ENDS sky130_fd_sc_hd__case_badcount

.SUBCKT sky130_fd_sc_hd__case_resistor VGND VPWR LO
*.PININFO VGND:I VPWR:I LO:O
rI0 VGND LO sky130_fd_pr__res_generic_po
.ENDS sky130_fd_sc_hd__case_resistor

.SUBCKT sky130_fd_sc_hd__case_garbled A VGND VNB Y
*.PININFO A:I VGND:I VNB:I Y:O
QQ0 Y A VGND npn
.ENDS sky130_fd_sc_hd__case_garbled

.SUBCKT sky130_fd_sc_hd__case_nodirection A VGND VNB Y
*.PININFO A:I VGND:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS sky130_fd_sc_hd__case_nodirection

.SUBCKT sky130_fd_sc_hd__case_unended A VGND VNB Y
*.PININFO A:I VGND:I VNB:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
