.subckt comparator env vth flag clear en ibias vcc vdd vss

* bias reference
xrlift ibias drain vss rppd w=1u l=15u ; 4 kohm lifts the pin above 0.5 v at the fast corner
xmref drain nbias vss vss sg13_lv_nmos w=10u l=0.5u ; 50 ua diode
xmen drain en nbias vss sg13_lv_nmos w=1u l=0.13u ; closes the diode only when en is high
xroff nbias vss vss rhigh w=0.5u l=60u ; 180 kohm, holds the tails off when en is low

* input pair
* the loads go to vdd rather than vcc, so the nmos gates on c1 and c2 stay below 1.32 v
* even when the pair is off
xq1 c1 env tail1 vss npn13G2 Nx=1 selft=0 ; 75 ua each, gm 2.9 ms
xq2 c2 vth tail1 vss npn13G2 Nx=1 selft=0 ; same as xq1
xmt1 tail1 nbias vss vss sg13_lv_nmos w=10u l=0.5u m=3 ; 150 ua, saturated down to 0.2 v
xrl1 vdd c1 vss rppd w=1u l=11.5u ; 3 kohm, gain near 9
xrl2 vdd c2 vss rppd w=1u l=11.5u ; same as xrl1

* conversion to cmos
xm1 d1 c1 s3 vss sg13_lv_nmos w=8u l=0.13u ; 50 ua each
xm2 d2 c2 s3 vss sg13_lv_nmos w=8u l=0.13u ; same as xm1
xmt3 s3 nbias vss vss sg13_lv_nmos w=10u l=0.5u m=2 ; 100 ua
xm3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; mirror load
xm4 d2 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; same as xm3
xm5 out d2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; trips near d2 = 0.6 v against the 100 ua sink
xmt4 out nbias vss vss sg13_lv_nmos w=10u l=0.5u m=2 ; 100 ua
xmoff out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; keeps out high when en is low
xinv trig out vdd vss sg13g2_inv_1

* flag latch
xrst resetb clear en vdd vss sg13g2_nor2b_1
xhigh one vdd vss sg13g2_tiehi
xflag flag flagb trig one resetb vdd vss sg13g2_dfrbp_1

cw_c1 c1 vss 8f ; wire estimate
cw_c2 c2 vss 8f ; wire estimate
cw_d2 d2 vss 5f ; wire estimate
cw_out out vss 5f ; wire estimate
cw_trig trig vss 5f ; wire estimate
cw_nbias nbias vss 10f ; wire estimate
.ends
