* dulbq top: LDI low-pass biquad, single-ended, op-amp inputs and summing-node resets at VREF

* INTEGRATOR 1
* Updates in phase 1. ca samples VIN in phase 2 (delaying, non-inverting), cb takes the
* output in phase 1 (inverting), cd is the damping cap, charged to v1 in phase 1 and reset
* in phase 2. The three share one op-amp-side plate node, r1, so share its two nfets.
.subckt dulbq_int1 vdd vss vin fb v1 vcm p1 p1b p2 p2b p1e p2e ib vref vrefa
Xcap sum1 v1 r1 ca_b r1 cb_b r1 cd_b caps1
Xamp vdd vss vrefa sum1 v1 ib opamp

Xca_in vin ca_b p2 p2b vdd vss bootsw
Xca_cm vcm ca_b p1 p1b vdd vss tgate
Xcb_cm vcm cb_b p2 p2b vdd vss tgate
Xcb_fb fb cb_b p1 p1b vdd vss bootsw
Xcd_cm vcm cd_b p2 p2b vdd vss tgate
Xcd_fb v1 cd_b p1 p1b vdd vss bootsw
Xr1_ref r1 vref p2e vss nsw
Xr1_sum r1 sum1 p1e vss nsw

Cw_sum1 sum1 vss 20f   $ est. wire
Cw_r1 r1 vss 15f       $ est. wire
Cw_v1 v1 vss 40f       $ est. wire, runs to integrator 2
XCv1 v1 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, holds v1 when cd's plate joins it at the start of phase 1
Cb_ca ca_b vss 40f     $ est. MIM bottom plate and wire
Cb_cb cb_b vss 40f     $ est. MIM bottom plate and wire
Cb_cd cd_b vss 50f     $ est. MIM bottom plate and wire
.ends dulbq_int1

* INTEGRATOR 2
* Updates in phase 2. cc samples v1 at the end of phase 1 (delaying, non-inverting).
.subckt dulbq_int2 vdd vss v1 v2 vcm p1 p1b p2 p2b p1e p2e ib vref vrefa
Xcap sum2 v2 r2 cc_b caps2
Xamp vdd vss vrefa sum2 v2 ib opamp

Xcc_in v1 cc_b p1 p1b vdd vss bootsw
Xcc_cm vcm cc_b p2 p2b vdd vss tgate
Xr2_ref r2 vref p1e vss nsw
Xr2_sum r2 sum2 p2e vss nsw

Cw_sum2 sum2 vss 20f   $ est. wire
Cw_r2 r2 vss 15f       $ est. wire
Cw_v2 v2 vss 40f       $ est. wire, runs to integrator 1 and the pad
Cb_cc cc_b vss 30f     $ est. MIM bottom plate and wire
.ends dulbq_int2

* FILTER
.subckt dulbq vdd vss vin vout vcm clk narrow trim3 trim2 trim1 trim0
Xclk vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
Xbias vdd vss narrow trim3 trim2 trim1 trim0 ib1 ib2 vref vrefa bias
Xint1 vdd vss vin vout v1 vcm p1 p1b p2 p2b p1e p2e ib1 vref vrefa dulbq_int1
Xint2 vdd vss v1 vout vcm p1 p1b p2 p2b p1e p2e ib2 vref vrefa dulbq_int2
.ends dulbq
