.subckt tgate a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.95 kohm at VCM, ss cold
XMP a onb b vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice nfet for hole mobility
.ends tgate
