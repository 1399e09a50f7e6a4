* Whole-filter fixture shared by the tone and response benches.
* Needs the parameters vdd, narrow and fs, and a signal source node vsrc.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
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
Xdut vdd 0 vin vout vcm clk narrow trim3 trim2 trim1 trim0 dulbq

.ic v(xdut.v1)=0.6 v(vout)=0.6
