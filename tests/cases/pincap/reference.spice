* Second references for the pin capacitance bench, written for pincouple's tests.
* A linear 10 fF capacitor to ground.
.subckt refcap_linear A VGND VNB VPB VPWR Y
c1 A VGND 10f
e1 yi VGND VPWR A 1
r1 yi Y 1
.ends

* 4 fF to ground plus 3 fF to an ideal inverting node (Y = VPWR - A), so free runs
* see Cg + 2 Cm = 10 fF and runs with Y clamped see Cg + Cm = 7 fF. The 1 ohm
* resistor lets a clamp source hold Y without a loop of voltage sources.
.subckt refcap_miller A VGND VNB VPB VPWR Y
cg A VGND 4f
cm A Y 3f
e1 yi VGND VPWR A 1
r1 yi Y 1
.ends
