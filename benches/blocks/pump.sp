charge pump currents over the control window
vvdd vdd 0 {vdd}
vvcc vcc 0 dc {vcc}
vpump vddp 0 {vdd}

* controls behind kit inverters
vupin upin 0 dc 0
vdnin dnin 0 dc 0
venin enin 0 dc 0
vprein prein 0 dc {vdd}
xupdrv up upin vdd 0 sg13g2_inv_1
xdndrv dn dnin vdd 0 sg13g2_inv_1
xendrv en enin vdd 0 sg13g2_inv_1
xpredrv preset prein vdd 0 sg13g2_inv_1

* pump on the bias block's own reference
xbias en ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ibcp vcc vdd 0 bias
* unused outputs into diode loads like the blocks' own mirrors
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
xpump up dn vctrl preset en ibcp vddp 0 charge_pump
vctrl vctrl 0 dc 0.6
xfilter vctrl 0 loop_filter

* filter resistor of the same layout as in loop_filter
xrfilter rtop rbot 0 rppd w=2u l=24.5u
vrtop rtop 0 dc 1
vrbot rbot 0 dc 0

.control
op
let supply = v(vdd)
let top = supply - 0.3
set top = "$&top"
set high = "$&supply"
let rfilter = 1/i(vrbot)
let pin = v(ibcp)
let idle_supply = -i(vpump)
let idle_offset = v(xpump.idle) - v(vctrl)
set rfilter = "$&rfilter"
set pin = "$&pin"
set idle_supply = "$&idle_supply"
set idle_offset = "$&idle_offset"

* both idle, the follower holds the idle node and the servo the replica at vctrl
dc vctrl 0.3 $top 0.01
let follow = vecmax(abs(v(xpump.idle) - v(vctrl)))
let servo = vecmax(abs(v(xpump.rep) - v(vctrl)))
set follow = "$&follow"
set servo = "$&servo"

* up only
alter vupin dc = 0
alter vdnin dc = $high
dc vctrl 0.3 $top 0.01
let iup = i(vctrl)

* down only
alter vupin dc = $high
alter vdnin dc = 0
dc vctrl 0.3 $top 0.01
let idn = -i(vctrl)
let iup = dc2.iup
let last = length(idn) - 1
let mismatch = 200*(iup - idn)/(iup + idn)
let worst = vecmax(abs(mismatch))
let icp = (iup + idn)/2
let icp_r_low = vecmin(icp)*$rfilter
let icp_r_high = vecmax(icp)*$rfilter
let iup_low = iup[0]
let iup_high = iup[last]
let idn_low = idn[0]
let idn_high = idn[last]
set iup_low = "$&iup_low"
set iup_high = "$&iup_high"
set idn_low = "$&idn_low"
set idn_high = "$&idn_high"
set worst = "$&worst"
set icp_r_low = "$&icp_r_low"
set icp_r_high = "$&icp_r_high"

* tri-state, both requested with en low
alter venin dc = $high
alter vupin dc = 0
alter vdnin dc = 0
op
let leak = i(vctrl)
let standby = -i(vpump)
set leak = "$&leak"
set standby = "$&standby"

* preset with en low
alter vprein dc = 0
alter vctrl dc = 0.3
op
let preset_low = i(vctrl)
set preset_low = "$&preset_low"
alter vctrl dc = 0.9
op
let preset_high = i(vctrl)
set preset_high = "$&preset_high"

echo "iup_a_low = $iup_low"
echo "iup_a_high = $iup_high"
echo "idn_a_low = $idn_low"
echo "idn_a_high = $idn_high"
echo "mismatch_pct_max = $worst"
echo "idle_follow_error_v = $follow"
echo "servo_error_v = $servo"
echo "idle_offset_v = $idle_offset"
echo "rfilter_ohm = $rfilter"
echo "icp_r_min_v = $icp_r_low"
echo "icp_r_max_v = $icp_r_high"
echo "ibias_pin_v = $pin"
echo "supply_idle_a = $idle_supply"
echo "tristate_leak_a = $leak"
echo "standby_supply_a = $standby"
let preset_ohm = 0.6/($preset_low - $preset_high)
let preset_mid = 0.3 + $preset_low*preset_ohm
echo "preset_ohm = $&preset_ohm"
echo "preset_target_v = $&preset_mid"
.endc
.end
