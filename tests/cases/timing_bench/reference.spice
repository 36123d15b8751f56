* Second reference for the arc bench, written for pincouple's tests.
* An ideal 1.5 kohm resistor from A to Y. The bench's own load capacitor on Y
* completes the RC, so Y follows A with tau = 1.5 kohm x load.
.subckt refrc A VGND VNB VPB VPWR Y
r1 A Y 1.5k
.ends
