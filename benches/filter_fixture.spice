* Whole-filter fixture shared by the tone and response benches.
* Needs the parameters vdd, narrow and fs, and a signal source node vsrc.

* SUPPLIES AND REFERENCES
* With bond=1, VDD and the DUT's VSS each come through a bond wire of 1 nH and 0.2 ohm, with no
* decoupling beyond the cells' own. Each wire is an inductor and a current-controlled source, so
* that bond=0 leaves plain shorts. ngspice's .if breaks the kit's model parameters here.
* Hbond_vdd has a negative gain because i(vdd) is negative while the source delivers.
.param bond=0
Vdd vdd_pad 0 {vdd}
Lbond_vdd vdd_pad vdd_wire {bond*1n}
Hbond_vdd vdd_wire vdd Vdd {-bond*0.2}
Vvss vss vss_wire 0
Lbond_vss vss_wire vss_bond {bond*1n}
Hbond_vss vss_bond 0 Vvss {bond*0.2}
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 50

* CLOCK, MODE AND RESET TRIM CODE 1000
.include benches/pins.spice
Vclk clk_src 0 pulse(0 {vdd} {0.5/fs} 1n 1n {0.5/fs-1n} {1/fs})
Rclk clk_src clk 50
Xpins narrow trim3 trim2 trim1 trim0 reset_pins level={narrow} supply={vdd}

* SIGNAL PATH
Rsrc vsrc vin 1k
Cload vout 0 1p
Xdut vdd vss vin vout vcm clk narrow trim3 trim2 trim1 trim0 dulbq

* The summing nodes float in the operating point. They start at their rest on VREFA, which the
* deck reads from a first operating point into sum_rest; otherwise the integrating capacitors
* start charged as if the op-amp inputs sat at VSS, and the first tone periods carry the error.
.param sum_rest=0.28
.ic v(xdut.v1)=0.6 v(vout)=0.6 v(xdut.xint1.sum1)={sum_rest} v(xdut.xint2.sum2)={sum_rest}
