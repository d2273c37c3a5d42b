* rx_tub_test, extracted by Magic
.subckt rx_tub_test RFP RFN LOP LON IFP IFN B NW SUB
X0 LOP RFP IFP B sky130_fd_pr__nfet_01v8_lvt ad=1.09375 pd=6.6 as=2.1875 ps=13.2 w=6.25 l=0.15
X1 IFP RFP LOP B sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=1.09375 ps=6.6 w=6.25 l=0.15
X2 LON RFN IFP B sky130_fd_pr__nfet_01v8_lvt ad=1.09375 pd=6.6 as=1.09375 ps=6.6 w=6.25 l=0.15
X3 LOP RFP IFP B sky130_fd_pr__nfet_01v8_lvt ad=1.09375 pd=6.6 as=0 ps=0 w=6.25 l=0.15
X4 IFP RFN LON B sky130_fd_pr__nfet_01v8_lvt ad=1.09375 pd=6.6 as=1.09375 ps=6.6 w=6.25 l=0.15
X5 LON LON LON B sky130_fd_pr__nfet_01v8_lvt ad=1.09375 pd=6.6 as=5.46875 ps=33 w=6.25 l=0.15
X6 LOP RFP IFP B sky130_fd_pr__nfet_01v8_lvt ad=1.09375 pd=6.6 as=1.09375 ps=6.6 w=6.255 l=0.15
X7 LON LON LON B sky130_fd_pr__nfet_01v8_lvt ad=2.1875 pd=13.2 as=0 ps=0 w=6.25 l=0.15
X8 LON RFN IFP B sky130_fd_pr__nfet_01v8_lvt ad=1.09375 pd=6.6 as=1.09375 ps=6.6 w=6.25 l=0.15
X9 LOP RFN IFN B sky130_fd_pr__nfet_01v8_lvt ad=1.09375 pd=6.6 as=1.09375 ps=6.6 w=6.25 l=0.155
X10 IFN RFP LON NW sky130_fd_pr__pfet_01v8_lvt ad=1.09375 pd=6.6 as=1.09375 ps=6.6 w=6.25 l=0.15
X11 LOP IFN SUB sky130_fd_pr__res_xhigh_po_2p85 l=25
Cw0 B IFN 1.94734e-15
Cw1 B IFP 2.0512e-15
Cw2 B LON 3.219e-15
Cw3 B NW 6.65256e-14
Cw4 IFN LON 1.8203e-14
Cw5 IFP LOP 1.82035e-14
Cw6 LON LOP 1.4477e-16
Cw7 NW SUB 8.29509e-14
Cw8 RFN RFP 7.91975e-15
.ends rx_tub_test
