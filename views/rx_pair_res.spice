* rx_pair_res schematic, written by rxbuild from its rxcells description

.subckt rx_res_xhigh_po_w2850_l5520 P N B
XR0 P N B sky130_fd_pr__res_xhigh_po_2p85 l=5.52
.ends rx_res_xhigh_po_w2850_l5520

.subckt rx_pair_res_core PA NA PB NB B
XD0_0 B B B rx_res_xhigh_po_w2850_l5520
XA0_1 PA NA B rx_res_xhigh_po_w2850_l5520
XB0_2 PB NB B rx_res_xhigh_po_w2850_l5520
XB0_3 PB NB B rx_res_xhigh_po_w2850_l5520
XA0_4 PA NA B rx_res_xhigh_po_w2850_l5520
XD0_5 B B B rx_res_xhigh_po_w2850_l5520
.ends rx_pair_res_core

.subckt rx_pair_res PA NA PB NB B
Xcontents PA NA PB NB B rx_pair_res_core
.ends rx_pair_res
