* qpmixer schematic, written by rxbuild from its rxcells description

.subckt rx_mos_nfet_03v3_nvt_w11000_l900_nf20 D G S B
XM0 D G S B sky130_fd_pr__nfet_03v3_nvt w=11 l=0.9 nf=1 m=20 mult=20 ad=1.925 as=2.1175 pd=0.35 ps=1.485
.ends rx_mos_nfet_03v3_nvt_w11000_l900_nf20

.subckt rx_moscap_w11000_l900_nf20 P B
Xgate B P B B rx_mos_nfet_03v3_nvt_w11000_l900_nf20
.ends rx_moscap_w11000_l900_nf20

.subckt qpmixer_cvg_pair PA PB B
XA0_0 PA B rx_moscap_w11000_l900_nf20
XB0_1 PB B rx_moscap_w11000_l900_nf20
XB1_0 PB B rx_moscap_w11000_l900_nf20
XA1_1 PA B rx_moscap_w11000_l900_nf20
.ends qpmixer_cvg_pair

.subckt qpmixer_cvg PA PB B
Xcontents PA PB B qpmixer_cvg_pair
.ends qpmixer_cvg

.subckt rx_mos_nfet_01v8_lvt_w6125_l250_nf4 D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8_lvt w=6.125 l=0.25 nf=1 m=4 mult=4 ad=1.071875 as=1.607812 pd=0.35 ps=3.587
.ends rx_mos_nfet_01v8_lvt_w6125_l250_nf4

.subckt qpmixer_replica_pair DA GA SA DB GB SB B
XD0_0 B B B B rx_mos_nfet_01v8_lvt_w6125_l250_nf4
XA0_1 DA GA SA B rx_mos_nfet_01v8_lvt_w6125_l250_nf4
XB0_2 DB GB SB B rx_mos_nfet_01v8_lvt_w6125_l250_nf4
XB0_3 DB GB SB B rx_mos_nfet_01v8_lvt_w6125_l250_nf4
XA0_4 DA GA SA B rx_mos_nfet_01v8_lvt_w6125_l250_nf4
XD0_5 B B B B rx_mos_nfet_01v8_lvt_w6125_l250_nf4
.ends qpmixer_replica_pair

.subckt qpmixer_replica_core DA GA SA DB GB SB B NW
Xcontents DA GA SA DB GB SB B qpmixer_replica_pair
.ends qpmixer_replica_core

.subckt qpmixer_replica DA GA SA DB GB SB B NW SUB
Xtub DA GA SA DB GB SB B NW qpmixer_replica_core
.ends qpmixer_replica

.subckt rx_quad_nfet_01v8_lvt_w7350_l250_f40 RFP RFN LOP LON IFP IFN B
XM1 IFP RFP LOP B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 nf=1 m=40 mult=40 ad=1.28625 as=1.28625 pd=0.35 ps=0.35
XM2 IFN RFN LOP B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 nf=1 m=40 mult=40 ad=1.28625 as=1.28625 pd=0.35 ps=0.35
XM3 IFN RFP LON B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 nf=1 m=40 mult=40 ad=1.28625 as=1.28625 pd=0.35 ps=0.35
XM4 IFP RFN LON B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 nf=1 m=40 mult=40 ad=1.28625 as=1.28625 pd=0.35 ps=0.35
XMD1 LOP LOP LOP B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 nf=1 m=1 mult=1 ad=3.85875 as=0 pd=8.4 ps=0
XMD2 LOP LOP LOP B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 nf=1 m=1 mult=1 ad=3.85875 as=0 pd=8.4 ps=0
XMD3 LON LON LON B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 nf=1 m=1 mult=1 ad=3.85875 as=0 pd=8.4 ps=0
XMD4 LON LON LON B sky130_fd_pr__nfet_01v8_lvt w=7.35 l=0.25 nf=1 m=1 mult=1 ad=3.85875 as=0 pd=8.4 ps=0
.ends rx_quad_nfet_01v8_lvt_w7350_l250_f40

.subckt qpmixer_quad_core RFP RFN LOP LON IFP IFN B NW
Xcontents RFP RFN LOP LON IFP IFN B rx_quad_nfet_01v8_lvt_w7350_l250_f40
.ends qpmixer_quad_core

.subckt qpmixer_quad RFP RFN LOP LON IFP IFN B NW SUB
Xtub RFP RFN LOP LON IFP IFN B NW qpmixer_quad_core
.ends qpmixer_quad

.subckt rx_res_xhigh_po_w5730_l25000 P N B
XR0 P N B sky130_fd_pr__res_xhigh_po_5p73 l=25
.ends rx_res_xhigh_po_w5730_l25000

.subckt qpmixer_load_pair PA NA PB NB B
XD0_0 B B B rx_res_xhigh_po_w5730_l25000
XA0_1 PA NA B rx_res_xhigh_po_w5730_l25000
XB0_2 PB NB B rx_res_xhigh_po_w5730_l25000
XB0_3 PB NB B rx_res_xhigh_po_w5730_l25000
XA0_4 PA NA B rx_res_xhigh_po_w5730_l25000
XA0_5 PA NA B rx_res_xhigh_po_w5730_l25000
XB0_6 PB NB B rx_res_xhigh_po_w5730_l25000
XB0_7 PB NB B rx_res_xhigh_po_w5730_l25000
XA0_8 PA NA B rx_res_xhigh_po_w5730_l25000
XD0_9 B B B rx_res_xhigh_po_w5730_l25000
.ends qpmixer_load_pair

.subckt qpmixer_load PA NA PB NB B
Xcontents PA NA PB NB B qpmixer_load_pair
.ends qpmixer_load

.subckt qpmixer RFP RFN VG LOP LON IFP IFN VDD VSS
Xcvg VG VG VSS qpmixer_cvg
Xreplica VG VG LOP VG VG LON VSS VDD VSS qpmixer_replica
Xquad RFP RFN LOP LON IFP IFN VSS VDD VSS qpmixer_quad
Xload VDD IFP VDD IFN VSS qpmixer_load
.ends qpmixer
