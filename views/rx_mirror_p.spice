* rx_mirror_p schematic, written by rxbuild from its rxcells description

.subckt rx_mirror_pfet_01v8_lvt_w2000_l350_f2_1to4 REF OUT1 S B
XM0 REF REF S B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=2 mult=2 ad=0.35 as=0.35 pd=0.35 ps=0.35
XM1 OUT1 REF S B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=8 mult=8 ad=0.35 as=0.35 pd=0.35 ps=0.35
XMD1 S S S B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=1 mult=1 ad=1.05 as=0 pd=3.05 ps=0
XMD2 S S S B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=1 mult=1 ad=1.05 as=0 pd=3.05 ps=0
.ends rx_mirror_pfet_01v8_lvt_w2000_l350_f2_1to4

.subckt rx_mirror_p REF OUT1 S B SUB
Xcontents REF OUT1 S B rx_mirror_pfet_01v8_lvt_w2000_l350_f2_1to4
.ends rx_mirror_p
