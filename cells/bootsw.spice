.subckt bootsw a b on onb vdd vss

* MAIN SWITCH
* Bodies tied to bot need an isolated p-well (deep n-well in layout). The
* body follows the input while on, so the boosted gate stays within VDD of it.
XMN a gate b bot sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 to 0.6 kohm at ss
XMP a onb b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps at the top of the range

* BOOTSTRAP CAPACITOR
* Bot floats while the gate draws its charge from the capacitor at turn-on.
* The ballast capacitor limits that dip below vss to under 0.1 V.
XCB top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF, boost ratio about 0.95
XCBOT bot vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 72 fF ballast
XMPRE vdd gate top top sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XMRST bot onb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges bot ahead of the gate

* BOOST PATH
XMIN a gate bot bot sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input onto bot
XMTOP gate pass top top sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top onto gate
XMOFF pass gate top top sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMSTART pass on bot vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMHOLD pass gate bot bot sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pass at bot above VDD-Vt

* GATE DISCHARGE
XMCAS gate vdd mid mid sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ cascode, 4x XMDIS so mid stays up
XMDIS mid onb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow gate fall, bot goes first

.ends bootsw
