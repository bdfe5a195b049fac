lastide vco on the bias block with the tank's real loads, code 15, slow process at -40 c, both supplies 5% low
.temp -40
.include $ROOT/circuits/coil.sp
.include $ROOT/benches/blocks/vco_common.inc
.end
