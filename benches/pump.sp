charge pump current, icp times r and up and down mismatch over the control window
.csparam vdd={vdd}

* trapezoidal integration rings on the capacitors across the held vctrl, so that its current
* alternates by about 14 % from one time point to the next. gear damps it.
.option method=gear

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* enables behind kit inverters
venin enin 0 dc 0
xendrv en enin vdd 0 sg13g2_inv_1
vprein prein 0 dc {vdd}
xpredrv preset prein vdd 0 sg13g2_inv_1

* bias block, unused outputs into diode loads like the blocks' own mirrors
xbias en ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ibcp vcc vdd 0 bias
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

* pfd states
* the pfd starts in reset. one ref edge sets up alone, then a reset pulse and one fb edge set dn
* alone. each state is held for 800 ns, because the idle node falls to a rail in a held state and
* the replica servo then rings for about 300 ns at tt and 500 ns at slow.
.param reset_end=1n up_start=2n up_end=802n dn_start=804n stop=1604n
.csparam stop={stop}
vrstin rstin 0 pwl(0 0 {reset_end} 0 {reset_end+50p} {vdd} {up_end} {vdd} {up_end+50p} 0
+ {up_end+1n} 0 {up_end+1n+50p} {vdd})
xrstdrv rst rstin vdd 0 sg13g2_inv_1
vrefin refin 0 pwl(0 {vdd} {up_start} {vdd} {up_start+50p} 0)
xrefdrv ref refin vdd 0 sg13g2_inv_2
vfbin fbin 0 pwl(0 {vdd} {dn_start} {vdd} {dn_start+50p} 0)
xfbdrv fb fbin vdd 0 sg13g2_inv_2
xpfd ref fb rst up dn vdd 0 pfd

* device under test on the filter, vctrl held
xpump up dn vctrl preset en ibcp vdd 0 charge_pump
xfilter vctrl 0 loop_filter
vhold vctrl 0 dc 0.6

* second filter for its resistor
* at 50 mhz c1 is 40 ohm against r, so the real part of the admittance reads r within 0.02 %
xprobe probe 0 loop_filter
vprobe probe 0 dc 0.6 ac 1

.control
set wr_singlescale
set wr_vecnames
let top = vdd - 0.3
let points = 7
let window = vector(points)*(top - 0.3)/(points - 1) + 0.3

* each vctrl point
let index = 0
while index < points
  let point = window[index]
  alter vhold dc = $&point
  alter vprobe dc = $&point

  * filter resistor at this vctrl
  ac lin 1 50meg 50meg
  let resistance = 1/real(-i(vprobe))
  set resistance = "$&resistance"
  destroy all

  * up, then dn
  tran 1n $&stop
  let r_filter = 0*v(vctrl) + $resistance
  wrdata pump_{$&index}.txt v(vctrl) i(vhold) v(up) v(dn) v(vdd) r_filter
  destroy all
  let index = index + 1
end

shell python3 $ROOT/lastide/cpu.py record
.endc
.end
