.subckt pulse_generator inp inn injp injn en ibias vcc vss
* bias mirror
xm_ref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u
xm_ta ta ibias vss vss sg13_lv_nmos w=2u l=0.5u m=7 ; 0.35 ma delay stage
xm_tg tg ibias vss vss sg13_lv_nmos w=2u l=0.5u m=20 ; 1 ma gate
xm_fk kick ibias vss vss sg13_lv_nmos w=2u l=0.5u m=12 ; 0.6 ma sets the falling edge of the kick
xm_hn injn ibias vss vss sg13_lv_nmos w=1u l=0.5u ; holds the dummy emitters

* cml midpoint
* vref comes from a divider because an lv mirror drain at vcc - 0.15 v would exceed 1.32 v.
xr_ref vcc vref vss rppd w=0.5u l=8.4u ; about 0.22 v below vcc, 50 ua, so the reference input leaks little at 125 c
xr_tap vref tap vss rppd w=0.5u l=6.8u ; tap near 0.73 vcc for the hold sink's base
xr_reff tap vss vss rppd w=0.5u l=42.1u
xc_ref vref vss cap_cmim w=10u l=10u

* delayed copy of the input
xqa1 dn inp ta vss npn13G2 Nx=1 selft=0
xqa2 dp inn ta vss npn13G2 Nx=1 selft=0
xr_a1 dtop dn vss rppd w=1u l=3.5u ; 1 kohm and the device load set the pulse width, no delay mim
xr_a2 dtop dp vss rppd w=1u l=3.5u
xr_top vcc dtop vss rppd w=2u l=0.6u ; sets dp's high level about 30 mv under keep's
cw_dp dp vss 5f ; wire estimate
cw_dn dn vss 5f ; wire estimate

* pulse gate, yb high while inp is high and dp is still low
* When inp falls, dp drops faster than inn rises and tg can't follow the falling base of xqg2.
* Without xqg5 the yb side then loses about half its current for 10 ps, and the falling edge
* injects a second pulse. xqg5 carries most of the tail while inp is high, and its base falls
* about 0.4 ns later, after inn has taken the tail, so dp's fall barely moves tg.
xqg1 yb inn tg vss npn13G2 Nx=1 selft=0
xqg2 yb dp tg vss npn13G2 Nx=1 selft=0
xqg3 ya vref tg vss npn13G2 Nx=1 selft=0
xqg4 yb hold tg vss npn13G2 Nx=1 selft=0 ; takes the tail whenever hold sits at vcc, so no edge reaches yb
xqg5 yb keep tg vss npn13G2 Nx=2 selft=0 ; twice the area, so it holds most of the tail beside xqg2
xr_keep inp keep vss rppd w=0.5u l=9.6u ; 5 kohm, low drop from the base current
xc_keep keep vss cap_cmim w=7u l=7u ; about 0.4 ns with xr_keep, settled well before the next rising edge
xr_ga vcc ya vss rppd w=1.5u l=2u ; 0.38 v swing, the short gate pulse reaches most of it
xr_gb vcc yb vss rppd w=1.5u l=2u
cw_ya ya vss 5f ; wire estimate
cw_yb yb vss 5f ; wire estimate
cw_keep keep vss 3f ; wire estimate

* injection gate
* hold rests at vcc with injection off. With inj_en high a sink pulls it about 0.5 v low, under the
* gate's low input level. The sink's nmos switch sits under an npn emitter and a resistor, so no lv
* drain sees vcc in either state, and it draws nothing from ibias, whose mirrors would see the step.
xr_hold vcc hold vss rppd w=0.5u l=9.6u ; 0.1 ma makes 0.5 v
xc_hold hold vss cap_cmim w=10u l=10u ; slows the step to about 0.7 ns so yb and tg barely see it
xq_hs hold tap hs vss npn13G2 Nx=1 selft=0
xr_hs hs hm vss rppd w=0.5u l=5.8u ; about 0.1 ma from the tap less vbe
xm_hs hm en vss vss sg13_lv_nmos w=2u l=0.13u ; switch, driven straight from the 1.2 v logic
cw_hold hold vss 3f ; wire estimate

* kick follower
xq_fk vcc yb kick vss npn13G2 Nx=1 selft=0
cw_kick kick vss 5f ; wire estimate

* pulsed injection tail
* injp is still the injection pair's emitter node, but injn now gets only a hold current. The tail
* xq_t idles near 0.1 ma from its replica bias and conducts only while the kick lifts its base, so
* the pulse current needs no standing tail under the stacked vbe. The replica current rises with
* temperature because the kick is a fixed voltage while the exponent weakens as vt grows.
xr_rep vcc vrep vss rppd w=0.5u l=17.7u
xr_ctat vrep vss vss rppd w=0.5u l=24.2u ; takes about 70% of xr_rep's current, which leaves the replica a ptat-like 25 ua
xq_rep vrep vrep erep vss npn13G2 Nx=2 selft=0
xr_erep erep vss vss rppd w=60u l=1u ; matches xr_e
xc_rep vrep vss cap_cmim w=10u l=10u
xr_bt vrep bt vss rppd w=0.5u l=4u ; 0.6 ns with xc_k, so a slow step on kick barely moves the tail
xc_k kick bt cap_cmim w=12u l=12u
xq_t injp bt et vss npn13G2 Nx=8 selft=0 ; 4 to 7 ma peak over the corners, 4 times the replica area
xr_e et vss vss rppd w=60u l=1u ; degeneration, ties the peak current to the kick height
cw_bt bt vss 3f ; wire estimate
cw_et et vss 3f ; wire estimate
.ends
