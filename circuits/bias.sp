.subckt bias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp vcc vdd vss

* ptat core, dvbe over rppd
xq1 a a vss vss npn13G2 Nx=1 selft=0 ; unit emitter at 10 ua
xq2 pb a e2 vss npn13G2 Nx=8 selft=0 ; 8:1 emitters give vt ln 8, 54 mv at 27 c
xrp e2 vss vss rppd w=1u l=22.5u ; 5.9 kohm, 10 ua at 27 c
xm1 a pb vcc vcc sg13_lv_pmos w=10u l=2u ng=2 ; long mirror, vsd stays under 1 v
xm2 pb pb vcc vcc sg13_lv_pmos w=10u l=2u ng=2 ; q2 collector sits near its base, no saturation

* ptat start-up
* the release is sensed from a copy of the core current, not from the voltage at a, because a sits
* above the nmos threshold already in a stalled state of a few na and would release too early.
xsc sense pb vcc vcc sg13_lv_pmos w=2u l=2u ; 2 ua copy
xsd sense sense vss vss sg13_lv_nmos w=1u l=4u ; high vgs so the release needs real current
xsl kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u ; weak pull-up, about 1 ua
xsn kick sense vss vss sg13_lv_nmos w=2u l=0.5u ; overrides the pull-up once the copy conducts
xss pb kick vss vss sg13_lv_nmos w=1u l=0.5u ; pulls the mirror on until then

* ctat loop, nmos vgs over rppd
xm5 e5 d vss vss sg13_lv_nmos w=20u l=2u ng=4 ; weak inversion, vgs about 0.28 v with -1 mv/k
xmf g e5 d vss sg13_lv_nmos w=10u l=1u ng=2 ; follower closing the loop
xrc d vss vss rppd w=1u l=80u ; 21 kohm, 13 ua at 27 c
xma e5 g vcc vcc sg13_lv_pmos w=20u l=2u ng=4 ; mirror of xmb
xmb g g vcc vcc sg13_lv_pmos w=20u l=2u ng=4 ; long for matching
xkick e5 pb vcc vcc sg13_lv_pmos w=1u l=2u ; 1 ua from the ptat core starts the loop
xcc g vss cap_cmim w=10u l=10u ; 150 ff loop compensation

* ptat to vdd
xmpt nt pb vcc vcc sg13_lv_pmos w=10u l=2u ng=2 ; 10 ua copy
xnt nt nt vss vss sg13_lv_nmos w=4u l=2u ; unit of the 1:5 below
xnt5 ptat_tail nt vss vss sg13_lv_nmos w=4u l=2u m=5 ; 50 ua
xent gt en ptat_tail vss sg13_lv_nmos w=4u l=0.13u ; opens the vdd side so no lv device sees vcc when off
xpt gt gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; wide so the outputs keep 0.19 v of headroom

* pump reference, ptat plus ctat
* the two shares are weighted so that ib_cp times an rppd resistor stays flat with temperature
xmcp1 nc pb vcc vcc sg13_lv_pmos w=19.5u l=2u ng=2 ; ptat share, about 20 ua
xmcp2 nc g vcc vcc sg13_lv_pmos w=43.6u l=2u ng=4 ; ctat share, about 29 ua
xnc nc nc vss vss sg13_lv_nmos w=4u l=2u m=4 ; 1:1 with xnc5
xnc5 pump_tail nc vss vss sg13_lv_nmos w=4u l=2u m=4 ; 50 ua
xenc gc en pump_tail vss sg13_lv_nmos w=4u l=0.13u ; same as xent
xpc gc gc vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; same as xpt

* vco tail reference, ptat plus ctat
* The ptat share is weighted so that ib_vco rises about 20% from -40 to 125 c, because the tank
* loses q and the core's gain falls when hot.
xmv1 nv pb vcc vcc sg13_lv_pmos w=16.5u l=2u ng=2 ; ptat share, about 17 ua
xmv2 nv g vcc vcc sg13_lv_pmos w=11.8u l=2u ng=2 ; ctat share, about 8 ua
xnv nv nv vss vss sg13_lv_nmos w=4u l=2u m=2 ; 1:1 with xnv5
xnv5 vco_tail nv vss vss sg13_lv_nmos w=4u l=2u m=2 ; 25 ua
xenv gv en vco_tail vss sg13_lv_nmos w=4u l=0.13u ; same as xent
xpv gv gv vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ; half of xpt at half its current

* outputs, 50 ua each
xo1 ib_vco gv vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; twice xpv
xo2 ib_outbuf gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; copies of xpt
xo3 ib_iq gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xo4 ib_div gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xo5 ib_c2c gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xo6 ib_delay gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xo7 ib_ref gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xo8 ib_pulse gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xo9 ib_env gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xo10 ib_comp gt vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xo11 ib_cp gc vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; copy of xpc

* wire estimate
cw_gt gt vss 60f ; wire estimate
cw_gc gc vss 10f ; wire estimate
cw_gv gv vss 10f ; wire estimate
cw_pb pb vss 10f ; wire estimate
.ends
