.subckt bias vdd vss narrow trim3 trim2 trim1 trim0 ib1 ib2 vref vrefa

* BETA MULTIPLIER
* The pair runs in moderate to weak inversion, where the current follows kT/q over R
* and the fet corner matters least.
XM1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit, about 2.5 uA
XM2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ eight units
XM3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ long for low supply pull
XM4 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* START-UP
* The sense leg copies a small fraction of the core current into four stacked diodes, so
* sense sits at VDD once the core runs and the kick device is off. With the core dead,
* sense stays low and the kick pushes current into ngate.
XM5 sense pgate vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sense leg, about 1/140 of M3
XM6 sense sense sense1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ four diodes keep sense above VDD - |VTp| at ff, 85 C
XM7 sense1 sense1 sense2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 sense2 sense2 sense3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 sense3 sense3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 ngate sense vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ kick

* MAIN RESISTOR
* The layout closes the resistor group with a dummy strip at each end, both ends on vss.
* LVS drops them as shorted, so they are not listed here.
XR1 degen main1 vss sky130_fd_pr__res_high_po W=1.41 L=23.15
XR2 main1 main2 vss sky130_fd_pr__res_high_po W=1.41 L=23.15
XR3 main2 main3 vss sky130_fd_pr__res_high_po W=1.41 L=23.15
XR4 main3 tap3 vss sky130_fd_pr__res_high_po W=1.41 L=23.15

* TRIM LADDER
* One step is 3.7 % of R at code 1000. The ladder sits at the ground end so every
* switch gets the full supply as gate drive.
XR5 tap3 tap2 vss sky130_fd_pr__res_high_po W=1.41 L=40.58  $ eight steps
XR6 tap2 tap1 vss sky130_fd_pr__res_high_po W=1.41 L=19.68  $ four steps
XR7 tap1 tap0 vss sky130_fd_pr__res_high_po W=1.41 L=9.23  $ two steps
XR8 tap0 vss vss sky130_fd_pr__res_high_po W=1.41 L=4  $ one step, 1.2 kohm
XM11 tap3 trim3_b tap2 vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9  $ same as M14
XM12 tap2 trim2_b tap1 vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9  $ same as M14
XM13 tap1 trim1_b tap0 vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9  $ same as M14
XM14 tap0 trim0_b vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9  $ under 4 % of one step at ss and ff, 85 C

* INPUT INVERTERS
XM15 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM19 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM21 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM23 narrow_b narrow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM24 narrow_b narrow vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SINK REFERENCE
XM25 sink_gate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ copy of M3
XM26 sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as one leg

* IB1 SINK
* Four equal legs with a switch in each drain. The first switch is always on so that
* all legs see the same drop.
XM27 ib1 vdd ib1_leg1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few mV drop
XM28 ib1 narrow_b ib1_leg2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in narrow mode
XM29 ib1 narrow_b ib1_leg3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30 ib1 narrow_b ib1_leg4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 ib1_leg1 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.5 uA, long for output resistance
XM32 ib1_leg2 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM33 ib1_leg3 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM34 ib1_leg4 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB2 SINK
XM35 ib2 vdd ib2_leg1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few mV drop
XM36 ib2 narrow_b ib2_leg2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in narrow mode
XM37 ib2 narrow_b ib2_leg3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM38 ib2 narrow_b ib2_leg4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM39 ib2_leg1 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.5 uA, long for output resistance
XM40 ib2_leg2 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM41 ib2_leg3 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM42 ib2_leg4 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VREF GENERATOR
* The core current through a res_high_po resistor, so VREF follows a ratio of resistors.
* The diode lifts the gate by one VGS, and the follower takes it off again at the same
* current density and the same source level, so body effect cancels.
XM43 vref_g pgate vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=4 nf=8 ad=8.12 as=9.28 pd=66.32 ps=75.88  $ four copies of M3, about 10 uA
XM44 vref_g vref_g vref_r vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45  $ level shift
XR9 vref_r ref1 vss sky130_fd_pr__res_high_po W=1.41 L=23.15  $ five strips of the main resistor's unit, 0.27 V at 10 uA
XR10 ref1 ref2 vss sky130_fd_pr__res_high_po W=1.41 L=23.15
XR11 ref2 ref3 vss sky130_fd_pr__res_high_po W=1.41 L=23.15
XR12 ref3 ref4 vss sky130_fd_pr__res_high_po W=1.41 L=23.15
XR13 ref4 vss vss sky130_fd_pr__res_high_po W=1.41 L=23.15

* GATE NODE
* The diode's node carries the core's noise to VREF and VREFA alike, where it cancels in the
* integrators. Its capacitor keeps a reset's kick, coupled through the legs' gates, small.
XCgate1 vref_g vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 3.6 pF with XCgate2
XCgate2 vref_g vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* VREF BUFFER
* The follower sources any charge the resets take, and the sink removes what they return. Each
* follower leg is a copy of the diode at its current, so VREF is the resistor's drop in both
* modes. Narrow opens the drain switches of two legs, along with their sink legs. Two legs stay
* on, because one leg recovers from a reset so slowly that the kick, coupled into vref_g through
* the legs' gates, still moves VREFA at the end of a narrow phase.
XM45 vdd vref_g vref vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45  $ copy of the diode, 10 uA
XM54 vdd vref_g vref vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45
XM55 vref_drain3 vref_g vref vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45
XM56 vref_drain4 vref_g vref vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45
XM58 vref_drain3 narrow vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, for low leakage at ff, 85 C in narrow mode
XM59 vref_drain4 narrow vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM46 vref vdd vref_leg1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ always on, same drop as the others
XM47 vref vdd vref_leg2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM48 vref narrow_b vref_leg3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ off in narrow mode
XM49 vref narrow_b vref_leg4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM50 vref_leg1 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=32 L=8 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.45  $ 10 uA each
XM51 vref_leg2 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=32 L=8 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.45
XM52 vref_leg3 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=32 L=8 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.45
XM53 vref_leg4 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=32 L=8 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.45
XCref1 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ decoupling, 1.8 pF each
XCref2 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCref3 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCref4 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* VREFA
* A replica of one follower leg on the same gate gives VREF's rest level without the resets'
* kicks, whose average follows the signal.
XM60 vdd vref_g vrefa vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=41.16 ps=51.45  $ copy of a leg, 10 uA in both modes
XM61 vrefa vdd vrefa_leg vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same drop as the legs' switches
XM62 vrefa_leg sink_gate vss vss sky130_fd_pr__nfet_01v8 W=32 L=8 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.45
XCrefa1 vrefa vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF each
XCrefa2 vrefa vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCrefa3 vrefa vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCrefa4 vrefa vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends bias
