lastide vco on the bias block with the tank's real loads, code 15, typical process at -40 c
.temp -40
.include $ROOT/circuits/coil.sp
.include $ROOT/benches/blocks/vco_common.inc
.end
