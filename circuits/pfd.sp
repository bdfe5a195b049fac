.subckt pfd ref fb rst up dn vdd vss

* phase flops
xhigh high vdd vss sg13g2_tiehi
xup up upb ref high resetb vdd vss sg13g2_dfrbp_1
xdn dn dnb fb high resetb vdd vss sg13g2_dfrbp_1

* reset on coincidence or hold
* one and-or-invert gate and the flops' own reset-to-q path give the overlap that closes the dead
* zone, so no delay element is added. up and dn see one input pin each of the same cell.
xreset resetb up dn rst vdd vss sg13g2_a21oi_2 ; x2 for both reset pins and wire
cw_resetb resetb vss 3f ; wire estimate
cw_up up vss 3f ; wire estimate
cw_dn dn vss 3f ; wire estimate
.ends
