.subckt charge_pump up dn vctrl preset en ibias vdd vss

* switch drive
* every switch gate is two stages from up or dn (nand, then an inverter or a pass gate of equal
* delay), and every gate carries the same 32 um of switch, so the up and down switches change at
* the same time and each complementary pair crosses near mid supply.
xupnand upn up en vdd vss sg13g2_nand2_2 ; drives the pass gate and the inverter
xupinv updg upn vdd vss sg13g2_inv_2 ; idle pmos gate, high while up
xuptn upn vdd upg vss sg13_lv_nmos w=0.5u l=0.13u ; small pass gate, slow enough that up and dn steer at the same instant
xuptp upn vss upg vdd sg13_lv_pmos w=1u l=0.13u ; twice xuptn for mobility
xdnnand dnn dn en vdd vss sg13g2_nand2_2 ; as on the up side
xdninv dng dnn vdd vss sg13g2_inv_2 ; down nmos gate, high while dn
xdntn dnn vdd dndg vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate to the idle nmos
xdntp dnn vss dndg vdd sg13_lv_pmos w=1u l=0.13u
cw_upg upg vss 4f ; wire estimate
cw_updg updg vss 4f ; wire estimate
cw_dng dng vss 4f ; wire estimate
cw_dndg dndg vss 4f ; wire estimate

* standby
xoff ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ; shorts the reference when en is low
xeninv enb en vdd vss sg13g2_inv_1 ; static, smallest cell

* nmos reference stack
* the resistors lift the pin above the mirror's gate and set the cascode gate, so the sink keeps
* about 0.15 v across it and the output still works at vctrl 0.3 v.
xr1 ibias vcn vss rppd w=1u l=6.5u ; 1.8 kohm, lifts the pin above 0.5 v at fast and 125 c
xr2 vcn gn vss rppd w=1u l=14u ; 3.7 kohm, cascode gate above the sink's gate
xmcr gn vcn sr vss sg13_lv_nmos w=80u l=2u ng=16 ; cascode unit, long for gain, weak inversion for low vdsat
xmsr sr vdd br vss sg13_lv_nmos w=4u l=0.13u ; replica of the on switch
xmr br gn vss vss sg13_lv_nmos w=40u l=2u ng=8 ; sink unit, 50 ua, wide for about 0.1 v vdsat

* nmos copy feeding the pmos reference
xmcc vcp vcn sc vss sg13_lv_nmos w=80u l=2u ng=16 ; same units as the reference stack
xmsc sc vdd bc vss sg13_lv_nmos w=4u l=0.13u ; replica of the on switch
xmc bc gn vss vss sg13_lv_nmos w=40u l=2u ng=8 ; 50 ua to the pmos side

* pmos reference stack
xr3 gp vcp vss rppd w=1u l=18u ; 4.7 kohm, pmos cascode gate below the source's gate
xmcpr gp vcp spr vdd sg13_lv_pmos w=80u l=1u ng=8 ; cascode unit, twice the nmos width
xmspr spr vss bpr vdd sg13_lv_pmos w=4u l=0.13u ; replica of the on switch
xmpr bpr gp vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ; source unit, 50 ua, vsd about 0.15 v at slow

* down current, steered
xmn bn gn vss vss sg13_lv_nmos w=40u l=2u ng=8 m=8 ; 8 sink units, 400 ua
xmsn cn dng bn vss sg13_lv_nmos w=4u l=0.13u m=8 ; same gate area as the pmos switches
xmsnd cnd dndg bn vss sg13_lv_nmos w=4u l=0.13u m=8 ; equal to xmsn
xmcn vctrl vcn cn vss sg13_lv_nmos w=80u l=2u ng=16 m=8 ; 8 cascode units, saturated from vctrl 0.3 v
xmcnd idle vcn cnd vss sg13_lv_nmos w=80u l=2u ng=16 m=8 ; equal to xmcn, drains to the idle node

* up current, steered
xmp bp gp vdd vdd sg13_lv_pmos w=100u l=1u ng=10 m=8 ; 8 source units, 400 ua
xmsp cp upg bp vdd sg13_lv_pmos w=4u l=0.13u m=8 ; about 10 mv drop
xmspd cpd updg bp vdd sg13_lv_pmos w=4u l=0.13u m=8 ; equal to xmsp
xmcp vctrl vcp cp vdd sg13_lv_pmos w=80u l=1u ng=8 m=8 ; 8 cascode units, saturated to vdd - 0.3 v
xmcpd idle vcp cpd vdd sg13_lv_pmos w=80u l=1u ng=8 m=8 ; equal to xmcp

* idle node follower
* the steered current always sees vctrl, so the sources and sinks do not move when the switches
* change. an nmos and a pmos input pair in parallel cover vctrl 0.3 v to vdd - 0.3 v.
xfnt ft gn vss vss sg13_lv_nmos w=10u l=2u ng=2 ; tail, a quarter sink unit, 12 ua
xfn1 fna vctrl ft vss sg13_lv_nmos w=10u l=0.5u ng=2 ; weak inversion pair for low vgs
xfn2 idle idle ft vss sg13_lv_nmos w=10u l=0.5u ng=2
xfn3 fna fna vdd vdd sg13_lv_pmos w=4u l=1u ; mirror load
xfn4 idle fna vdd vdd sg13_lv_pmos w=4u l=1u
xfpt fpt gp vdd vdd sg13_lv_pmos w=25u l=1u ng=4 ; tail, a quarter source unit, 12 ua
xfp1 fpa vctrl fpt vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; weak inversion pair for low vgs
xfp2 idle idle fpt vdd sg13_lv_pmos w=20u l=0.5u ng=4
xfp3 fpa fpa vss vss sg13_lv_nmos w=2u l=1u ; mirror load
xfp4 idle fpa vss vss sg13_lv_nmos w=2u l=1u
xcidle idle vss cap_cmim w=30u l=30u ; 1.4 pf, holds idle through edge skew, sets the follower pole

* preset to mid supply
xprinv presetb preset vdd vss sg13g2_inv_1 ; static, smallest cell
xmdt dtop presetb vdd vdd sg13_lv_pmos w=4u l=0.13u ; divider off outside preset, 60 ua when on
xrdt dtop mid vss rppd w=1u l=18u ; 4.7 kohm, settles the filter in about 0.1 us
xrdb mid dbot vss rppd w=1u l=18u ; equal to xrdt for vdd/2
xmdb dbot preset vss vss sg13_lv_nmos w=2u l=0.13u ; same drop as xmdt
xmtn vctrl preset mid vss sg13_lv_nmos w=8u l=0.13u ; transmission gate, both halves see only 0.6 v of drive
xmtp vctrl presetb mid vdd sg13_lv_pmos w=16u l=0.13u

* wire estimate
cw_vctrl_cp vctrl vss 20f ; wire estimate
cw_idle idle vss 10f ; wire estimate
cw_bn bn vss 5f ; wire estimate
cw_bp bp vss 5f ; wire estimate
cw_gn gn vss 10f ; wire estimate
cw_gp gp vss 10f ; wire estimate
.ends
