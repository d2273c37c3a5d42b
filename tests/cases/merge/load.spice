* rx_load_test, extracted by Magic
.subckt rx_load_test VDD_LOAD_PLUS_SIDE IF_PLUS_LOAD_NODE VDD_LOAD_MINUS_SIDE IF_MINUS_LOAD_NODE
+ VSS_BODY
X0 VSS_BODY VDD_LOAD_PLUS_SIDE VSS_BODY VSS_BODY sky130_fd_pr__nfet_03v3_nvt ad=1.75 pd=10.35 as=798 ps=4.7196k w=10 l=0.9
X1 VSS_BODY VDD_LOAD_PLUS_SIDE VSS_BODY VSS_BODY sky130_fd_pr__nfet_03v3_nvt ad=1.75 pd=10.35 as=0 ps=0 w=10 l=0.9
X2 VDD_LOAD_PLUS_SIDE IF_PLUS_LOAD_NODE VSS_BODY sky130_fd_pr__res_xhigh_po_2p85 l=5.52
X3 VSS_BODY VDD_LOAD_PLUS_SIDE VSS_BODY VSS_BODY sky130_fd_pr__nfet_03v3_nvt ad=1.75 pd=10.35 as=0 ps=0 w=10 l=0.9
X4 VSS_BODY VDD_LOAD_MINUS_SIDE VSS_BODY VSS_BODY sky130_fd_pr__nfet_03v3_nvt ad=3.5 pd=20.7 as=798 ps=4.7196k w=10 l=0.9
X5 VDD_LOAD_MINUS_SIDE IF_MINUS_LOAD_NODE VSS_BODY sky130_fd_pr__res_xhigh_po_2p85 l=5.52
X6 VSS_BODY VDD_LOAD_MINUS_SIDE VSS_BODY VSS_BODY sky130_fd_pr__nfet_03v3_nvt ad=1.75 pd=10.35 as=0 ps=0 w=10 l=0.9
Cw0 VSS_BODY IF_PLUS_LOAD_NODE 1.2f
Cw1 VSS_BODY IF_MINUS_LOAD_NODE 1.25f
Cw2 VSS_BODY VDD_LOAD_PLUS_SIDE 8.41e-15
Cw3 VSS_BODY VDD_LOAD_MINUS_SIDE 8.4e-15
Cw4 IF_PLUS_LOAD_NODE IF_MINUS_LOAD_NODE 3.3e-16
.ends rx_load_test
