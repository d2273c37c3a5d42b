* IFP carries 10 + 90 = 100 fF and IFN 10 + 94.9 = 104.9 fF, 4.9% apart
.subckt top IFP IFN VDD VSS
X0 IFP IFN VSS sky130_fd_pr__res_xhigh_po_5p73 l=25
Cw0 IFP IFN 10f
Cw1 IFP VSS 9e-14
Cw2 IFN VSS 94.9f
Cw3 VDD VSS 500f
.ends top
