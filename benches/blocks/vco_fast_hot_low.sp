lastide vco on the bias block with the tank's real loads, code 15, fast process at 125 c, both supplies 5% low
.temp 125
.param vdd=1.14
.param vcc=1.425
.include $ROOT/circuits/coil.sp
.include $ROOT/benches/blocks/vco_common.inc
.end
