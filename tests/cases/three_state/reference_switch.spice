* Second reference for the three-state benches, written for pincouple's tests.
* Ideal switches tie Z to VPWR while A is high and TE_B is below 60% of 1.8 V, and to
* VGND while A is low and TE_B is below 40%. Once its switch opens, Z moves only
* through the bench's pull resistor and load, so the disable delay is R C ln(1/(1 - share))
* after TE_B crosses 60% (Z driven high) or 40% (Z driven low).
.subckt refswitch A TE_B VGND VNB VPB VPWR Z
shigh_data VPWR high A VGND data_high
shigh_enable high Z VGND TE_B enable_high
slow_data VGND low VGND A data_low
slow_enable low Z VGND TE_B enable_low
.model data_high sw vt=0.9 vh=0 ron=1 roff=1e12
.model data_low sw vt=-0.9 vh=0 ron=1 roff=1e12
.model enable_high sw vt=-1.08 vh=0 ron=1 roff=1e12
.model enable_low sw vt=-0.72 vh=0 ron=1 roff=1e12
.ends
