.subckt nsw a b on vss
XMN a on b vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full VDD drive near ground
.ends nsw
