lastide injection strength and amplitude dip of single pulses
.include $ROOT/circuits/coil.sp
.param tedge=10n

* supplies and bias
vvcc vcc 0 {vcc}
vvcc_pulse vccp 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvctrl vctrl 0 {vdd/2}
ibias_vco vdd ib_vco 50u
ibias_pulse vdd ib_pulse 50u
ibias_vcor vdd ib_vcor 50u
ibias_pulser vdd ib_pulser 50u

* injected tank at code 15
xcoil tp tn vcc coil
xvco tp tn vctrl injp injn en ib_vco vcc 0 vco
xbank tp tn vdd vdd vdd vdd 0 vdd 0 cap_bank
cbuf_p tp 0 60f ; output_buffer input, estimate
cbuf_n tn 0 60f ; output_buffer input, estimate
cenv_p tp 0 20f ; envelope_detector input, estimate
cenv_n tn 0 20f ; envelope_detector input, estimate
ikick tp tn pulse(0 1m 0 10p 10p 20p 1)

* identical reference tank whose pulse generator sees no edge
xcoilr tpr tnr vcc coil
xvcor tpr tnr vctrl injpr injnr en ib_vcor vcc 0 vco
xbankr tpr tnr vdd vdd vdd vdd 0 vdd 0 cap_bank
cbufr_p tpr 0 60f ; output_buffer input, estimate
cbufr_n tnr 0 60f ; output_buffer input, estimate
cenvr_p tpr 0 20f ; envelope_detector input, estimate
cenvr_n tnr 0 20f ; envelope_detector input, estimate
ikickr tpr tnr pulse(0 1m 0 10p 10p 20p 1)

* delay line output, one rising edge behind 50 ohm
vsrc_p sp 0 pulse({vcc-0.3} {vcc} {tedge} 20p 20p 20n 40n)
vsrc_n sn 0 pulse({vcc} {vcc-0.3} {tedge} 20p 20p 20n 40n)
rsrc_p sp inp 50
rsrc_n sn inn 50
cw_inp inp 0 10f ; wire estimate
cw_inn inn 0 10f ; wire estimate
xpulse inp inn injp injn en ib_pulse vccp 0 pulse_generator
vsrcr_p spr 0 {vcc-0.3}
vsrcr_n snr 0 {vcc}
rsrcr_p spr inpr 50
rsrcr_n snr innr 50
cwr_inp inpr 0 10f ; wire estimate
cwr_inn innr 0 10f ; wire estimate
xpulser inpr innr injpr injnr en ib_pulser vcc 0 pulse_generator

.control
option method=trap
let offsets = vector(6)*0
let offsets[1] = -20p
let offsets[2] = -10p
let offsets[3] = 0
let offsets[4] = 10p
let offsets[5] = 20p
let actual = vector(6)*0
let shift = vector(6)*0
let dip = vector(6)*0
let area = vector(6)*0
let darea = vector(6)*0
let width = vector(6)*0
let tedges = vector(6)*0
let height = vector(6)*0
let skews = vector(6)*0
let power = vector(6)*0
let vbcinj = vector(6)*0
let vbcgate = vector(6)*0
let vbctail = vector(6)*0
let tedges[0] = 2.2n
let nfail = 0

* run 0 finds the latency and the tank phase, runs 1 to 5 place the pulse
let j = 0
while j lt 6
  let tnow = tedges[j]
  alterparam tedge = $&tnow
  reset
  tran 0.625p 4.4n 0 0.625p
  set run = $curplot

  * pulse edges and centre from the injection tail current, half height of its emitter voltage
  let trest = tnow - 0.4n
  let tlast = tnow + 0.4n
  let erest = 0
  let epeak = 0
  meas tran erest avg v(xpulse.et) from=$&trest to=$&tnow
  meas tran epeak max v(xpulse.et) from=$&tnow to=$&tlast
  let ehalf = (erest + epeak)/2
  let ton = -1
  let toff = -1
  meas tran ton when v(xpulse.et)=$&ehalf rise=1 td=$&tnow
  meas tran toff when v(xpulse.et)=$&ehalf fall=1 td=$&tnow
  let centre = (ton + toff)/2

  * injp extremum, its height and its time against the current centre
  let vrest = 0
  let vpeak = 0
  let tpeak = -1
  meas tran vrest avg v(injp) from=$&trest to=$&tnow
  meas tran vpeak min v(injp) from=$&tnow to=$&tlast
  meas tran tpeak min_at v(injp) from=$&tnow to=$&tlast
  let bump = vrest - vpeak
  let skew = tpeak - centre
  * pulse_power_mw covers the block's own vcc pin only, because its tail current comes through the tank
  let ipulse = -i(vvcc_pulse)
  meas tran pulse_ma avg ipulse from=1n to=4.4n
  let vbc_ip = v(xvco.bip) - v(tp)
  let vbc_t = v(xpulse.bt) - v(injp)
  let vbc_g1 = v(inn) - v(xpulse.yb)
  meas tran vbc_inj_max max vbc_ip from=1n to=4.4n
  meas tran vbc_tail_max max vbc_t from=1n to=4.4n
  meas tran vbc_gate_max max vbc_g1 from=1n to=4.4n
  let tz = -1
  let tz2 = -1
  let tfrom = centre - 62p
  meas tran tz when v(tpr)=v(tnr) rise=1 td=$&tfrom
  meas tran tz2 when v(tpr)=v(tnr) rise=2 td=$&tfrom
  let period = tz2 - tz
  let good = (ton gt 0) and (toff gt ton) and (tz gt 0) and (period gt 100p)

  * crossing shift five to eight periods later, each against the nearest reference crossing
  let tlate = centre + 5*period
  let sum = 0
  let m = 1
  while m le 4
    let ti = -1
    let tf = -1
    meas tran tf when v(tpr)=v(tnr) rise=$&m td=$&tlate
    let tnear = tf - period/2
    meas tran ti when v(tp)=v(tn) rise=1 td=$&tnear
    let good = good and (ti gt 0) and (tf gt 0)
    let sum = sum + ti - tf
    let m = m + 1
  end

  * amplitude deficit, one period a window, over 2 ns
  let loss = 0
  let dloss = 0
  let vdi = v(tp) - v(tn)
  let vdf = v(tpr) - v(tnr)
  let worst = 0
  let w = 0
  while w lt 16
    let t1 = centre + w*period
    let t2 = t1 + period
    let ai = -1
    let af = -1
    meas tran ai pp v(tp) from=$&t1 to=$&t2
    meas tran af pp v(tpr) from=$&t1 to=$&t2
    meas tran di pp vdi from=$&t1 to=$&t2
    meas tran df pp vdf from=$&t1 to=$&t2
    let good = good and (ai gt 0) and (af gt 0)
    let ddef = 1 - di/df
    let dloss = dloss + ddef*period
    let deficit = 1 - ai/af
    let loss = loss + deficit*period
    let worst = (worst + deficit + abs(worst - deficit))/2
    let w = w + 1
  end

  let latency = centre - tnow
  let offset = centre - tz
  setplot const
  if j eq 0
    let tperiod = {$run}.period
    let tcross = {$run}.tz
    let tlatency = {$run}.latency
    let k = 1
    while k lt 6
      let tedges[$&k] = tcross + offsets[k] - tlatency
      let k = k + 1
    end
  end
  let height[$&j] = {$run}.bump
  let skews[$&j] = {$run}.skew
  let power[$&j] = 1000*{$run}.pulse_ma*{$run}.v(vccp)[0]
  let vbcinj[$&j] = {$run}.vbc_inj_max
  let vbcgate[$&j] = {$run}.vbc_gate_max
  let vbctail[$&j] = {$run}.vbc_tail_max
  let actual[$&j] = {$run}.offset
  let shift[$&j] = {$run}.sum/4
  let dip[$&j] = {$run}.worst
  let area[$&j] = {$run}.loss
  let darea[$&j] = {$run}.dloss
  let width[$&j] = {$run}.toff - {$run}.ton
  let nfail = nfail + 1 - {$run}.good
  let a = 1e12*actual[j]
  let s = 1e12*shift[j]
  let d = 100*dip[j]
  let wd = 1e12*width[j]
  let h = 1000*height[j]
  let sk = 1e12*skews[j]
  echo "timing_ps $&a shift_ps $&s dip_pct $&d width_ps $&wd injp_dip_mv $&h injp_skew_ps $&sk"
  destroy {$run}
  let j = j + 1
end

* figures
* gamma is the crossing shift per unit of pulse timing error, from the pulses at -10 and +10 ps.
* benches/blocks/gamma_post.py fits the sine law over the five placed pulses from this log.
* The am sideband treats the deficit area as recurring once per reference cycle of 32 periods.
let gamma = (shift[4] - shift[2])/(actual[4] - actual[2])
let width_ps = 1e12*width[3]
let dip_aligned_pct = 100*dip[3]
let dip_plus10_pct = 100*dip[4]
let dip_minus10_pct = 100*dip[2]
let am_sideband_dbc = 20*log10(abs(area[3])/(32*tperiod) + 1e-9)
let am_sideband_diff_dbc = 20*log10(abs(darea[3])/(32*tperiod) + 1e-9)
let latency_ps = 1e12*tlatency
let fosc_ghz = 1e-9/tperiod
let injp_dip_mv = 1000*height[3]
let injp_skew_ps = 1e12*skews[3]
let pulse_power_mw = power[3]
let vbc_injection_max_v = vecmax(vbcinj)
let vbc_gate_max_v = vecmax(vbcgate)
let vbc_tail_max_v = vecmax(vbctail)
if nfail gt 0
  echo "Error: $&nfail pulse measures did not run, no figures"
else
  echo "fosc_ghz = $&fosc_ghz"
  echo "latency_ps = $&latency_ps"
  echo "pulse_width_ps = $&width_ps"
  echo "gamma = $&gamma"
  echo "dip_aligned_pct = $&dip_aligned_pct"
  echo "dip_plus10_pct = $&dip_plus10_pct"
  echo "dip_minus10_pct = $&dip_minus10_pct"
  echo "am_sideband_dbc = $&am_sideband_dbc"
  echo "am_sideband_diff_dbc = $&am_sideband_diff_dbc"
  echo "injp_dip_mv = $&injp_dip_mv"
  echo "injp_skew_ps = $&injp_skew_ps"
  echo "pulse_power_mw = $&pulse_power_mw"
  echo "vbc_injection_max_v = $&vbc_injection_max_v"
  echo "vbc_gate_max_v = $&vbc_gate_max_v"
  echo "vbc_tail_max_v = $&vbc_tail_max_v"
end
.endc
.end
