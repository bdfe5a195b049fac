.subckt cap_bank tp tn b0 b1 b2 b3 b4 vdd vss
* drain bias
* Off drains sit near vdd/2 through rhigh, so the tank swing neither forward biases them nor
* takes them past 1.32 v.
xr_mu vdd mid vss rppd w=0.5u l=20u
xr_md mid vss vss rppd w=0.5u l=20u
xcb_mid mid vss cap_cmim w=20u l=20u

* bit 0
xc0p tp x0p cap_cmim w=7u l=7u
xc0n tn x0n cap_cmim w=7u l=7u
xs0p x0p vss cap_cmim w=12.1u l=12.1u ; shunt divider, the smallest mim alone steps too far
xs0n x0n vss cap_cmim w=12.1u l=12.1u
xm0p x0p b0 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ; switch widths halve with the bit, the two smallest kept wider for q
xm0n x0n b0 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xr0p x0p mid vss rhigh w=0.5u l=100u
xr0n x0n mid vss rhigh w=0.5u l=100u

* bit 1
xc1p tp x1p cap_cmim w=7u l=7u
xc1n tn x1n cap_cmim w=7u l=7u
xs1p x1p vss cap_cmim w=7u l=7u
xs1n x1n vss cap_cmim w=7u l=7u
xm1p x1p b1 vss vss sg13_lv_nmos w=30u l=0.13u ng=6
xm1n x1n b1 vss vss sg13_lv_nmos w=30u l=0.13u ng=6
xr1p x1p mid vss rhigh w=0.5u l=100u
xr1n x1n mid vss rhigh w=0.5u l=100u

* bit 2
xc2p tp x2p cap_cmim w=7.8u l=7.8u
xc2n tn x2n cap_cmim w=7.8u l=7.8u
xm2p x2p b2 vss vss sg13_lv_nmos w=60u l=0.13u ng=12
xm2n x2n b2 vss vss sg13_lv_nmos w=60u l=0.13u ng=12
xr2p x2p mid vss rhigh w=0.5u l=100u
xr2n x2n mid vss rhigh w=0.5u l=100u

* bit 3
xc3p tp x3p cap_cmim w=11u l=11u
xc3n tn x3n cap_cmim w=11u l=11u
xm3p x3p b3 vss vss sg13_lv_nmos w=120u l=0.13u ng=24
xm3n x3n b3 vss vss sg13_lv_nmos w=120u l=0.13u ng=24
xr3p x3p mid vss rhigh w=0.5u l=100u
xr3n x3n mid vss rhigh w=0.5u l=100u

* bit 4
xc4p tp x4p cap_cmim w=15.6u l=15.6u ; mim sides trimmed from the tuning table for even steps
xc4n tn x4n cap_cmim w=15.6u l=15.6u
xm4p x4p b4 vss vss sg13_lv_nmos w=240u l=0.13u ng=48 ; 2.7 ohm on, branch q near 20 at 8 ghz
xm4n x4n b4 vss vss sg13_lv_nmos w=240u l=0.13u ng=48
xr4p x4p mid vss rhigh w=0.5u l=100u
xr4n x4n mid vss rhigh w=0.5u l=100u
.ends
