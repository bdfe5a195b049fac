.param vctl={vdd/2}

* supplies, each block on its own source for its current
vvcc vcc 0 {vcc}
vvcc_vco vcc_vco 0 {vcc}
vvcc_tank vcc_tank 0 {vcc}
vvcc_bias vcc_bias 0 {vcc}
vvdd vdd 0 {vdd}
vvdd_bias vdd_bias 0 {vdd}
venin enin 0 0
xendrv en enin vdd 0 sg13g2_inv_1
vinjin injin 0 {vdd}
xinjdrv inj_en injin vdd 0 sg13g2_inv_1
vvctrl vctrl 0 {vctl} ac 1

* bias block, with the unused outputs on their blocks' input devices
xbias en ib_vco_pin ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp
+ vcc_bias vdd_bias 0 bias
vm_vco ib_vco_pin ib_vco 0
xl_div ib_div ib_div 0 0 npn13G2 Nx=1 selft=0
xl_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=2u
xl_delay ib_delay ib_delay 0 0 npn13G2 Nx=1 selft=0
xl_ref ib_ref ib_ref 0 0 npn13G2 Nx=1 selft=0
xl_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=2u m=4

* tank at code 15
xcoil tp tn vcc_tank coil
xvco tp tn vctrl injp injn en ib_vco vcc_vco 0 vco
xbank tp tn b0 b1 b2 b3 b4 vdd 0 cap_bank
vcode_on a_on 0 0
vcode_off a_off 0 {vdd}
xinv0 b0 a_on vdd 0 sg13g2_inv_1
xinv1 b1 a_on vdd 0 sg13g2_inv_1
xinv2 b2 a_on vdd 0 sg13g2_inv_1
xinv3 b3 a_on vdd 0 sg13g2_inv_1
xinv4 b4 a_off vdd 0 sg13g2_inv_1

* idle injection path
vpin pin 0 {vcc - 0.05}
vnin nin 0 {vcc - 0.35}
xpulse pin nin injp injn inj_en ib_pulse vcc 0 pulse_generator

* output buffer and i/q divider
vrstin rstin 0 {vdd}
xrst div_rst rstin vdd 0 sg13g2_inv_1
xout tp tn out8p out8n divp divn en ib_outbuf vcc 0 output_buffer
xiq divp divn ip in qp qn div_rst en ib_iq vcc 0 iq_divider
cout_p out8p 0 100f ; output route estimate
cout_n out8n 0 100f ; output route estimate
cl_ip ip 0 65f ; cml_divider input and route estimate
cl_in in 0 65f ; cml_divider input and route estimate
cl_qp qp 0 65f ; dummy input and route estimate
cl_qn qn 0 65f ; dummy input and route estimate

* envelope detection
vclrin clrin 0 {vdd}
xclr clear clrin vdd 0 sg13g2_inv_1
xenv tp tn env en ib_env vcc 0 envelope_detector
xth vth en vdd 0 threshold
xcmp env vth flag clear en ib_comp vcc vdd 0 comparator
xflagload flagn flag vdd 0 sg13g2_inv_1

ikick tp tn pulse(0 1m 0 10p 10p 20p 1)
btemperature temperature 0 v=temper ; reads the run's temperature

.control
option method=trap
let unset = 1e30
let ftune = vector(2)
let k = 0
let tuned = 0

* standby
* The standby point is solved first and from its own start, because an op solved after the
* transient settled on a false point with milliamperes flowing back into the vcc sources.
op
let vdd_op = v(vdd)
let vcc_op = v(vcc)
set vdd_en = "$&vdd_op"
set vcc_en = "$&vcc_op"
alter venin dc = $vdd_en
op
let vco_standby_ua = -1e6*i(vvcc_vco)
let tank_standby_ua = -1e6*i(vvcc_tank)
let ib_vco_off_na = 1e9*i(vm_vco)
let vb_off_v = v(xvco.vb)
alter venin dc = 0
if (vco_standby_ua lt -1) or (tank_standby_ua lt -1)
  echo "Error: negative standby current, the standby point is not credible"
end
echo "vco_standby_ua = $&vco_standby_ua"
echo "tank_standby_ua = $&tank_standby_ua"
echo "ib_vco_off_na = $&ib_vco_off_na"
echo "vb_off_v = $&vb_off_v"

* oscillation at vctrl = vdd/2
tran 0.625p 5n 0 0.625p
let vcc_v = $vcc_en
let vdd_v = $vdd_en
let vbc1 = v(xvco.b1) - v(tp)
let vbc2 = v(xvco.b2) - v(tn)
let vdiff = v(tp) - v(tn)
let tail_v = v(xvco.tail)
let itank_a = -i(vvcc_tank)
let ivco_a = -i(vvcc_vco)
let ibvco_a = i(vm_vco)
let iccbias_a = -i(vvcc_bias)
let iddbias_a = -i(vvdd_bias)
let temperature_v = v(temperature)
set names = ( tp_max tn_max tp_min diff_pp_early diff_pp vbc1_max vbc2_max tail_min tail_avg base_avg itank ivco ibvco iccbias iddbias env_avg temp_c t1 t2 )
foreach name $names
  let $name = unset
end
meas tran tp_max max v(tp) from=4n to=5n
meas tran tn_max max v(tn) from=4n to=5n
meas tran tp_min min v(tp) from=4n to=5n
meas tran diff_pp_early pp vdiff from=3n to=4n
meas tran diff_pp pp vdiff from=4n to=5n
meas tran vbc1_max max vbc1 from=4n to=5n
meas tran vbc2_max max vbc2 from=4n to=5n
meas tran tail_min min tail_v from=4n to=5n
meas tran tail_avg avg tail_v from=4n to=5n
meas tran base_avg avg v(xvco.b1) from=4n to=5n
meas tran itank avg itank_a from=4n to=5n
meas tran ivco avg ivco_a from=4n to=5n
meas tran ibvco avg ibvco_a from=4n to=5n
meas tran iccbias avg iccbias_a from=4n to=5n
meas tran iddbias avg iddbias_a from=4n to=5n
meas tran env_avg avg v(env) from=4n to=5n
meas tran temp_c avg temperature_v from=4n to=5n
meas tran t1 when vdiff=0 rise=1 td=4n
meas tran t2 when vdiff=0 rise=7 td=4n
let missing = 0
foreach name $names
  if $name ge unset
    echo "Error: measure $name did not run"
    let missing = missing + 1
  end
end

* start-up time, first crossing of 90% of the settled swing
let settle_level = 0.45*diff_pp
let settle_time = unset
meas tran settle_time when vdiff=$&settle_level rise=1
if settle_time ge unset
  echo "Error: measure settle_time did not run"
  let missing = missing + 1
end

if missing eq 0
  let amplitude = (tp_max - tp_min)/2
  let growth = diff_pp/diff_pp_early - 1
  if amplitude lt 0.1
    echo "Error: the tank swings less than 0.1 v"
  end
  if abs(growth) gt 0.02
    echo "Error: the swing still changes between 3 to 4 ns and 4 to 5 ns"
  end
  let tank_peak = tp_max
  if tn_max gt tp_max
    let tank_peak = tn_max
  end
  let core_vbc = vbc1_max
  if vbc2_max gt vbc1_max
    let core_vbc = vbc2_max
  end
  let amplitude_diff = diff_pp/2
  let growth_pct = 100*growth
  let settle_ns = 1e9*settle_time
  let frequency_ghz = 6e-9/(t2 - t1)
  let tail_ma = 1000*itank
  let vco_ma = 1000*(itank + ivco)
  let vco_mw = vco_ma*vcc_v
  let ib_vco_ua = 1e6*ibvco
  let bias_icc_ua = 1e6*iccbias
  let bias_idd_ua = 1e6*iddbias
  echo "temp_c = $&temp_c"
  echo "vcc_v = $&vcc_v"
  echo "vdd_v = $&vdd_v"
  echo "tank_peak_v = $&tank_peak"
  echo "core_vbc_v = $&core_vbc"
  echo "tail_headroom_v = $&tail_min"
  echo "tail_avg_v = $&tail_avg"
  echo "base_avg_v = $&base_avg"
  echo "amplitude_v = $&amplitude"
  echo "amplitude_diff_v = $&amplitude_diff"
  echo "swing_growth_pct = $&growth_pct"
  echo "settle_ns = $&settle_ns"
  echo "frequency_ghz = $&frequency_ghz"
  echo "tail_ma = $&tail_ma"
  echo "vco_supply_ma = $&vco_ma"
  echo "vco_power_mw = $&vco_mw"
  echo "ib_vco_ua = $&ib_vco_ua"
  echo "bias_icc_ua = $&bias_icc_ua"
  echo "bias_idd_ua = $&bias_idd_ua"
  echo "env_v = $&env_avg"
end

* varactor tuning over the control window
let vlow = 0.3
let vhigh = vdd_v - 0.3
* A second transient without reset stopped on its first time point, and reset drops alter, so
* vctrl is set after it.
foreach vset $&vlow $&vhigh
  reset
  alter vvctrl dc = $vset
  tran 0.625p 3.5n 0 0.625p
  let vdiff = v(tp) - v(tn)
  let ta = unset
  let tb = unset
  meas tran ta when vdiff=0 rise=1 td=2.5n
  meas tran tb when vdiff=0 rise=7 td=2.5n
  if (ta ge unset) or (tb ge unset)
    echo "Error: no oscillation at vctrl $vset"
  else
    let ftune[$&k] = 6e-9/(tb - ta)
    let tuned = tuned + 1
  end
  let k = k + 1
end
if tuned eq 2
  let tuning_mhz = 1000*(ftune[1] - ftune[0])
  let f_low_ctl = ftune[0]
  let f_high_ctl = ftune[1]
  echo "f_vctrl_low_ghz = $&f_low_ctl"
  echo "f_vctrl_high_ghz = $&f_high_ctl"
  echo "tuning_mhz = $&tuning_mhz"
  if tuning_mhz lt 90
    echo "Error: the varactor tunes less than 90 mhz over the control window"
  end
end

* feed impedance on vctrl, vco alone
* The tank does not oscillate in .ac, so this is the varactor at its dc bias. The feed is a
* series r and c per side, so its pole is where the admittance's phase falls to 45 degrees.
foreach vset 0.3 0.6 0.9
  alter vvctrl dc = $vset
  ac dec 40 1meg 100g
  let yin = -i(vvctrl)
  let omega = 2*pi*real(frequency)
  let ratio = real(yin)/imag(yin)
  let cfeed = imag(yin)/omega
  let cfeed_lf = unset
  let pole = unset
  meas ac cfeed_lf find cfeed at=1meg
  meas ac pole when ratio=1 cross=1
  if (cfeed_lf ge unset) or (pole ge unset)
    echo "Error: no feed pole found at vctrl $vset"
  else
    let cfeed_pf = 1e12*cfeed_lf
    let pole_mhz = 1e-6*pole
    echo "vctrl_v = $vset"
    echo "feed_cap_pf = $&cfeed_pf"
    echo "feed_pole_mhz = $&pole_mhz"
  end
end
.endc
