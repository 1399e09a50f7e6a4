.subckt bootsw a b on onb vdd vss

* MAIN SWITCH
* Bodies tied to bot need an isolated p-well (deep n-well in layout). The
* body follows the input while on, so the boosted gate stays within VDD of it.
XMN a gate b bot sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 to 0.6 kohm at ss
XMP a onb b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps at the top of the range

* BOOTSTRAP CAPACITOR
* The precharge pfet's well is top, so top must never sag more than 0.2 V below VDD. At turn-off
* bot is reset before top is recharged, so top falls to the capacitor's own voltage, which the
* larger capacitor keeps at about 0.93 VDD.
XCB top bot sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 392 fF, boost ratio about 0.93
XCBOT bot vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 $ 144 fF ballast, keeps bot's turn-on dip small
XMPRE vdd gate top top sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge, pulls top back to VDD quickly
XMRST bot onb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slower than the mid discharge

* BOOST PATH
XMIN a gate bot bot sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input onto bot
XMTOP gate pass top top sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top onto gate
XMOFF pass gate top top sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMSTART pass on bot bot sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ body on bot, so pass at VDD never spans more than VDD
XMHOLD pass gate bot bot sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pass at bot above VDD-Vt

* GATE DISCHARGE
* mid is driven by XMKEEP and XMDIS as an inverter of onb. Held at VDD while the switch is on,
* it cannot leak up towards the boosted gate and put more than VDD across XMDIS.
XMCAS gate vdd mid mid sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cascode, 4x XMDIS so the gate follows mid down
XMDIS mid onb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mid falls ahead of bot
XMKEEP mid onb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds mid at VDD while on
XCMID mid vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 $ 20 fF, stiffens mid against the gate's edges

.ends bootsw
