.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb

* INPUT BUFFER
Xin1 clk clkb vdd vss clkgen_inv wn=0.84 wp=1.68 l=0.15
Xin2 clkb clkt vdd vss clkgen_inv wn=0.84 wp=1.68 l=0.15

* NON-OVERLAP LATCH
* Each NOR waits for the other phase's final driver output, which is the
* last of the four outputs to fall.
Xnor1 clkb p2 n1 vdd vss clkgen_nor2
Xnor2 clkt p1 n2 vdd vss clkgen_nor2

* PHASE 1 CHAIN
Xd11 n1 d11 vdd vss clkgen_inv wn=0.42 wp=0.84 l=1.4 $ long L sets gap and early advance
Xd12 d11 e1 vdd vss clkgen_inv wn=0.42 wp=0.84 l=1.4
Xd13 e1 d13 vdd vss clkgen_inv wn=0.42 wp=0.84 l=1.4
Xd14 d13 x1 vdd vss clkgen_inv wn=0.42 wp=0.84 l=1.4
* p1b switches one stage ahead of p1, so the bootstrap reset devices let go
* before the boost starts.
Xs1 x1 x1b vdd vss clkgen_inv wn=0.84 wp=1.68 l=0.15
Xdrv1 x1b p1 vdd vss clkgen_inv wn=1.5 wp=3 l=0.15 $ under 0.4 ns edges into 60 fF
Xdrv1b x1 p1b vdd vss clkgen_inv wn=1.5 wp=3 l=0.15
* The early phase is the AND of the early tap and p1, so it rises after p1.
Xand1 e1 p1 p1eb vdd vss clkgen_nand2
Xdrv1e p1eb p1e vdd vss clkgen_inv wn=1.5 wp=3 l=0.15

* PHASE 2 CHAIN
Xd21 n2 d21 vdd vss clkgen_inv wn=0.42 wp=0.84 l=1.4 $ long L sets gap and early advance
Xd22 d21 e2 vdd vss clkgen_inv wn=0.42 wp=0.84 l=1.4
Xd23 e2 d23 vdd vss clkgen_inv wn=0.42 wp=0.84 l=1.4
Xd24 d23 x2 vdd vss clkgen_inv wn=0.42 wp=0.84 l=1.4
Xs2 x2 x2b vdd vss clkgen_inv wn=0.84 wp=1.68 l=0.15
Xdrv2 x2b p2 vdd vss clkgen_inv wn=1.5 wp=3 l=0.15 $ under 0.4 ns edges into 60 fF
Xdrv2b x2 p2b vdd vss clkgen_inv wn=1.5 wp=3 l=0.15
Xand2 e2 p2 p2eb vdd vss clkgen_nand2
Xdrv2e p2eb p2e vdd vss clkgen_inv wn=1.5 wp=3 l=0.15

* OUTPUT WIRING
Cw_p1 p1 vss 30f $ wire estimate
Cw_p1b p1b vss 30f $ wire estimate
Cw_p1e p1e vss 30f $ wire estimate
Cw_p1eb p1eb vss 30f $ wire estimate
Cw_p2 p2 vss 30f $ wire estimate
Cw_p2b p2b vss 30f $ wire estimate
Cw_p2e p2e vss 30f $ wire estimate
Cw_p2eb p2eb vss 30f $ wire estimate

.ends clkgen

.subckt clkgen_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

.subckt clkgen_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, 4x nfet
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, 4x nfet
.ends clkgen_nor2

.subckt clkgen_nand2 a b y vdd vss
XMNA y a mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clkgen_nand2
