.subckt opamp vdd vss inp inn out ib

* BIAS MIRROR
* Every pfet of the row has 6 um fingers, so the current ratios hold over the narrow-width corners.
XMPb ib ib vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=0.6 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 1 x ib, low VSD(sat) for the replica
XMPt tail ib vdd vdd sky130_fd_pr__pfet_01v8 W=108 L=0.6 nf=18 ad=15.66 as=17.4 pd=113.22 ps=125.8 $ tail, 6 x ib, twice the pair's gm for twice Cc
XMP7 out ib vdd vdd sky130_fd_pr__pfet_01v8 W=270 L=0.6 nf=45 ad=40.02 as=40.02 pd=289.34 ps=289.34 $ second stage load, 15 x ib, rising slew into Cc and the load
XMPr nullgate ib vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=0.6 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ replica source, 1 x ib

* INPUT PAIR AND MIRROR
* The pair sits in its own n-well tied to tail. With the gates at VREFA the body effect of a
* well at vdd would leave the tail too little VSD at ss, -40 C, 1.62 V.
XM1 first inp tail tail sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ weak inversion, gm/I for the GBW and 1.1 V less VSG
XM2 mirror inn tail tail sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long: flicker and gm of the load down
XM4 first mirror vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* END DUMMIES
* The pair's dummies have every terminal on tail, so no diffusion in the pair's well sees vdd.
* The mirror's end fingers share a strip with an active finger, so each keeps one terminal on
* that finger's net and is a real device in the drawn cell.
XMD1 tail tail tail tail sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, upper row left
XMD2 tail tail tail tail sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, upper row right
XMD3 tail tail tail tail sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, lower row left
XMD4 tail tail tail tail sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, lower row right
XMD5 mirror vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, upper row left
XMD6 first vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, upper row right
XMD7 first vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, lower row left
XMD8 mirror vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, lower row right

* SECOND STAGE
XM6 out first vss vss sky130_fd_pr__nfet_01v8 W=180 L=0.6 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ weak inversion, keeps the nulling gate low

* NULLING RESISTOR AND REPLICA
* XMzr and XMz each need an isolated p-well with body tied to source. Without it the
* body effect lifts the nulling gate above the replica source's headroom at ss, -40 C.
XM6r replica replica vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ XM6's current density at 1 x ib, VGS of XM6
XMzr nullgate nullgate replica replica sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ an eighth of XMz
XMz comp nullgate first first sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ triode, 2 to 3/gm of XM6; 8 x XMzr carries the 6 ib tail into Cc
XCc comp out sky130_fd_pr__cap_mim_m3_1 W=27 L=27 $ 1.46 pF, twice the earlier Cc for half the sampled noise power
.ends opamp
