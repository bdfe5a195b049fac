.subckt comparator env vth flag clear en ibias vcc vdd vss

* supply switch
xenb enb en vdd vss sg13g2_inv_1
xmrail rail enb vdd vdd sg13_lv_pmos w=24u l=0.13u ; about 10 mv drop at 0.3 ma

* release sequence
* clear resets every stage. The stages are released one after the other on its falling edge, so
* each stage still in reset absorbs the switch charge and the settling of the stage before it, and
* the threshold step and the flag's reset follow the last release.
xrel1 r1 clear vdd vss sg13g2_buf_1
xrel1b r1b r1 vdd vss sg13g2_inv_1
xrel2 r2 r1 vdd vss sg13g2_dlygate4sd3_1
xrel2b r2b r2 vdd vss sg13g2_inv_1
xrel3 r3 r2 vdd vss sg13g2_dlygate4sd1_1
xrel3b r3b r3 vdd vss sg13g2_inv_1
xrel4 r4 r3 vdd vss sg13g2_dlygate4sd1_1
xrel4b r4b r4 vdd vss sg13g2_inv_1

* first stage, gain near 2.5 to a one-pulse dip
* the feedback resistor holds the level while clear stays low for long
xc1 env a1 cap_cmim w=10u l=10u ; 160 ff
xn1 o1 a1 vss vss sg13_lv_nmos w=6u l=0.13u ; about 100 ua at the self-biased point, for speed at slow
xp1 o1 a1 rail rail sg13_lv_pmos w=12u l=0.13u ; twice xn1, level near vdd/2
xcf1 o1 a1 cap_cmim w=3u l=3u ; 20 ff
xrf1 o1 a1 vss rhigh w=0.5u l=368u ; 1 mohm
xs1n o1 r1 a1 vss sg13_lv_nmos w=2u l=0.13u ; reset, settles within 1 ns from saturation
xs1p o1 r1b a1 vdd sg13_lv_pmos w=2u l=0.13u ; same as xs1n

* second stage, gain near 2.5, reset to its own level until the first stage has settled
xc2 o1 a2 cap_cmim w=8u l=8u ; 100 ff
xn2 amp a2 vss vss sg13_lv_nmos w=6u l=0.13u ; same as xn1
xp2 amp a2 rail rail sg13_lv_pmos w=12u l=0.13u ; same as xp1
xcf2 amp a2 cap_cmim w=3u l=3u ; 20 ff
xs2n amp r2 a2 vss sg13_lv_nmos w=2u l=0.13u ; reset
xs2p amp r2b a2 vdd sg13_lv_pmos w=2u l=0.13u ; same as xs2n

* threshold step
* step is held at vss during the reset and moved to vth after the last release, which lifts a3 by
* vth times xcb over xca, so amp must fall that far below its sampled level to trip the stage
xca amp a3 cap_cmim w=6u l=6u ; 60 ff
xcb step a3 cap_cmim w=1.1u l=1.1u ; about 3 ff with its edges, 3 mv at env on the tt tank
xmsv step r4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; step to vss during the reset
xmst step r4b vth vss sg13_lv_nmos w=0.5u l=0.13u ; step to vth after it

* decision stage, reset to its own trip point
xn3 o3 a3 vss vss sg13_lv_nmos w=2u l=0.13u ; about 35 ua at the trip point
xp3 o3 a3 rail rail sg13_lv_pmos w=4u l=0.13u ; twice xn3
xs3n o3 r3 a3 vss sg13_lv_nmos w=1u l=0.13u ; reset, released after the second stage
xs3p o3 r3b a3 vdd sg13_lv_pmos w=1u l=0.13u ; same as xs3n
xn4 o4 o3 vss vss sg13_lv_nmos w=2u l=0.13u ; same as xn3, so o3's reset level sits at its trip point
xp4 o4 o3 rail rail sg13_lv_pmos w=4u l=0.13u ; same as xp3
xtrig trig o4 vdd vss sg13g2_inv_1

* flag latch
xrst resetb r4 en vdd vss sg13g2_nor2b_1
xhigh one vdd vss sg13g2_tiehi
xflag flag flagb trig one resetb vdd vss sg13g2_dfrbp_1

cw_a1 a1 vss 3f ; wire estimate
cw_o1 o1 vss 5f ; wire estimate
cw_a2 a2 vss 3f ; wire estimate
cw_amp amp vss 5f ; wire estimate
cw_a3 a3 vss 3f ; wire estimate
cw_o3 o3 vss 3f ; wire estimate
cw_o4 o4 vss 3f ; wire estimate
cw_rail rail vss 10f ; wire estimate
.ends
