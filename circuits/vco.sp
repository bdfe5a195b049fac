.subckt vco tp tn vctrl injp injn en ibias vcc vss
* enable
xr_enu vcc enb vss rppd w=0.5u l=40u ; enb high near 0.8 vcc, under the 1.32 v gate limit
xr_end enb vss vss rppd w=0.5u l=160u
xm_eninv enb en vss vss sg13_lv_nmos w=1u l=0.13u
xm_off ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ; shorts the mirror when en is low

* tail mirror
xm_ref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 50 ua reference, pin near 0.6 v
xm_tail tail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=78 ; 3.9 ma at 27 c, the fast corners keep vbc and the tank peak in bounds
cw_tail tail vss 20f ; wire estimate

* base bias
* Self-heating is off (selft=0) in every npn13G2 because runs with it on stopped on a NaN
* from the thermal node.
xr_bt vcc vb vss rppd w=1u l=8.4u ; about 100 ua
xq_bias vb vb eb vss npn13G2 Nx=1 selft=0
xr_bs eb sb vss rppd w=1u l=16.4u ; 0.66 of vcc - vbe, keeps 0.3 v on the tail at slow, -40 c and low vcc
xm_bias sb en vss vss sg13_lv_nmos w=4u l=0.13u
xcb_vb vb vss cap_cmim w=20u l=20u

* cross-coupled pair
xq1 tp b1 tail vss npn13G2 Nx=4 selft=0 ; 2.25 ma each, the 4.5 ma peak stays under 3 ma per emitter
xq2 tn b2 tail vss npn13G2 Nx=4 selft=0
xc_b1 tn b1 cap_cmim w=6u l=6u ; base swings about 0.65 of the tank, enough loop gain to start at slow and 125 c
xc_b2 tp b2 cap_cmim w=6u l=6u
xr_b1 b1 vb vss rppd w=0.5u l=7u
xr_b2 b2 vb vss rppd w=0.5u l=7u

* fixed tank capacitance
xc_fix tp tn cap_cmim w=16.4u l=16.4u ; puts code 31 under 7.84 ghz at fast and mid vctrl with the tank loaded

* varactor
xr_vgu vcc vg vss rhigh w=0.5u l=96u ; vg tracks the window centre and the varactor threshold between vcc and the reference pin
xr_vgd vg ibias vss rhigh w=0.5u l=124u ; adds 1.6 ua to the reference
xcb_vg vg vss cap_cmim w=20u l=20u
xc_vp tp sp cap_cmim w=14u l=14u ; about twice the varactor, least feed capacitance for the tuning
xc_vn tn sn cap_cmim w=14u l=14u
xr_sp sp vctrl vss rppd w=0.5u l=4u ; about 2 kohm, feed pole above 100 mhz on vctrl
xr_sn sn vctrl vss rppd w=0.5u l=4u
xm_vp sp vg sp vss sg13_lv_nmos w=2u l=0.18u m=32 rfmode=1 ; kvco near 230 mhz/v at 8 ghz, single fingers because the rf model's bulk resistance grows with ng
xm_vn sn vg sn vss sg13_lv_nmos w=2u l=0.18u m=32 rfmode=1

* injection pair
* Each base sees about half of its own collector swing through a mim divider to vcc. A larger
* share lifts injp with the tank peaks, and the pulse would then spend its width pulling injp
* down before the pair conducts.
xq_ip tp bip injp vss npn13G2 Nx=2 selft=0
xq_in tn bin injp vss npn13G2 Nx=2 selft=0
xc_ip tp bip cap_cmim w=7u l=7u
xs_ip bip vcc cap_cmim w=7u l=7u
xc_in tn bin cap_cmim w=7u l=7u
xs_in bin vcc cap_cmim w=7u l=7u
xr_ip bip vcc vss rppd w=0.5u l=20u
xr_in bin vcc vss rppd w=0.5u l=20u

* injection dummy
* injn now carries only a small hold current from the pulse_generator, so the dummy never conducts
* the pulse.
xq_dp vcc bdp injn vss npn13G2 Nx=2 selft=0
xq_dn vcc bdn injn vss npn13G2 Nx=2 selft=0
xc_dp vcc bdp cap_cmim w=7u l=7u
xc_dn vcc bdn cap_cmim w=7u l=7u
xr_dp bdp vcc vss rppd w=0.5u l=20u
xr_dn bdn vcc vss rppd w=0.5u l=20u

cw_tp tp vss 15f ; wire estimate
cw_tn tn vss 15f ; wire estimate
cw_injp injp vss 10f ; wire estimate
cw_injn injn vss 10f ; wire estimate
.ends
