.subckt output_buffer inp inn outp outn dp dn en ibias vcc vss

* input coupling
* the tank sits at vcc, so the bases are ac-coupled and held about 0.35 v lower to keep vbc under 0.4 v at the peaks
xcin_p inp xp cap_cmim w=10u l=10u ; 150 ff, about 4x the base load
xcin_n inn xn cap_cmim w=10u l=10u ; matches xcin_p
xrb_p vb xp vss rppd w=1u l=19u ; 5 kohm, corner far below 8 ghz
xrb_n vb xn vss rppd w=1u l=19u ; matches xrb_p
* vb comes from a plain divider of vcc so that it stays under 1.32 v in standby, when no tail pulls it down
xrvb_top vcc vb vss rppd w=1u l=38.5u ; 10 kohm
xrvb_bottom vb vss vss rppd w=1u l=124u ; 32 kohm, vb = 0.76 vcc
xcvb vb vss cap_cmim w=10u l=10u ; holds vb against the common-mode ripple

* 8 ghz output pair
xqo_p outn xp eo vss npn13G2 Nx=1 selft=0 ; 1 ma, well below peak ft current
xqo_n outp xn eo vss npn13G2 Nx=1 selft=0 ; matches xqo_p
xro_p vcc outp vss rppd w=2u l=2.05u ; 300 ohm x 1 ma = 0.3 v swing
xro_n vcc outn vss rppd w=2u l=2.05u ; matches xro_p
xmo eo ibias vss vss sg13_lv_nmos w=1u l=0.5u m=20 ; 20 units of the reference, 1 ma

* divider drive pair
xqd_p dn xp ed vss npn13G2 Nx=1 selft=0 ; 1 ma
xqd_n dp xn ed vss npn13G2 Nx=1 selft=0 ; matches xqd_p
xrd_p vcc dp vss rppd w=2u l=2.43u ; 350 ohm x 1 ma = 0.35 v swing
xrd_n vcc dn vss rppd w=2u l=2.43u ; matches xrd_p
xmd ed ibias vss vss sg13_lv_nmos w=1u l=0.5u m=20 ; 20 units of the reference, 1 ma

* bias reference
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ; takes the 50 ua pin current, pin at 0.6 to 0.8 v

* enable
* off is a divider of vcc so that the shorting gate sits near vcc/2 and never sees the full supply
xren_top vcc off vss rhigh w=0.5u l=22u ; about 60 kohm
xren_bottom off vss vss rhigh w=0.5u l=22u ; matches xren_top
xmen off en vss vss sg13_lv_nmos w=0.5u l=0.13u ; pulls off low when en is high
xmoff ibias off vss vss sg13_lv_nmos w=8u l=0.13u ; shorts the reference hard enough that no tail leaks at 125 c

* wire loads
cw_xp xp vss 8f ; wire estimate
cw_xn xn vss 8f ; wire estimate
cw_outp outp vss 6f ; wire estimate
cw_outn outn vss 6f ; wire estimate
cw_dp dp vss 6f ; wire estimate
cw_dn dn vss 6f ; wire estimate
cw_eo eo vss 4f ; wire estimate
cw_ed ed vss 4f ; wire estimate
.ends output_buffer
