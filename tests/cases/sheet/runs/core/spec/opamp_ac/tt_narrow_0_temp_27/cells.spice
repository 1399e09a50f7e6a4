* The cells of the bench
* bias, extracted by Magic
.subckt bias vdd vss
.ends
* opamp, extracted by Magic
.subckt opamp vdd vss
.ends
