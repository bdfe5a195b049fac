.subckt cap_bank tp tn b0 b1 b2 b3 b4 vdd vss
* drain bias
* Off drains sit near vdd/2 through rhigh, so the tank swing neither forward biases them nor
* takes them past 1.32 v.
xr_mu vdd mid vss rppd w=0.5u l=20u
xr_md mid vss vss rppd w=0.5u l=20u
xcb_mid mid vss cap_cmim w=20u l=20u

* bit 0
* the divider bits need far wider switches than their weight suggests. a narrow one no longer shorts
* the shunt mim at 8 ghz once its on resistance rises at the slow corner, and the bit falls short.
xc0p tp x0p cap_cmim w=7u l=7u
xc0n tn x0n cap_cmim w=7u l=7u
xs0p x0p vss cap_cmim w=10.1u l=10.1u ; shunt divider, the smallest mim alone steps too far
xs0n x0n vss cap_cmim w=10.1u l=10.1u
xm0p x0p b0 vss vss sg13_lv_nmos w=160u l=0.13u ng=32 ; junction holds the share of the off node it has in bits 2 to 4, so the weights track over corners
xm0n x0n b0 vss vss sg13_lv_nmos w=160u l=0.13u ng=32
xr0p x0p mid vss rhigh w=0.5u l=100u
xr0n x0n mid vss rhigh w=0.5u l=100u

* bit 1
xc1p tp x1p cap_cmim w=7u l=7u
xc1n tn x1n cap_cmim w=7u l=7u
xs1p x1p vss cap_cmim w=4.95u l=4.95u ; smaller than the series mim, the switch junction makes up the rest of the shunt
xs1n x1n vss cap_cmim w=4.95u l=4.95u
xm1p x1p b1 vss vss sg13_lv_nmos w=80u l=0.13u ng=16 ; same junction share as bit 0
xm1n x1n b1 vss vss sg13_lv_nmos w=80u l=0.13u ng=16
xr1p x1p mid vss rhigh w=0.5u l=100u
xr1n x1n mid vss rhigh w=0.5u l=100u

* bit 2
xc2p tp x2p cap_cmim w=7.95u l=7.95u ; sides of bits 2 to 4 trimmed on the cap_bank testbench for even steps
xc2n tn x2n cap_cmim w=7.95u l=7.95u
xm2p x2p b2 vss vss sg13_lv_nmos w=60u l=0.13u ng=12 ; bits 2 to 4 halve the switch with the bit
xm2n x2n b2 vss vss sg13_lv_nmos w=60u l=0.13u ng=12
xr2p x2p mid vss rhigh w=0.5u l=100u
xr2n x2n mid vss rhigh w=0.5u l=100u

* bit 3
xc3p tp x3p cap_cmim w=11.2u l=11.2u ; trimmed with bit 2
xc3n tn x3n cap_cmim w=11.2u l=11.2u
xm3p x3p b3 vss vss sg13_lv_nmos w=120u l=0.13u ng=24
xm3n x3n b3 vss vss sg13_lv_nmos w=120u l=0.13u ng=24
xr3p x3p mid vss rhigh w=0.5u l=100u
xr3n x3n mid vss rhigh w=0.5u l=100u

* bit 4
xc4p tp x4p cap_cmim w=15.8u l=15.8u ; trimmed with bit 2
xc4n tn x4n cap_cmim w=15.8u l=15.8u
xm4p x4p b4 vss vss sg13_lv_nmos w=240u l=0.13u ng=48 ; 2.7 ohm on, branch q near 20 at 8 ghz
xm4n x4n b4 vss vss sg13_lv_nmos w=240u l=0.13u ng=48
xr4p x4p mid vss rhigh w=0.5u l=100u
xr4n x4n mid vss rhigh w=0.5u l=100u
.ends
