.subckt envelope_detector tp tn env en ibias vcc vss

* peak followers
xqp vcc tp hold vss npn13G2 Nx=1 selft=0 ; bases on the tank, vbc peaks near +0.4 v at 0.4 v swing
xqn vcc tn hold vss npn13G2 Nx=1 selft=0 ; same as xqp

* hold and discharge
xchold hold vss cap_cmim w=11.5u l=11.5u ; 0.2 pf
xqd hold ibias sd vss npn13G2 Nx=3 selft=0 ; 150 ua discharge, three times the reference
xmsd sd en vss vss sg13_lv_nmos w=12u l=0.13u ; enable, same drop as xmsr

* ripple filter
* two sections, because one section slow enough for the ripple at twice the tank frequency
* would stretch the recovery from a dip past 1 ns
xrf1 hold mid vss rppd w=1u l=2u ; 0.5 kohm
xcf1 mid vss cap_cmim w=5u l=5u ; 40 ff, pole near 8 ghz
xrf2 mid env vss rppd w=1u l=2u ; 0.5 kohm
xcf2 env vss cap_cmim w=5u l=5u ; 40 ff, pole near 2.5 ghz with the comparator's input

* bias reference
xqr ibias ibias sr vss npn13G2 Nx=1 selft=0 ; 50 ua reference diode
xmsr sr en vss vss sg13_lv_nmos w=4u l=0.13u ; enable in the emitter, full gate drive at 50 ua

cw_hold hold vss 8f ; wire estimate
cw_mid mid vss 5f ; wire estimate
cw_env env vss 10f ; wire estimate
cw_ibias ibias vss 5f ; wire estimate
.ends
