* Two-device cell for the switch stress tests.
.subckt pair a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet
XCX a vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMP a onb b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pair
