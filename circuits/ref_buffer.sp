.subckt ref_buffer ref refp refn refc en ibias vcc vdd vss

* cmos input and pfd copy
xin refb ref vdd vss sg13g2_inv_8
xpfd refc refb vdd vss sg13g2_inv_2

* complementary drive
xtgn ref vdd reft vss sg13_lv_nmos w=4u l=0.13u ng=2
xtgp ref vss reft vdd sg13_lv_pmos w=8u l=0.13u ng=4
xdrp drvp refb vdd vss sg13g2_inv_16
xdrn drvn reft vdd vss sg13g2_inv_16
xkp drvn drvp vdd vss sg13g2_inv_2
xkn drvp drvn vdd vss sg13g2_inv_2

* compensated level shift to the npn bases
* Each base sits at (v(drive) + 2 vcc)/3, 1.0 V low and 1.4 V high at typical. The cmim pair keeps
* the same 1:2 ratio so that the edge passes without the 1.5 ns divider time constant.
xr1p drvp bp vss rppd w=0.5u l=38u ; 20 k
xr2p bp vcc vss rppd w=0.5u l=19u ; 10 k
xc1p drvp bp cap_cmim w=7u l=7u
xc2p bp vss cap_cmim w=7u l=13.5u ; twice xc1p less the base capacitance
xr1n drvn bn vss rppd w=0.5u l=38u
xr2n bn vcc vss rppd w=0.5u l=19u
xc1n drvn bn cap_cmim w=7u l=7u
xc2n bn vss cap_cmim w=7u l=13.5u

* bias reference
xmref ibias ibias sref vss sg13_lv_nmos w=2u l=1u ng=1 ; 50 uA at 0.57 to 0.74 V on the pin
xmrefen sref en vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* cml stage
xq1 refn bp e1 vss npn13G2 Nx=1 ; 0.5 mA
xq2 refp bn e1 vss npn13G2 Nx=1
xmt e1 ibias s1 vss sg13_lv_nmos w=20u l=1u ng=4 ; 10 x reference
xmen s1 en vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xrlp vcc refp vss rppd w=2u l=4.4u ; 600 ohm, 0.3 V swing
xrln vcc refn vss rppd w=2u l=4.4u

cw_drvp drvp vss 3f ; wire estimate
cw_drvn drvn vss 3f ; wire estimate
cw_refp refp vss 8f ; wire estimate
cw_refn refn vss 8f ; wire estimate
cw_refc refc vss 5f ; wire estimate
.ends
