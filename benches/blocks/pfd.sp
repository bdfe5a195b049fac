pfd and pump static offset, settling and overlap against vctrl
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vpump vddp 0 {vdd}
.param period=4n release=20n skew=0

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
vclksrc clksrc 0 pulse(0 {vdd} {0.93n+skew} 30p 30p 0.97n {period/2})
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
set cycles = 32
set period = 4e-9
set release = 20e-9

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

* net charge per reference cycle after the release
let stop = $release + ($cycles + 1)*$period
set stop = "$&stop"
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
  tran 5p $stop 0 20p
  let history = vector($cycles)
  let cycle = 0
  while cycle < $cycles
    let start = $release + cycle*$period + 1e-9
    let end = start + $period
    let charge = 1
    meas tran charge integ i(vhold) from=$&start to=$&end
    if charge = 1
      set failed = 1
    end
    let history[$&cycle] = charge
    let cycle = cycle + 1
  end

  * edges of the last cycle
  let last = $release + ($cycles - 1)*$period + 1e-9
  let lastend = last + $period
  let arrive = 1
  let feed = 1
  let uprise = 1
  let upfall = 1
  let dnrise = 1
  let dnfall = 1
  let drawn = 1
  meas tran arrive when v(refc)=$half rise=1 td=$&last
  meas tran feed when v(fb)=$half rise=1 td=$&last
  meas tran uprise when v(up)=$half rise=1 td=$&last
  meas tran upfall when v(up)=$half fall=1 td=$&last
  meas tran dnrise when v(dn)=$half rise=1 td=$&last
  meas tran dnfall when v(dn)=$half fall=1 td=$&last
  meas tran drawn avg i(vpump) from=$&last to=$&lastend
  if (arrive = 1) | (feed = 1) | (uprise = 1) | (upfall = 1) | (dnrise = 1) | (dnfall = 1) | (drawn = 1)
    set failed = 1
  end

  * offset referred to coincident ref and fb edges at the pfd pins
  let phase = feed - arrive
  let icp = $icp_0
  if $index = 1
    let icp = $icp_1
  end
  if $index = 2
    let icp = $icp_2
  end
  let series = 1e12*history/icp - 1e12*phase
  let first = $cycles - 4
  let final = mean(series[$&first,$&first + 3])
  let settled = 0
  let cycle = 0
  while cycle < $cycles
    if abs(series[$&cycle] - final) > 1
      let settled = cycle + 1
    end
    let cycle = cycle + 1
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
  let skew = 1e12*phase
  let supply_current = -drawn
  set offset_$index = "$&final"
  set settle_$index = "$&settled"
  set overlap_$index = "$&overlap"
  set skew_$index = "$&skew"
  set current_$index = "$&supply_current"
  let cycle = 0
  while cycle < $cycles
    let value = series[$&cycle]
    echo "offset_{$name}_ps_cycle_$&cycle = $&value"
    let cycle = cycle + 1
  end
  let next = $index + 1
  set index = "$&next"
end

if $failed = 1
  echo "Error: a measure did not run"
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
echo "overlap_ps_low = $overlap_0"
echo "overlap_ps_mid = $overlap_1"
echo "overlap_ps_high = $overlap_2"
echo "overlap_ps_min = $&overlap_min"
echo "overlap_ps_max = $&overlap_max"
echo "settle_cycles_low = $settle_0"
echo "settle_cycles_mid = $settle_1"
echo "settle_cycles_high = $settle_2"
echo "settle_cycles = $&settle_cycles"
echo "fb_minus_ref_ps_low = $skew_0"
echo "fb_minus_ref_ps_mid = $skew_1"
echo "fb_minus_ref_ps_high = $skew_2"
echo "pump_supply_a = $current_1"
.endc
.end
