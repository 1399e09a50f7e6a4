.subckt opamp vdd vss inp inn out ib

* BIAS MIRROR
XMPb ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=0.6 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 1 x ib, low VSD(sat) for the replica
XMPt tail ib vdd vdd sky130_fd_pr__pfet_01v8 W=54 L=0.6 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ tail, 3 x ib
XMP7 out ib vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.6 nf=30 ad=26.1 as=27.84 pd=188.7 ps=201.3 $ second stage load, 10 x ib
XMPr nullgate ib vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=0.6 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ replica source, 1 x ib

* INPUT PAIR AND MIRROR
* The pair's n-well goes to vdd. The added threshold keeps the pair saturated with its gates at vss.
XM1 first inp tail vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 8 um2 for offset
XM2 mirror inn tail vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8 um2, long for gain
XM4 first mirror vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* END DUMMIES
* The end fingers of the pair and mirror rows share a strip with an active finger, so each
* keeps one terminal on that finger's net and is a real device in the drawn cell.
XMD1 tail vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, upper row left
XMD2 tail vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, upper row right
XMD3 tail vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, lower row left
XMD4 tail vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, lower row right
XMD5 mirror vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, upper row left
XMD6 first vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, upper row right
XMD7 first vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, lower row left
XMD8 mirror vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, lower row right

* SECOND STAGE
XM6 out first vss vss sky130_fd_pr__nfet_01v8 W=120 L=0.6 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ weak inversion, keeps the nulling gate low

* NULLING RESISTOR AND REPLICA
* XMzr and XMz each need an isolated p-well with body tied to source. Without it the
* body effect lifts the nulling gate above the replica source's headroom at ss, -40 C.
XM6r replica replica vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ second stage density, VGS of XM6
XMzr nullgate nullgate replica replica sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of XMz, so XMz carries 4 ib
XMz comp nullgate first first sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ triode, 3 to 4/gm of XM6 wide, 2 to 3 narrow
XCc comp out sky130_fd_pr__cap_mim_m3_1 W=19 L=19 $ 0.72 pF, bottom plate on out
.ends opamp
