pfd and pump static offset, settling and overlap against vctrl
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vpump vddp 0 {vdd}
.param period=4n release=20n

* enables and holds behind kit inverters
venin enin 0 dc 0
xendrv en enin vdd 0 sg13g2_inv_1
vprein prein 0 dc {vdd}
xpredrv preset prein vdd 0 sg13g2_inv_1
vrstin rstin 0 pwl(0 0 {release} 0 {release+50p} {vdd})
xrstdrv rst rstin vdd 0 sg13g2_inv_1
vdivin divin 0 pwl(0 0 3.5n 0 3.55n {vdd})
xdivdrv divrst divin vdd 0 sg13g2_inv_1

* bias block, unused outputs into diode loads like the blocks' own mirrors
xbias en ib1 ib2 ib3 ib4 ib5 ib6 ibref ib8 ib9 ib10 ibcp vcc vdd 0 bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xload4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xload5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
xload6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u
xload8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=1u
xload9 ib9 ib9 0 0 sg13_lv_nmos w=2u l=1u
xload10 ib10 ib10 0 0 sg13_lv_nmos w=2u l=1u

* reference, 250 mhz cmos source with 50 ohm and 50 ps edges into the real buffer
vrefsrc refsrc 0 pulse(0 {vdd} 1n 50p 50p 1.95n {period})
rrefsrc refsrc ref 50
xrefbuf ref refp refn refc en ibref vcc vdd 0 ref_buffer
* delay line input, estimate
crefp refp 0 40f
crefn refn 0 40f

* feedback from the real divider, clocked at 500 mhz through kit inverters
vclksrc clksrc 0 pulse(0 {vdd} 0.93n 30p 30p 0.97n {period/2})
xclkdrv clkb clksrc vdd 0 sg13g2_inv_2
xclkbuf clk clkb vdd 0 sg13g2_inv_2
xdiv clk divrst fb vdd 0 tspc_div2

* device under test, loaded by the real pump and filter on a held vctrl
xpfd refc fb rst up dn vdd 0 pfd
xpump up dn vctrl preset en ibcp vddp 0 charge_pump
xfilter vctrl 0 loop_filter
vhold vctrl 0 dc 0.6

* second pump on its own bias block for the static up and down currents
xbiasb en jb1 jb2 jb3 jb4 jb5 jb6 jb7 jb8 jb9 jb10 jbcp vcc vdd 0 bias
xjload1 jb1 jb1 0 0 sg13_lv_nmos w=2u l=1u
xjload2 jb2 jb2 0 0 sg13_lv_nmos w=2u l=1u
xjload3 jb3 jb3 0 0 sg13_lv_nmos w=2u l=1u
xjload4 jb4 jb4 0 0 sg13_lv_nmos w=2u l=1u
xjload5 jb5 jb5 0 0 sg13_lv_nmos w=2u l=1u
xjload6 jb6 jb6 0 0 sg13_lv_nmos w=2u l=1u
xjload7 jb7 jb7 0 0 sg13_lv_nmos w=2u l=1u
xjload8 jb8 jb8 0 0 sg13_lv_nmos w=2u l=1u
xjload9 jb9 jb9 0 0 sg13_lv_nmos w=2u l=1u
xjload10 jb10 jb10 0 0 sg13_lv_nmos w=2u l=1u
vsupin supin 0 dc 0
vsdnin sdnin 0 dc 0
xsupdrv sup supin vdd 0 sg13g2_inv_1
xsdndrv sdn sdnin vdd 0 sg13g2_inv_1
xstatic sup sdn vstat preset en jbcp vdd 0 charge_pump
vstat vstat 0 dc 0.6

.control
set failed = 0
set unsettled = 0
set cycles = 64
set probe = 24
set clock_delay = 0.93e-9
set period = 4e-9
set release = 20e-9

echo "drive_ref = 250 MHz pulse source, 0 to vdd, 50 ps edges, 50 ohm, through the real ref_buffer to refc"
echo "drive_fb = 500 MHz pulse source, 30 ps edges, two sg13g2_inv_2, the real tspc_div2 to fb"

* static currents at the three points
op
let supply = v(vdd)
let half = supply/2
let top = supply - 0.3
set supply = "$&supply"
set half = "$&half"
set top = "$&top"
set index = 0
foreach point 0.3 $half $top
  alter vstat dc = $point
  alter vsupin dc = 0
  alter vsdnin dc = $supply
  op
  let iup = i(vstat)
  set iup = "$&iup"
  alter vsupin dc = $supply
  alter vsdnin dc = 0
  op
  let idn = -i(vstat)
  let icp = ($iup + idn)/2
  let mismatch = 200*($iup - idn)/($iup + idn)
  set icp_$index = "$&icp"
  set mismatch_$index = "$&mismatch"
  let next = $index + 1
  set index = "$&next"
end
alter vsupin dc = $supply
alter vsdnin dc = $supply

* net charge and edge skew each reference cycle after the release
let stop = $release + ($cycles + 1)*$period
let probe_stop = $release + ($probe + 1)*$period
set stop = "$&stop"
set probe_stop = "$&probe_stop"
set index = 0
foreach point 0.3 $half $top
  alter vhold dc = $point
  set name = high
  if $index = 0
    set name = low
  end
  if $index = 1
    set name = mid
  end

  * short run at the drive's own skew
  * the step is held to 5 ps, because at 20 ps the time points around the clock edges fall
  * differently in some cycles and move the fb edge and the charge by up to 0.6 ps
  alter @vclksrc[pulse] = [ 0 $supply $clock_delay 30p 30p 0.97n 2n ]
  tran 1p $probe_stop 0 5p
  let probe_start = $release + ($probe - 4)*$period + 1e-9
  let probe_end = probe_start + 4*$period
  let probe_charge = 1
  let probe_arrive = 1
  let probe_feed = 1
  meas tran probe_charge integ i(vhold) from=$&probe_start to=$&probe_end
  meas tran probe_arrive when v(refc)=$half rise=1 td=$&probe_start
  meas tran probe_feed when v(fb)=$half rise=1 td=$&probe_start
  if (probe_charge = 1) | (probe_arrive = 1) | (probe_feed = 1)
    set failed = 1
  end
  let probe_charge = probe_charge/4
  let probe_skew = probe_feed - probe_arrive
  let icp = $icp_0
  if $index = 1
    let icp = $icp_1
  end
  if $index = 2
    let icp = $icp_2
  end

  * fb moved to where the static current puts zero charge, at least 5 ps away for the gain
  let shift = -probe_charge/icp
  if abs(shift) < 5e-12
    let shift = 5e-12
    if probe_charge > 0
      let shift = -5e-12
    end
  end
  let delay = $clock_delay + shift
  set delay = "$&delay"
  set probe_charge = "$&probe_charge"
  set probe_skew = "$&probe_skew"
  alter @vclksrc[pulse] = [ 0 $supply $delay 30p 30p 0.97n 2n ]
  tran 1p $stop 0 5p
  let history = vector($cycles)
  let skews = vector($cycles)
  let cycle = 0
  while cycle < $cycles
    let start = $release + cycle*$period + 1e-9
    let end = start + $period
    let charge = 1
    let arrive = 1
    let feed = 1
    meas tran charge integ i(vhold) from=$&start to=$&end
    meas tran arrive when v(refc)=$half rise=1 td=$&start
    meas tran feed when v(fb)=$half rise=1 td=$&start
    if (charge = 1) | (arrive = 1) | (feed = 1)
      set failed = 1
    end
    let history[$&cycle] = charge
    let skews[$&cycle] = feed - arrive
    let cycle = cycle + 1
  end

  * edges of the last cycle
  let last = $release + ($cycles - 1)*$period + 1e-9
  let lastend = last + $period
  let uprise = 1
  let upfall = 1
  let dnrise = 1
  let dnfall = 1
  let drawn = 1
  meas tran uprise when v(up)=$half rise=1 td=$&last
  meas tran upfall when v(up)=$half fall=1 td=$&last
  meas tran dnrise when v(dn)=$half rise=1 td=$&last
  meas tran dnfall when v(dn)=$half fall=1 td=$&last
  meas tran drawn avg i(vpump) from=$&last to=$&lastend
  if (uprise = 1) | (upfall = 1) | (dnrise = 1) | (dnfall = 1) | (drawn = 1)
    set failed = 1
  end

  * offset referred to coincident ref and fb edges at the pfd pins, each cycle on its own skew
  * the charge gain through the pfd is about a quarter above the static current, so it is taken
  * from the two runs' charge against skew and not from icp
  let gain = (history[$cycles - 1] - $probe_charge)/(skews[$cycles - 1] - $probe_skew)
  let series = 1e12*history/gain - 1e12*skews

  * settled from the cycle after the last change of 0.1 ps or more
  let quiet = 0
  let cycle = 1
  while cycle < $cycles
    let prior = cycle - 1
    let change = abs(series[$&cycle] - series[$&prior])
    let quiet = quiet + 1
    if change >= 0.1
      let quiet = 0
    end
    let cycle = cycle + 1
  end
  let final = series[$cycles - 1]
  let change = series[$cycles - 1] - series[$cycles - 2]
  let settled = $cycles - 1 - quiet + 10
  let drift = 0
  if quiet >= 10
    let drift = final - series[$&settled]
  else
    set unsettled = 1
    echo "Error: offset at vctrl $point V changes by 0.1 ps or more a cycle within the last ten of $cycles cycles (last change $&change ps)"
  end
  let late = uprise
  if dnrise > uprise
    let late = dnrise
  end
  let early = upfall
  if dnfall < upfall
    let early = dnfall
  end
  let overlap = 1e12*(early - late)
  let skew = 1e12*skews[$cycles - 1]
  let supply_current = -drawn
  set offset_$index = "$&final"
  set settle_$index = "$&settled"
  set change_$index = "$&change"
  set drift_$index = "$&drift"
  set overlap_$index = "$&overlap"
  set skew_$index = "$&skew"
  set current_$index = "$&supply_current"
  let gain_unit = 1e3*gain
  set gain_$index = "$&gain_unit"
  let cycle = 1
  while cycle < $cycles
    let prior = cycle - 1
    let value = series[$&cycle] - series[$&prior]
    echo "change_{$name}_ps_cycle_$&cycle = $&value"
    let cycle = cycle + 1
  end
  if quiet >= 10
    let cycle = 0
    while cycle < $cycles
      let value = series[$&cycle]
      echo "offset_{$name}_ps_cycle_$&cycle = $&value"
      let cycle = cycle + 1
    end
  end
  let next = $index + 1
  set index = "$&next"
end

if $failed = 1
  echo "Error: a measure did not run"
  quit 1
end
if $unsettled = 1
  echo "Error: no offset is read, because a vctrl point did not settle within $cycles cycles"
  quit 1
end
let offset = vector(3)
let settle = vector(3)
let overlap = vector(3)
let mismatch = vector(3)
let offset[0] = $offset_0
let offset[1] = $offset_1
let offset[2] = $offset_2
let settle[0] = $settle_0
let settle[1] = $settle_1
let settle[2] = $settle_2
let overlap[0] = $overlap_0
let overlap[1] = $overlap_1
let overlap[2] = $overlap_2
let mismatch[0] = $mismatch_0
let mismatch[1] = $mismatch_1
let mismatch[2] = $mismatch_2
let spread = vecmax(offset) - vecmin(offset)
let worst_mismatch = vecmax(abs(mismatch))
let settle_cycles = vecmax(settle)
let overlap_max = vecmax(overlap)
let overlap_min = vecmin(overlap)
echo "offset_low_ps = $offset_0"
echo "offset_mid_ps = $offset_1"
echo "offset_high_ps = $offset_2"
echo "offset_spread_ps = $&spread"
echo "mismatch_pct_low = $mismatch_0"
echo "mismatch_pct_mid = $mismatch_1"
echo "mismatch_pct_high = $mismatch_2"
echo "mismatch_pct_max = $&worst_mismatch"
echo "icp_a_mid = $icp_1"
echo "charge_gain_fc_per_ps_low = $gain_0"
echo "charge_gain_fc_per_ps_mid = $gain_1"
echo "charge_gain_fc_per_ps_high = $gain_2"
echo "overlap_ps_low = $overlap_0"
echo "overlap_ps_mid = $overlap_1"
echo "overlap_ps_high = $overlap_2"
echo "overlap_ps_min = $&overlap_min"
echo "overlap_ps_max = $&overlap_max"
echo "settle_cycles_low = $settle_0"
echo "settle_cycles_mid = $settle_1"
echo "settle_cycles_high = $settle_2"
echo "settle_cycles = $&settle_cycles"
echo "change_ps_low = $change_0"
echo "change_ps_mid = $change_1"
echo "change_ps_high = $change_2"
echo "drift_after_settle_ps_low = $drift_0"
echo "drift_after_settle_ps_mid = $drift_1"
echo "drift_after_settle_ps_high = $drift_2"
echo "fb_minus_ref_ps_low = $skew_0"
echo "fb_minus_ref_ps_mid = $skew_1"
echo "fb_minus_ref_ps_high = $skew_2"
echo "pump_supply_a = $current_1"
.endc
.end
