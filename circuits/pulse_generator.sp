.subckt pulse_generator inp inn injp injn en ibias vcc vss
* enable
xr_enu vcc enb vss rppd w=0.5u l=40u ; enb high near 0.8 vcc, under the 1.32 v gate limit
xr_end enb vss vss rppd w=0.5u l=160u
xm_eninv enb en vss vss sg13_lv_nmos w=1u l=0.13u
xm_off ibias enb vss vss sg13_lv_nmos w=2u l=0.13u

* bias mirror
xm_ref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u
xm_ta ta ibias vss vss sg13_lv_nmos w=2u l=0.5u m=7 ; 0.35 ma delay stage
xm_tg tg ibias vss vss sg13_lv_nmos w=2u l=0.5u m=20 ; 1 ma gate
xm_fk kick ibias vss vss sg13_lv_nmos w=2u l=0.5u m=12 ; 0.6 ma sets the falling edge of the kick
xm_hn injn ibias vss vss sg13_lv_nmos w=1u l=0.5u ; holds the dummy emitters

* cml midpoint
* vref comes from a divider because an lv mirror drain at vcc - 0.15 v would exceed 1.32 v.
xr_ref vcc vref vss rppd w=0.5u l=6.3u ; about 0.17 v below vcc, 50 ua
xr_reff vref vss vss rppd w=0.5u l=51u
xc_ref vref vss cap_cmim w=10u l=10u

* delayed copy of the input
xqa1 dn inp ta vss npn13G2 Nx=1 selft=0
xqa2 dp inn ta vss npn13G2 Nx=1 selft=0
xr_a1 vcc dn vss rppd w=1u l=3.9u ; 1.1 kohm and the device load set the pulse width, no delay mim
xr_a2 vcc dp vss rppd w=1u l=3.9u
cw_dp dp vss 5f ; wire estimate
cw_dn dn vss 5f ; wire estimate

* pulse gate, yb high while inp is high and dp is still low
xqg1 yb inn tg vss npn13G2 Nx=1 selft=0
xqg2 yb dp tg vss npn13G2 Nx=1 selft=0
xqg3 ya vref tg vss npn13G2 Nx=1 selft=0
xr_ga vcc ya vss rppd w=1.5u l=2u ; 0.38 v swing, the short gate pulse reaches most of it
xr_gb vcc yb vss rppd w=1.5u l=2u
cw_ya ya vss 5f ; wire estimate
cw_yb yb vss 5f ; wire estimate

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
xr_bt vrep bt vss rppd w=0.5u l=20u
xc_k kick bt cap_cmim w=12u l=12u
xq_t injp bt et vss npn13G2 Nx=8 selft=0 ; 4 to 7 ma peak over the corners, 4 times the replica area
xr_e et vss vss rppd w=60u l=1u ; degeneration, ties the peak current to the kick height
cw_bt bt vss 3f ; wire estimate
cw_et et vss 3f ; wire estimate
.ends
