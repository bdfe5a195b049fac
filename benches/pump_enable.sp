charge pump turn-on when pump_en rises with the pfd release, as the sequencer drives them
.csparam vdd={vdd}

* trapezoidal integration rings on the capacitors across the held vctrl, as in benches/pump.sp
.option method=gear

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* run controls, set by the runs below
* pump_en rises at en_at, or is high from the start where en_late is 0. the pfd leaves reset at
* rst_at. ref and fb each fall behind their inverter at their first time and then toggle every
* half period; a single edge holds its pfd state where the period is longer than the run.
.param en_at=10n en_late=1 rst_at=1n ref_at=2n fb_at=2u half=10u stop=1u
.csparam stop={stop}

* chip enable for the bias block, held on
vchipin chipin 0 dc 0
xchipdrv chip_en chipin vdd 0 sg13g2_inv_1

* pump_en behind a kit inverter, as the logic drives it
venin enin 0 pwl(0 {vdd*en_late} {en_at} {vdd*en_late} {en_at+50p} 0)
xendrv en enin vdd 0 sg13g2_inv_1
vprein prein 0 dc {vdd}
xpredrv preset prein vdd 0 sg13g2_inv_1

* bias block, unused outputs into diode loads like the blocks' own mirrors
xbias chip_en ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ibcp vcc vdd 0 bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xload4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xload5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
xload6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u
xload7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=1u
xload8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=1u
xload9 ib9 ib9 0 0 sg13_lv_nmos w=2u l=1u
xload10 ib10 ib10 0 0 sg13_lv_nmos w=2u l=1u

* pfd, reset released at rst_at, ref and fb behind kit inverters
vrstin rstin 0 pwl(0 0 {rst_at} 0 {rst_at+50p} {vdd})
xrstdrv rst rstin vdd 0 sg13g2_inv_1
vrefin refin 0 pulse({vdd} 0 {ref_at} 50p 50p {half-50p} {2*half})
xrefdrv ref refin vdd 0 sg13g2_inv_2
vfbin fbin 0 pulse({vdd} 0 {fb_at} 50p 50p {half-50p} {2*half})
xfbdrv fb fbin vdd 0 sg13g2_inv_2
xpfd ref fb rst up dn vdd 0 pfd

* device under test on the filter, vctrl held at mid supply
xpump up dn vctrl preset en ibcp vdd 0 charge_pump
xfilter vctrl 0 loop_filter
vhold vctrl 0 dc {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* up held from before pump_en rises: the up current's turn-on
alterparam ref_at=2n
alterparam fb_at=2u
reset
tran 1n $&stop 0 200p
wrdata enable_up.txt i(vhold) v(en) v(up) v(dn) v(vdd)
destroy all

* dn held: the down current's turn-on
alterparam ref_at=2u
alterparam fb_at=2n
reset
tran 1n $&stop 0 200p
wrdata enable_dn.txt i(vhold) v(en) v(up) v(dn) v(vdd)
destroy all

* ref and fb at 250 mhz with fb 100 ps early, so that every cycle that the pump acts on carries
* about 50 fc of net charge, pump_en high from the start and the pfd released at 10 ns
alterparam en_late=0
alterparam rst_at=10n
alterparam ref_at=12n
alterparam fb_at=11.9n
alterparam half=2n
reset
tran 1n 500n 0 100p
wrdata enable_steady.txt i(vhold) v(en) v(up) v(dn) v(vdd)
destroy all

* the same with pump_en raised with the pfd release, as the sequencer drives them
alterparam en_late=1
reset
tran 1n 500n 0 100p
wrdata enable_sequenced.txt i(vhold) v(en) v(up) v(dn) v(vdd)
destroy all

shell python3 $ROOT/lastide/cpu.py record
.endc
.end
