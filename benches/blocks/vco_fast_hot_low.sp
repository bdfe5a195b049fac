lastide vco on the bias block with the tank's real loads, code 15, fast process at 125 c, both supplies 5% low
.temp 125
.param vdd=1.14
.param vcc=1.425
.include $ROOT/circuits/coil.sp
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
xth env vth vcc 0 threshold
xcmp env vth flag clear en ib_comp vcc vdd 0 comparator
xflagload flagn flag vdd 0 sg13g2_inv_1

ikick tp tn pulse(0 1m 0 10p 10p 20p 1)
btemperature temperature 0 v=temper ; reads the run's temperature

.control
option method=trap

* oscillation
tran 0.625p 4n 0 0.625p
let vbc1 = v(xvco.b1) - v(tp)
let vbc2 = v(xvco.b2) - v(tn)
let vdiff = v(tp) - v(tn)
let tp_max = -1
let tn_max = -1
let tp_min = -1
let vbc1_max = -9
let vbc2_max = -9
let tail_min = -1
let t1 = -1
let t2 = -1
meas tran tp_max max v(tp) from=3n to=4n
meas tran tn_max max v(tn) from=3n to=4n
meas tran tp_min min v(tp) from=3n to=4n
meas tran diff_pk max vdiff from=3n to=4n
meas tran vbc1_max max vbc1 from=3n to=4n
meas tran vbc2_max max vbc2 from=3n to=4n
meas tran tail_min min v(xvco.tail) from=3n to=4n
meas tran tail_avg avg v(xvco.tail) from=3n to=4n
meas tran base_avg avg v(xvco.b1) from=3n to=4n
meas tran itank avg i(vvcc_tank) from=3n to=4n
meas tran ivco avg i(vvcc_vco) from=3n to=4n
meas tran ibvco avg i(vm_vco) from=3n to=4n
meas tran iccbias avg i(vvcc_bias) from=3n to=4n
meas tran iddbias avg i(vvdd_bias) from=3n to=4n
meas tran env_avg avg v(env) from=3n to=4n
meas tran vcc_v avg v(vcc) from=3n to=4n
meas tran vdd_v avg v(vdd) from=3n to=4n
meas tran t1 when vdiff=0 rise=1 td=3n
meas tran t2 when vdiff=0 rise=5 td=3n

let swing = tp_max - tp_min
if (tp_max lt 0) or (tn_max lt 0) or (tail_min lt 0) or (t1 lt 0) or (t2 le t1) or (swing lt 0.1)
  echo "Error: the tank did not oscillate or a measure did not run, no figures"
end
let tank_peak = tp_max
if tn_max gt tp_max
  let tank_peak = tn_max
end
let core_vbc = vbc1_max
if vbc2_max gt vbc1_max
  let core_vbc = vbc2_max
end
let amplitude = swing/2
let fosc = 4e-9/(t2 - t1)
let tail_ma = -1000*itank
let vco_ma = -1000*(itank + ivco)
let ib_vco_ua = 1e6*ibvco
let bias_icc_ua = -1e6*iccbias
let bias_idd_ua = -1e6*iddbias
let vco_mw = vco_ma*vcc_v
meas tran temp_c avg v(temperature) from=3n to=4n
echo "temp_c = $&temp_c"
echo "vcc_v = $&vcc_v"
echo "vdd_v = $&vdd_v"
echo "tank_peak_v = $&tank_peak"
echo "core_vbc_v = $&core_vbc"
echo "tail_headroom_v = $&tail_min"
echo "tail_avg_v = $&tail_avg"
echo "base_avg_v = $&base_avg"
echo "amplitude_v = $&amplitude"
echo "amplitude_diff_v = $&diff_pk"
echo "frequency_ghz = $&fosc"
echo "tail_ma = $&tail_ma"
echo "vco_supply_ma = $&vco_ma"
echo "vco_power_mw = $&vco_mw"
echo "ib_vco_ua = $&ib_vco_ua"
echo "bias_icc_ua = $&bias_icc_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "env_v = $&env_avg"

* standby
alter venin dc = $&vdd_v
op
let standby_ua = -1e6*(i(vvcc_vco) + i(vvcc_tank))
echo "vco_standby_ua = $&standby_ua"
alter venin dc = 0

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
  meas ac cfeed_lf find cfeed at=1meg
  let pole = 0
  meas ac pole when ratio=1 cross=1
  let cfeed_pf = 1e12*cfeed_lf
  let pole_mhz = 1e-6*pole
  if pole_mhz le 0
    echo "Error: no feed pole found at vctrl $vset"
  end
  echo "vctrl_v = $vset"
  echo "feed_cap_pf = $&cfeed_pf"
  echo "feed_pole_mhz = $&pole_mhz"
end

.endc
.end
