* rx_pair_cap schematic, written by rxbuild from its rxcells description

.subckt rx_mos_nfet_03v3_nvt_w10000_l900_nf18 D G S B
XM0 D G S B sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1 m=18 mult=18 ad=1.75 as=1.944444 pd=0.35 ps=1.5
.ends rx_mos_nfet_03v3_nvt_w10000_l900_nf18

.subckt rx_moscap_w10000_l900_nf18 P B
Xgate B P B B rx_mos_nfet_03v3_nvt_w10000_l900_nf18
.ends rx_moscap_w10000_l900_nf18

.subckt rx_pair_cap_core PA PB B
XD0_0 B B rx_moscap_w10000_l900_nf18
XA0_1 PA B rx_moscap_w10000_l900_nf18
XB0_2 PB B rx_moscap_w10000_l900_nf18
XA0_3 PA B rx_moscap_w10000_l900_nf18
XB0_4 PB B rx_moscap_w10000_l900_nf18
XD0_5 B B rx_moscap_w10000_l900_nf18
XD1_0 B B rx_moscap_w10000_l900_nf18
XB1_1 PB B rx_moscap_w10000_l900_nf18
XA1_2 PA B rx_moscap_w10000_l900_nf18
XB1_3 PB B rx_moscap_w10000_l900_nf18
XA1_4 PA B rx_moscap_w10000_l900_nf18
XD1_5 B B rx_moscap_w10000_l900_nf18
.ends rx_pair_cap_core

.subckt rx_pair_cap PA PB B
Xcontents PA PB B rx_pair_cap_core
.ends rx_pair_cap
