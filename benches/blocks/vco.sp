lastide vco on the bias block with the tank's real loads, code 15
.include $ROOT/circuits/coil.sp
.include $ROOT/benches/blocks/vco_common.inc
.end
