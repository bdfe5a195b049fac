envelope detector, threshold and comparator at 8 ghz with timed amplitude dips

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
ibdet vdd ibdet 50u
ibcmp vdd ibcmp 50u

* tank drive
* a cosine puts the tank peak into the operating point, so vth starts near its final level
.param amp=0.4 freq=8e9
vdip dip 0 pwl(0 0 105.000n 0 105.025n 0.01 105.300n 0.01 105.325n 0 109.000n 0 109.025n 0.02
+ 109.300n 0.02 109.325n 0 113.000n 0 113.025n 0.03 113.300n 0.03 113.325n 0 117.000n 0
+ 117.025n 0.04 117.300n 0.04 117.325n 0 121.000n 0 121.025n 0.06 121.300n 0.06 121.325n 0
+ 125.000n 0 125.025n 0.1 125.300n 0.1 125.325n 0 129.000n 0 129.025n 0.03 129.600n 0.03 129.625n 0
+ 133.000n 0 133.025n 0.04 133.600n 0.04 133.625n 0)
bsp sp 0 v={vcc} + amp*(1 - v(dip))*cos(2*pi*freq*time)
bsn sn 0 v={vcc} - amp*(1 - v(dip))*cos(2*pi*freq*time)
rsp sp tp 50
rsn sn tn 50

* clear through a kit gate
vclearn clearn 0 pwl(0 0 100.500n 0 100.530n {vdd} 103.000n {vdd} 103.030n 0 103.600n 0
+ 103.630n {vdd} 107.000n {vdd} 107.030n 0 107.600n 0 107.630n {vdd} 111.000n {vdd} 111.030n 0
+ 111.600n 0 111.630n {vdd} 115.000n {vdd} 115.030n 0 115.600n 0 115.630n {vdd} 119.000n {vdd}
+ 119.030n 0 119.600n 0 119.630n {vdd} 123.000n {vdd} 123.030n 0 123.600n 0 123.630n {vdd}
+ 127.000n {vdd} 127.030n 0 127.600n 0 127.630n {vdd} 131.000n {vdd} 131.030n 0 131.600n 0
+ 131.630n {vdd} 135.000n {vdd} 135.030n 0 135.600n 0 135.630n {vdd})
xclear clear clearn vdd 0 sg13g2_inv_1

* blocks
xdet tp tn env en ibdet vcc 0 envelope_detector
xth env vth vcc 0 threshold
xcmp env vth flag clear en ibcmp vcc vdd 0 comparator
xload flagn flag vdd 0 sg13g2_inv_1

.control
option method=trap
compose pcts values 0 1 2 3 4 6 10 3 4
compose widths values 0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.6 0.6
let envs = vector(3)
let i = 0
foreach t -40 27 125
  option temp=$t
  tran 2.5p 137n 95n 2.5p

  * levels in the quiet slot
  meas tran vccv avg v(vcc) from=100n to=104n
  meas tran vddv avg v(vdd) from=100n to=104n
  meas tran envdc avg v(env) from=100n to=104n
  meas tran vthdc avg v(vth) from=100n to=104n
  meas tran tpmax max v(tp) from=100n to=104n
  meas tran tpmin min v(tp) from=100n to=104n
  meas tran ivcc avg i(vvcc) from=100n to=104n
  meas tran ivdd avg i(vvdd) from=100n to=104n
  meas tran pindet avg v(ibdet) from=100n to=104n
  meas tran pincmp avg v(ibcmp) from=100n to=104n
  meas tran c1min min v(xcmp.c1) from=100n to=137n
  meas tran c2min min v(xcmp.c2) from=100n to=137n
  let amp_tank = (tpmax - tpmin)/2
  let depth = envdc - vthdc
  let envs[i] = envdc
  let depth_mv = 1000*depth
  let depth_pct = 100*depth/amp_tank
  let ivcc_ua = -1e6*ivcc
  let ivdd_ua = -1e6*ivdd
  let power_mw = 1000*(-ivcc*vccv - ivdd*vddv)
  let follower_vbc = tpmax - vccv
  let pair_vbc = envdc - min(c1min, c2min)
  echo "temp_c = $t"
  echo "env_v = $&envdc"
  echo "tank_amplitude_v = $&amp_tank"
  echo "vth_depth_mv = $&depth_mv"
  echo "vth_depth_pct = $&depth_pct"
  echo "ivcc_ua = $&ivcc_ua"
  echo "ivdd_ua = $&ivdd_ua"
  echo "power_mw = $&power_mw"
  echo "ibias_det_v = $&pindet"
  echo "ibias_cmp_v = $&pincmp"
  echo "follower_vbc_max_v = $&follower_vbc"
  echo "pair_vbc_max_v = $&pair_vbc"

  * dip slots
  let smallest = 100
  let delay_smallest = 0
  let smallest_long = 100
  let k = 0
  while k < 9
    let slot = 100n + 4n*k
    let dipstart = slot + 1.0125n
    let window_end = slot + 3n
    let pct = pcts[k]
    let width = widths[k]
    meas tran flagmax max v(flag) from=$&slot to=$&window_end
    meas tran envmin min v(env) from=$&dipstart to=$&window_end
    meas tran envpre avg v(env) from=$&slot to=$&dipstart
    let drop_mv = 1000*(envpre - envmin)
    let flagged = flagmax gt vddv/2
    let delay_ps = 0
    if flagged
      meas tran tflag when v(flag)=$&vddv/2 rise=1 from=$&slot to=$&window_end
      let delay_ps = 1e12*(tflag - dipstart)
      if k lt 7
        if pct lt smallest
          let smallest = pct
          let delay_smallest = delay_ps
        end
      else
        if pct lt smallest_long
          let smallest_long = pct
        end
      end
    end
    echo "dip_pct = $&pct dip_ns = $&width env_drop_mv = $&drop_mv flag = $&flagged flag_delay_ps = $&delay_ps"
    let k = k + 1
  end
  echo "smallest_flagged_dip_pct = $&smallest"
  echo "flag_delay_ps = $&delay_smallest"
  echo "smallest_flagged_dip_pct_0p6ns = $&smallest_long"

  * recovery after the 10 percent dip
  meas tran envpre avg v(env) from=124n to=125.0125n
  meas tran envmin min v(env) from=125.0125n to=127n
  let level = envpre - 0.1*(envpre - envmin)
  meas tran trec when v(env)=$&level rise=1 from=125.3125n to=127n
  let recovery_ps = 1e12*(trec - 125.3125n)
  echo "recovery_ps = $&recovery_ps"
  let i = i + 1
end
let slope = 1000*(envs[2] - envs[0])/165
echo "env_slope_mv_per_c = $&slope"
.endc
.end
