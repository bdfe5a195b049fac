lastide vco on the bias block with the tank's real loads, code 15, fast process at 125 c, both supplies 5% high
.temp 125
.include $ROOT/circuits/coil.sp
.include $ROOT/benches/blocks/vco_common.inc
.end
