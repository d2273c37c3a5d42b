* rx_quad_tub schematic, written by rxbuild from its rxcells description

.subckt rx_quad_nfet_01v8_lvt_w6250_l150_f16 RFP RFN LOP LON IFP IFN B
XM1 IFP RFP LOP B sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=16 mult=16 ad=1.09375 as=1.09375 pd=0.35 ps=0.35
XM2 IFN RFN LOP B sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=16 mult=16 ad=1.09375 as=1.09375 pd=0.35 ps=0.35
XM3 IFN RFP LON B sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=16 mult=16 ad=1.09375 as=1.09375 pd=0.35 ps=0.35
XM4 IFP RFN LON B sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=16 mult=16 ad=1.09375 as=1.09375 pd=0.35 ps=0.35
XMD1 LOP LOP LOP B sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=1 mult=1 ad=3.28125 as=0 pd=7.3 ps=0
XMD2 LOP LOP LOP B sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=1 mult=1 ad=3.28125 as=0 pd=7.3 ps=0
XMD3 LON LON LON B sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=1 mult=1 ad=3.28125 as=0 pd=7.3 ps=0
XMD4 LON LON LON B sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 nf=1 m=1 mult=1 ad=3.28125 as=0 pd=7.3 ps=0
.ends rx_quad_nfet_01v8_lvt_w6250_l150_f16

.subckt rx_quad_tub_core RFP RFN LOP LON IFP IFN B NW
Xcontents RFP RFN LOP LON IFP IFN B rx_quad_nfet_01v8_lvt_w6250_l150_f16
.ends rx_quad_tub_core

.subckt rx_quad_tub RFP RFN LOP LON IFP IFN B NW SUB
Xtub RFP RFN LOP LON IFP IFN B NW rx_quad_tub_core
.ends rx_quad_tub
