* rx_pair_nat schematic, written by rxbuild from its rxcells description

.subckt rx_mos_nfet_03v3_nvt_w5000_l500_nf6 D G S B
XM0 D G S B sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 nf=1 m=6 mult=6 ad=0.875 as=1.166666 pd=0.35 ps=2.133
.ends rx_mos_nfet_03v3_nvt_w5000_l500_nf6

.subckt rx_pair_nat_core DA GA SA DB GB SB B
XD0_0 B B B B rx_mos_nfet_03v3_nvt_w5000_l500_nf6
XA0_1 DA GA SA B rx_mos_nfet_03v3_nvt_w5000_l500_nf6
XB0_2 DB GB SB B rx_mos_nfet_03v3_nvt_w5000_l500_nf6
XD0_3 B B B B rx_mos_nfet_03v3_nvt_w5000_l500_nf6
XD1_0 B B B B rx_mos_nfet_03v3_nvt_w5000_l500_nf6
XB1_1 DB GB SB B rx_mos_nfet_03v3_nvt_w5000_l500_nf6
XA1_2 DA GA SA B rx_mos_nfet_03v3_nvt_w5000_l500_nf6
XD1_3 B B B B rx_mos_nfet_03v3_nvt_w5000_l500_nf6
.ends rx_pair_nat_core

.subckt rx_pair_nat DA GA SA DB GB SB B
Xcontents DA GA SA DB GB SB B rx_pair_nat_core
.ends rx_pair_nat
