* IFN carries 10 + 90 = 100 fF and IFP 10 + 95.1 = 105.1 fF, 5.1% apart
.subckt top IFP IFN VDD VSS
X0 IFP IFN VSS sky130_fd_pr__res_xhigh_po_5p73 l=25
Cw0 IFP IFN 10f
Cw1 IFN VSS 9e-14
Cw2 IFP VSS 95.1f
Cw3 VDD VSS 500f
.ends top
