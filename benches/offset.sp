opamp input offset with the output servoed to vcm

.include cells/bias.spice
.include cells/opamp.spice
.include benches/pins.spice

.param vdd=1.8
.param narrow=0
.param vcm=0.6
.option seed=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xpins narrow trim3 trim2 trim1 trim0 reset_pins level={narrow} supply={vdd}
Xbias vdd 0 narrow trim3 trim2 trim1 trim0 ib1 ib2 vref vrefa bias

* OP-AMP UNDER TEST
* The non-inverting input sits on the bias block's VREFA, as in the filter.
Xop vdd 0 inp inn out ib1 opamp
Rinp inp vrefa 1k
Cout out 0 1.05p

* The servo drives inn with 1000 times the output error, so the output sits
* within microvolts of vcm and inn carries the offset.
Vcm cm 0 {vcm}
Gservo 0 hold out cm 1m
Rhold hold 0 1meg
Eservo drive 0 hold 0 1
Rinn drive inn 1k

* SECOND OUTPUT LOAD
Xload vdd 0 vrefa vrefa out_load ib2 opamp
Cload out_load 0 1.05p

.control
set num_threads=1
op
let vos_mv = 1000*(v(inn) - v(inp))
print vos_mv
.endc

.end
