bias outputs, pump reference and start-up
vvcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
venin enin 0 dc 0
xendrv en enin vdd 0 sg13g2_inv_1

xbias en ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ibcp vcc vdd 0 bias

* block references, npn diodes for the bipolar blocks and nmos diodes for the vco, cml_to_cmos and the comparator
vm1 ib1 l1 0
xl1 l1 l1 0 0 sg13_lv_nmos w=2u l=0.5u ; the vco's reference diode
vm2 ib2 l2 0
xl2 l2 l2 0 0 npn13G2 Nx=1
vm3 ib3 l3 0
xl3 l3 l3 0 0 npn13G2 Nx=1
vm4 ib4 l4 0
xl4 l4 l4 0 0 npn13G2 Nx=1
vm5 ib5 l5 0
xl5 l5 l5 0 0 sg13_lv_nmos w=2u l=2u
vm6 ib6 l6 0
xl6 l6 l6 0 0 npn13G2 Nx=1
vm7 ib7 l7 0
xl7 l7 l7 0 0 npn13G2 Nx=1
vm8 ib8 l8 0
xl8 l8 l8 0 0 npn13G2 Nx=1
vm9 ib9 l9 0
xl9 l9 l9 0 0 npn13G2 Nx=1
vm10 ib10 l10 0
xl10 l10 l10 0 0 sg13_lv_nmos w=2u l=2u

* pump reference, the pump's own input stack on a separate supply
vmcp ibcp lcp 0
xpump vss vss vctrl vss vdd lcp vddpump 0 charge_pump
vvss vss 0 dc 0
vvddpump vddpump 0 dc {vdd}
vctrl vctrl 0 dc 0.6

* filter resistor of the same layout as in loop_filter
xrfilter rtop rbot 0 rppd w=2u l=57.8u
vrtop rtop 0 dc 1
vrbot rbot 0 dc 0

.control
tran 5n 3u
meas tran final find i(vm1) at=3u
let target = 0.9*final
meas tran settle when i(vm1)=$&target rise=1
let tstart = (settle - 1u)*1e9
echo "startup_ns_after_ramp = $&tstart"
let vccend = v(vcc)[length(v(vcc)) - 1]
let vddend = v(vdd)[length(v(vdd)) - 1]
set vccend = "$&vccend"
set vddend = "$&vddend"

* fast supply edge
alter @vvcc[pwl] = [ 0 0 10n $vccend ]
alter @vvdd[pwl] = [ 0 0 10n $vddend ]
tran 0.5n 1u
meas tran finalfast find i(vm1) at=1u
let targetfast = 0.9*finalfast
meas tran settlefast when i(vm1)=$&targetfast rise=1
let tfast = (settlefast - 10n)*1e9
echo "startup_ns_after_fast_edge = $&tfast"

foreach supply 1.14 1.2 1.26
  alter vvdd dc = $supply
  op
  let ilist = vector(11)
  let ilist[0] = i(vm1)
  let ilist[1] = i(vm2)
  let ilist[2] = i(vm3)
  let ilist[3] = i(vm4)
  let ilist[4] = i(vm5)
  let ilist[5] = i(vm6)
  let ilist[6] = i(vm7)
  let ilist[7] = i(vm8)
  let ilist[8] = i(vm9)
  let ilist[9] = i(vm10)
  let ilist[10] = i(vmcp)
  let ivco = ilist[0]*1e6
  let imin = vecmin(ilist[1,9])*1e6
  let imax = vecmax(ilist[1,9])*1e6
  let icp = i(vmcp)*1e6
  let icpr = i(vmcp)/i(vrbot)
  let pinlow = vecmin(v(ib1))
  let pinmos = v(ib5)
  let pincp = v(ibcp)
  let idd = -i(vvdd)*1e6
  let icc = -i(vvcc)*1e6
  let ipump = -i(vvddpump)*1e6
  echo "vdd $supply"
  echo "ib_vco_ua = $&ivco"
  echo "ib_min_ua = $&imin"
  echo "ib_max_ua = $&imax"
  echo "ib_cp_ua = $&icp"
  echo "ib_cp_r_v = $&icpr"
  echo "pin_v = $&pinlow"
  echo "pin_cp_v = $&pincp"
  echo "pin_nmos_v = $&pinmos"
  echo "idd_ua = $&idd"
  echo "icc_ua = $&icc"
  echo "pump_idd_ua = $&ipump"
end
let rfop = 1/i(vrbot)
echo "rfilter_ohm = $&rfop"

alter venin dc = 1.2
op
let ioff = vecmax(abs(i(vm1)))*1e9
let iddoff = -i(vvdd)*1e6
let iccoff = -i(vvcc)*1e6
echo "off_ib_vco_na = $&ioff"
echo "off_idd_ua = $&iddoff"
echo "off_icc_ua = $&iccoff"

* outputs against temperature
alter venin dc = 0
alter vvdd dc = $vddend
foreach t -40 27 125
  option temp=$t
  op
  let ivco = i(vm1)*1e6
  let iout = vector(9)
  let iout[0] = i(vm2)
  let iout[1] = i(vm3)
  let iout[2] = i(vm4)
  let iout[3] = i(vm5)
  let iout[4] = i(vm6)
  let iout[5] = i(vm7)
  let iout[6] = i(vm8)
  let iout[7] = i(vm9)
  let iout[8] = i(vm10)
  let iothers_min = vecmin(iout)*1e6
  let iothers_max = vecmax(iout)*1e6
  let icp = i(vmcp)*1e6
  let icpr = i(vmcp)/i(vrbot)
  let pinvco = v(ib1)
  let idd = -i(vvdd)*1e6
  let icc = -i(vvcc)*1e6
  echo "temp_c = $t"
  echo "ib_vco_ua = $&ivco"
  echo "ib_others_min_ua = $&iothers_min"
  echo "ib_others_max_ua = $&iothers_max"
  echo "ib_cp_ua = $&icp"
  echo "ib_cp_r_v = $&icpr"
  echo "pin_vco_v = $&pinvco"
  echo "idd_ua = $&idd"
  echo "icc_ua = $&icc"
end
.endc
.end
