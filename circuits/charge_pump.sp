.subckt charge_pump up dn vctrl preset en ibias vdd vss

* enable gating and complements
xupand upb up en vdd vss sg13g2_nand2_2 ; x2 drive for eight switch gates
xupinv upon upb vdd vss sg13g2_inv_2 ; matches the nand drive
xdnand dnoff dn en vdd vss sg13g2_nand2_2 ; as on the up side
xdninv dnon dnoff vdd vss sg13g2_inv_2

* standby
xoff ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ; shorts the reference when en is low
xeninv enb en vdd vss sg13g2_inv_1 ; static, smallest cell

* nmos reference stack
* the resistors lift the pin above the mirror's gate and set the cascode gate, so the sink keeps
* about 0.15 v across it and the output still works at vctrl 0.3 v.
xr1 ibias vcn vss rppd w=1u l=6.5u ; 1.8 kohm, lifts the pin above 0.5 v at fast and 125 c
xr2 vcn gn vss rppd w=1u l=14u ; 3.7 kohm, cascode gate above the sink's gate
xmcr gn vcn sr vss sg13_lv_nmos w=40u l=1u ng=8 ; cascode unit, weak inversion for low vdsat
xmsr sr vdd br vss sg13_lv_nmos w=2u l=0.13u ; replica of the on switch
xmr br gn vss vss sg13_lv_nmos w=40u l=2u ng=8 ; sink unit, 50 ua, wide for about 0.1 v vdsat

* nmos copy feeding the pmos reference
xmcc vcp vcn sc vss sg13_lv_nmos w=40u l=1u ng=8 ; same units as the reference stack
xmsc sc vdd bc vss sg13_lv_nmos w=2u l=0.13u ; replica of the on switch
xmc bc gn vss vss sg13_lv_nmos w=40u l=2u ng=8 ; 50 ua to the pmos side

* pmos reference stack
xr3 gp vcp vss rppd w=1u l=18u ; 4.7 kohm, pmos cascode gate below the source's gate
xmcpr gp vcp spr vdd sg13_lv_pmos w=80u l=1u ng=8 ; cascode unit, twice the nmos width
xmspr spr vss bpr vdd sg13_lv_pmos w=4u l=0.13u ; replica of the on switch
xmpr bpr gp vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ; source unit, 50 ua, vsd about 0.15 v at slow

* down current, steered
xmn bn gn vss vss sg13_lv_nmos w=40u l=2u ng=8 m=8 ; 8 sink units, 400 ua
xmsn cn dnon bn vss sg13_lv_nmos w=2u l=0.13u m=8 ; minimum length switch, about 10 mv drop
xmsnd cnd dnoff bn vss sg13_lv_nmos w=2u l=0.13u m=8 ; equal to xmsn
xmcn vctrl vcn cn vss sg13_lv_nmos w=40u l=1u ng=8 m=8 ; 8 cascode units, saturated from vctrl 0.3 v
xmcnd vdd vcn cnd vss sg13_lv_nmos w=40u l=1u ng=8 m=8 ; equal to xmcn so bn stays still while off

* up current, steered
xmp bp gp vdd vdd sg13_lv_pmos w=100u l=1u ng=10 m=8 ; 8 source units, 400 ua
xmsp cp upb bp vdd sg13_lv_pmos w=4u l=0.13u m=8 ; twice the nmos switch width for equal drop
xmspd cpd upon bp vdd sg13_lv_pmos w=4u l=0.13u m=8 ; equal to xmsp
xmcp vctrl vcp cp vdd sg13_lv_pmos w=80u l=1u ng=8 m=8 ; 8 cascode units, saturated to vdd - 0.3 v
xmcpd vss vcp cpd vdd sg13_lv_pmos w=80u l=1u ng=8 m=8 ; equal to xmcp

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
cw_bn bn vss 5f ; wire estimate
cw_bp bp vss 5f ; wire estimate
cw_gn gn vss 10f ; wire estimate
cw_gp gp vss 10f ; wire estimate
.ends
