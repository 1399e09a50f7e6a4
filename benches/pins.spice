* Mode and trim pins at the reset code 1000, each driven through 1 kohm.
.subckt reset_pins narrow trim3 trim2 trim1 trim0 level=0 supply=1.8
Vnarrow narrow_src 0 {level*supply}
Rnarrow narrow_src narrow 1k
Vtrim3 trim3_src 0 {supply}
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
.ends reset_pins
