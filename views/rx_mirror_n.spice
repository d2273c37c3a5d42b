* rx_mirror_n schematic, written by rxbuild from its rxcells description

.subckt rx_mirror_nfet_01v8_lvt_w2000_l500_f4_1to1to8 REF OUT1 OUT2 S B
XM0 REF REF S B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=4 mult=4 ad=0.35 as=0.35 pd=0.35 ps=0.35
XM1 OUT1 REF S B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=4 mult=4 ad=0.35 as=0.35 pd=0.35 ps=0.35
XM2 OUT2 REF S B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=32 mult=32 ad=0.35 as=0.35 pd=0.35 ps=0.35
XMD1 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=1 mult=1 ad=1.05 as=0 pd=3.05 ps=0
XMD2 S S S B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=1 mult=1 ad=1.05 as=0 pd=3.05 ps=0
.ends rx_mirror_nfet_01v8_lvt_w2000_l500_f4_1to1to8

.subckt rx_mirror_n_core REF OUT1 OUT2 S B NW
Xcontents REF OUT1 OUT2 S B rx_mirror_nfet_01v8_lvt_w2000_l500_f4_1to1to8
.ends rx_mirror_n_core

.subckt rx_mirror_n REF OUT1 OUT2 S B NW SUB
Xtub REF OUT1 OUT2 S B NW rx_mirror_n_core
.ends rx_mirror_n
