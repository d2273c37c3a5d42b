* The value of Cw2 is garbled
.subckt top IFP IFN VDD VSS
Cw0 IFP IFN 10f
Cw1 IFP VSS 9e-14
Cw2 IFN VSS 94.9x
.ends top
