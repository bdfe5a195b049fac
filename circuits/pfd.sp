.subckt pfd ref fb rst up dn vdd vss

* phase flops
xhigh high vdd vss sg13g2_tiehi
xup up upb ref high resetb vdd vss sg13g2_dfrbp_1
xdn dn dnb fb high resetb vdd vss sg13g2_dfrbp_1

* coincidence
xand andb up dn vdd vss sg13g2_nand2_1
xboth both andb vdd vss sg13g2_inv_8 ; stiff drive so the rc below, not the driver, sets the delay

* reset delay
* a resistor with negative tc against a mim cap is used because a gate chain alone spreads 1.9x from
* fast to slow, while rhigh falls at 125 c and offsets the slower gates, keeping 150 to 250 ps.
xrd both delayed vss rhigh w=1u l=0.93u ; about 1.5 kohm at typical
xcd delayed vss cap_cmim w=7u l=7u ; smallest legal mim, 75 ff
cw_delayed delayed vss 2f ; wire estimate

* reset with external hold
xreset resetb delayed rst vdd vss sg13g2_nor2_2 ; drives both reset pins from the slow rc ramp
cw_resetb resetb vss 3f ; wire estimate
cw_up up vss 3f ; wire estimate
cw_dn dn vss 3f ; wire estimate
.ends
