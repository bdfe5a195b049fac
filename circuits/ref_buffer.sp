.subckt ref_buffer ref refp refn refc en ibias vcc vdd vss

* cmos input and pfd copy
xin refb ref vdd vss sg13g2_inv_2 ; pfd copy only, runs in standby
xpfd refc refb vdd vss sg13g2_inv_2 ; 10 fF plus one flip-flop clock pin

* gated complementary drive
* the nand holds both drivers still in standby, and it is built from lv devices because the kit
* nand2 is too weak for this fanout. the false side passes a transmission gate instead of a second
* inverter so that both drivers switch together, and the weak cross-coupled pair trims the rest.
xgnp refg ref vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; nand gate, about eight times the kit nand2_1
xgep refg en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; holds refg high in standby
xgnn refg ref gatemid vss sg13_lv_nmos w=8u l=0.13u ng=2 ; series pair twice a single pull-down
xgen gatemid en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; matched to xgnn
xinv reft refg vdd vss sg13g2_inv_8 ; drives one 16x driver
xtgn refg vdd refd vss sg13_lv_nmos w=4u l=0.13u ng=2 ; delay matched to xinv
xtgp refg vss refd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; twice xtgn for mobility
xdrp drvp refd vdd vss sg13g2_inv_16 ; 50 fF divider load in about 40 ps
xdrn drvn reft vdd vss sg13g2_inv_16 ; matched to xdrp
xkp drvn drvp vdd vss sg13g2_inv_2 ; skew trim, small enough not to slow the edge
xkn drvp drvn vdd vss sg13g2_inv_2 ; matched to xkp

* compensated level shift to the npn bases
* each base sits at (v(drive) + 2 vcc)/3, which is 1.0 V low and 1.4 V high at typical. the cmim
* pair has the same 1:2 ratio, so the edge passes without the 3 ns divider time constant.
xr1p drvp bp vss rppd w=0.5u l=76u ; 40 k, 30 uA for both sides
xr2p bp vcc vss rppd w=0.5u l=38u ; 20 k, half of xr1p
xc1p drvp bp cap_cmim w=7u l=7u ; smallest cmim cell
xc2p bp vss cap_cmim w=7u l=13.5u ; twice xc1p less the base capacitance
xr1n drvn bn vss rppd w=0.5u l=76u ; matched to xr1p
xr2n bn vcc vss rppd w=0.5u l=38u ; matched to xr2p
xc1n drvn bn cap_cmim w=7u l=7u ; matched to xc1p
xc2n bn vss cap_cmim w=7u l=13.5u ; matched to xc2p

* bias reference and enable
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 50 uA, pin at 0.57 to 0.74 V over corners
xmon ibias en mirror vss sg13_lv_nmos w=10u l=0.13u ng=2 ; wide, so it still passes the line at ss, 125 C and 1.14 V
xroff mirror vss vss rhigh w=0.5u l=180u ; 490 k, turns the tail off when en is low

* cml stage
xq1 refn bp e1 vss npn13G2 Nx=1 selft=0 ; 0.5 mA, below peak ft current
xq2 refp bn e1 vss npn13G2 Nx=1 selft=0 ; matched to xq1
xmt e1 mirror vss vss sg13_lv_nmos w=20u l=1u ng=4 ; 10 x reference, 0.35 V headroom at the crossing
xrlp vcc refp vss rppd w=2u l=4.4u ; 600 ohm, 0.3 V swing
xrln vcc refn vss rppd w=2u l=4.4u ; matched to xrlp

cw_drvp drvp vss 3f ; wire estimate
cw_drvn drvn vss 3f ; wire estimate
cw_refp refp vss 8f ; wire estimate
cw_refn refn vss 8f ; wire estimate
cw_refc refc vss 5f ; wire estimate
.ends
