.subckt charge_pump up dn vctrl preset en ibias vdd vss

* switch drive
* both main switches are driven by an inverter and both idle switches by a transmission gate from
* that inverter's input, and each such node is driven alike, so the two pairs steer alike at every
* corner. the down side carries two more inverters for its polarity, which delay its pulse. the
* inverters after the nands have the pmos twice the nmos, the drive ratio at mid supply at every
* corner, so that rise and fall match and no stage narrows one pulse more than the other.
xupnand upn up ready vdd vss sg13g2_nand2_2 ; same cell as on the down side
xupbufn upa upn vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ; high while up, inv_2 nmos
xupbufp upa upn vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=2 ; twice the nmos for equal edges
xupinvn upg upa vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ; up pmos gate, low while up
xupinvp upg upa vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=2 ; as xupbufp
xuptn upa vdd updg vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ; transmission gate of the inverter devices
xuptp upa vss updg vdd sg13_lv_pmos w=2.96u l=0.13u ng=2 ; idle pmos gate, high while up
xdnnand dnn dn ready vdd vss sg13g2_nand2_2 ; as on the up side
xdnbufn dna dnn vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ; high while dn
xdnbufp dna dnn vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=2 ; as xupbufp
xdnlown dnl dna vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ; low while dn, drives what upa drives
xdnlowp dnl dna vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=2 ; as xupbufp
xdninvn dng dnl vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ; down nmos gate, high while dn
xdninvp dng dnl vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=2 ; as xupbufp
xdntn dnl vdd dndg vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ; equal to xuptn
xdntp dnl vss dndg vdd sg13_lv_pmos w=2.96u l=0.13u ng=2 ; idle nmos gate, low while dn
cw_upa upa vss 2f ; wire estimate
cw_dna dna vss 2f ; wire estimate
cw_dnl dnl vss 2f ; wire estimate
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
xmcr gn vcn sr vss sg13_lv_nmos w=20u l=0.3u ng=4 ; cascode unit, short so its source node stays small and fast
xmsr sr vdd br vss sg13_lv_nmos w=4u l=0.13u ; replica of the on switch
xmr br gn vss vss sg13_lv_nmos w=40u l=2u ng=8 ; sink unit, 50 ua, wide for about 0.1 v vdsat

* nmos copy feeding the pmos reference
xmcc vcp vcn sc vss sg13_lv_nmos w=20u l=0.3u ng=4 ; same units as the reference stack
xmsc sc vdd bc vss sg13_lv_nmos w=4u l=0.13u ; replica of the on switch
xmc bc gn vss vss sg13_lv_nmos w=40u l=2u ng=8 ; 50 ua to the pmos side

* pmos reference stack
* gpb is the plain mirror gate. it sets the pmos cascode gate and the servo's pmos tail, while the
* sources themselves take gp from the servo below.
xr3 gpb vcp vss rppd w=1u l=18u ; 4.7 kohm, pmos cascode gate below the source's gate
xmcpr gpb vcp spr vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; cascode unit, as small as the nmos one
xmspr spr vss bpr vdd sg13_lv_pmos w=4u l=0.13u ; replica of the on switch
xmpr bpr gpb vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ; source unit, 50 ua, vsd about 0.15 v at slow

* replica branch
* one unit of each output stack with its switch on, meeting at rep. the servo moves gp until rep
* sits at vctrl, so up and down carry equal current at the output's own voltage.
xmrp brp gp vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ; source unit
xmsrp srp vss brp vdd sg13_lv_pmos w=4u l=0.13u ; on switch
xmcrp rep vcp srp vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; cascode unit
xmcrn rep vcn srn vss sg13_lv_nmos w=20u l=0.3u ng=4 ; cascode unit
xmsrn srn vdd brn vss sg13_lv_nmos w=4u l=0.13u ; on switch
xmrn brn gn vss vss sg13_lv_nmos w=40u l=2u ng=8 ; sink unit

* replica servo
* an nmos and a pmos input pair in parallel cover vctrl 0.3 v to vdd - 0.3 v. each pair's two drain
* currents are summed crosswise into one diode on each rail, so the output at gp is balanced
* whichever pair conducts, and rep above vctrl raises gp.
xsnt snt gn vss vss sg13_lv_nmos w=2.5u l=2u ; tail, 3 ua
xsn1 sna rep snt vss sg13_lv_nmos w=4u l=0.5u ; weak inversion pair for low vgs
xsn2 snb vctrl snt vss sg13_lv_nmos w=4u l=0.5u ; matched to xsn1
xspt spt gpb vdd vdd sg13_lv_pmos w=6u l=1u ; tail, 3 ua
xsp1 ssn rep spt vdd sg13_lv_pmos w=8u l=0.5u ; weak inversion pair for low vgs
xsp2 spb vctrl spt vdd sg13_lv_pmos w=8u l=0.5u ; matched to xsp1
xsps sna sna vdd vdd sg13_lv_pmos w=2u l=1u ; source diode, rep side of the nmos pair
xspd snb snb vdd vdd sg13_lv_pmos w=2u l=1u ; vctrl side of the nmos pair
xspc ssn snb vdd vdd sg13_lv_pmos w=2u l=1u ; copies it into the sink diode
xsns ssn ssn vss vss sg13_lv_nmos w=1u l=1u ; sink diode, rep side of the pmos pair
xsnd spb spb vss vss sg13_lv_nmos w=1u l=1u ; vctrl side of the pmos pair
xsnc sna spb vss vss sg13_lv_nmos w=1u l=1u ; copies it into the source diode
xsop gp sna vdd vdd sg13_lv_pmos w=2u l=1u ; output, sources the source diode's current
xson gp ssn vss vss sg13_lv_nmos w=1u l=1u ; output, sinks the sink diode's current
xsc gp rep cap_cmim w=36.5u l=36.5u ; 2 pf miller cap, keeps the servo well below the gp pole of the sources
xsoff gp en vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds the sources off in standby, when the servo has no tail

* turn-on
* from vdd the servo's 3 ua tails would take about 0.5 us to slew gp through xsc, while the sinks
* follow gn within about 50 ns. from en until settled, gp is tied to the plain mirror gate gpb, so
* the sources follow the sinks through the pmos reference, and rep is held at mid supply by the
* preset divider, so xsc holds about its locked voltage. until ready, both switch pairs stay on
* their idle side and the keepers are off, so nothing reaches vctrl. ready is set once a tenth of a
* source unit on gp outruns 0.9 of a tenth of a sink unit on gn, or by the timer, and holds until
* en falls. the ties open about 40 ns after ready, once the tie has brought the sources to its own
* level, and the servo trims gp from there. with en held the timer sets ready, so the operating
* point has one solution with the ties open; the comparator alone gave a loop that source stepping
* could not solve in the whole top cell at fast.
xtien gp tie gpb vss sg13_lv_nmos w=4u l=0.13u ; tie, both halves so that it conducts over gp's range
xtiep gp tieb gpb vdd sg13_lv_pmos w=4u l=0.13u ; as xtien
xrdp sense gp vdd vdd sg13_lv_pmos w=10u l=1u ; a tenth of a source unit, 5 ua
xrdn sense gn vss vss sg13_lv_nmos w=3.6u l=2u ; 0.9 of a tenth of a sink unit, 4.5 ua
xrdr sense enb vss vss sg13_lv_nmos w=1u l=0.13u ; holds sense low in standby, when both copies are off
xrdbuf outrun sense vdd vss sg13g2_buf_1 ; squares sense for the latch, smallest cell
xrdor rdyset outrun late vdd vss sg13g2_or2_1 ; the timer below also sets ready
xrdlat readyb rdyset ready en vdd vss sg13g2_o21ai_1 ; readyb low once rdyset rises, until en falls
xtmr en tm vss rppd w=0.5u l=500u ; about 280 kohm, with xtmc late about 270 ns after en
xtmc tm vss cap_cmim w=30u l=30u ; 1.4 pf
xtmrst tm enb vss vss sg13_lv_nmos w=1u l=0.13u ; empties the timer at once in standby
xtmbuf late tm vdd vss sg13g2_buf_1 ; smallest cell
xrdinv ready readyb vdd vss sg13g2_inv_1 ; static, smallest cell
xtinand tieb en settledb vdd vss sg13g2_nand2_1 ; low from en until settled, smallest cell
xstr ready st vss rppd w=0.5u l=110u ; about 60 kohm, with xstc settled about 40 ns after ready
xstc st vss cap_cmim w=26u l=26u ; 1 pf
xstrst st readyb vss vss sg13_lv_nmos w=1u l=0.13u ; empties it at once while ready is low
xstinv settledb st vdd vss sg13g2_inv_1 ; smallest cell
xtiinv tie tieb vdd vss sg13g2_inv_1 ; static, smallest cell
xrepn rep tie mid vss sg13_lv_nmos w=2u l=0.13u ; holds rep at mid supply, small against the divider's 2.35 kohm
xrepp rep tieb mid vdd sg13_lv_pmos w=4u l=0.13u ; as xrepn

* helper
* the reference's 50 ua alone slewed the tied gates in about 130 ns at tt (hand decks). a second sink
* on gn pulls them too until a second copy pair finds the sources at 0.6 of the sinks, early enough
* that the tie settles them before ready.
xhdp hsense gp vdd vdd sg13_lv_pmos w=10u l=1u ; as xrdp
xhdn hsense gn vss vss sg13_lv_nmos w=2.4u l=2u ; 0.6 of a tenth of a sink unit, 3 ua
xhdr hsense enb vss vss sg13_lv_nmos w=1u l=0.13u ; as xrdr
xhnor helpon hsense enb ready vdd vss sg13g2_nor3_1 ; high from en until hsense or ready rises, smallest cell
xhsw gp helpon hsrc vss sg13_lv_nmos w=4u l=0.13u ; helper switch
xhsk hsrc gn vss vss sg13_lv_nmos w=15u l=0.5u ; 1.5 times a sink unit's w/l, short and small because only its speed matters
cw_sense sense vss 2f ; wire estimate
cw_hsense hsense vss 2f ; wire estimate
cw_rep rep vss 5f ; wire estimate
cw_gpb gpb vss 5f ; wire estimate

* down current, steered
* with the real pfd the net charge a cycle rises by 0.63 fc a ps of phase at tt with 10 units, and
* by more than the static current once the units exceed about 11, so the pump stays at 10.
xmn bn gn vss vss sg13_lv_nmos w=40u l=2u ng=8 m=10 ; 10 sink units, 500 ua static
xmsn cn dng bn vss sg13_lv_nmos w=4u l=0.13u m=10 ; same gate area as the pmos switches
xmsnd cnd dndg bn vss sg13_lv_nmos w=4u l=0.13u m=10 ; equal to xmsn
xmcn vctrl vcn cn vss sg13_lv_nmos w=20u l=0.3u ng=4 m=10 ; 10 cascode units, saturated from vctrl 0.3 v
xmcnd idle vcn cnd vss sg13_lv_nmos w=20u l=0.3u ng=4 m=10 ; equal to xmcn, drains to the idle node
xmkn kn gn vss vss sg13_lv_nmos w=10u l=2u ng=2 ; keeps the cascode on while its switch is off, a quarter unit
xmkns cn ready kn vss sg13_lv_nmos w=2u l=0.13u ; keeper off until ready, so it draws nothing from vctrl
xmknd knd gn vss vss sg13_lv_nmos w=10u l=2u ng=2 ; equal to xmkn
xmknds cnd ready knd vss sg13_lv_nmos w=2u l=0.13u ; equal to xmkns

* up current, steered
xmp bp gp vdd vdd sg13_lv_pmos w=100u l=1u ng=10 m=10 ; 10 source units, 500 ua, as xmn
xmsp cp upg bp vdd sg13_lv_pmos w=4u l=0.13u m=10 ; about 10 mv drop
xmspd cpd updg bp vdd sg13_lv_pmos w=4u l=0.13u m=10 ; equal to xmsp
xmcp vctrl vcp cp vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=10 ; 10 cascode units, saturated to vdd - 0.3 v
xmcpd idle vcp cpd vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=10 ; equal to xmcp
xmkp kp gp vdd vdd sg13_lv_pmos w=25u l=1u ng=4 ; keeps the cascode on, a quarter unit, servoed with the sources
xmkps cp readyb kp vdd sg13_lv_pmos w=4u l=0.13u ; as xmkns
xmkpd kpd gp vdd vdd sg13_lv_pmos w=25u l=1u ng=4 ; equal to xmkp
xmkpds cpd readyb kpd vdd sg13_lv_pmos w=4u l=0.13u ; equal to xmkps

* idle node follower
* the steered current always sees vctrl, so the sources and sinks do not move when the switches
* change. an nmos and a pmos input pair in parallel cover vctrl 0.3 v to vdd - 0.3 v.
xfnt ft gn vss vss sg13_lv_nmos w=10u l=2u ng=2 ; tail, a quarter sink unit, 12 ua
xfn1 fna vctrl ft vss sg13_lv_nmos w=10u l=0.5u ng=2 ; weak inversion pair for low vgs
xfn2 idle idle ft vss sg13_lv_nmos w=10u l=0.5u ng=2
xfn3 fna fna vdd vdd sg13_lv_pmos w=4u l=1u ; mirror load
xfn4 idle fna vdd vdd sg13_lv_pmos w=4u l=1u
xfpt fpt gpb vdd vdd sg13_lv_pmos w=25u l=1u ng=4 ; tail, a quarter source unit, 12 ua
xfp1 fpa vctrl fpt vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; weak inversion pair for low vgs
xfp2 idle idle fpt vdd sg13_lv_pmos w=20u l=0.5u ng=4
xfp3 fpa fpa vss vss sg13_lv_nmos w=2u l=1u ; mirror load
xfp4 idle fpa vss vss sg13_lv_nmos w=2u l=1u
xcidle idle vss cap_cmim w=30u l=30u ; 1.4 pf, holds idle through edge skew, sets the follower pole

* preset to mid supply
xprinv presetb preset vdd vss sg13g2_inv_1 ; static, smallest cell
xdivg divoff en settledb preset vdd vss sg13g2_a21oi_1 ; divider on in preset and from en until settled
xdivinv divon divoff vdd vss sg13g2_inv_1 ; static, smallest cell
xmdt dtop divoff vdd vdd sg13_lv_pmos w=4u l=0.13u ; divider off otherwise, 60 ua when on
xrdt dtop mid vss rppd w=1u l=18u ; 4.7 kohm, a time constant of about 0.4 us with the 79 pf filter
xrdb mid dbot vss rppd w=1u l=18u ; equal to xrdt for vdd/2
xmdb dbot divon vss vss sg13_lv_nmos w=2u l=0.13u ; same drop as xmdt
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
