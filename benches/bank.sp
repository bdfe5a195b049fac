lastide bank tuning over codes and vctrl
.include $ROOT/circuits/coil.sp

* supplies and bias
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 50u
vvctrl vctrl 0 {vdd/2}

* tank
xcoil tp tn vcc coil
xvco tp tn vctrl injp injn en ibias vcc 0 vco
xbank tp tn b0 b1 b2 b3 b4 vdd 0 cap_bank

* band code through kit inverters
vcode0 a0 0 {vdd}
vcode1 a1 0 {vdd}
vcode2 a2 0 {vdd}
vcode3 a3 0 {vdd}
vcode4 a4 0 {vdd}
xinv0 b0 a0 vdd 0 sg13g2_inv_1
xinv1 b1 a1 vdd 0 sg13g2_inv_1
xinv2 b2 a2 vdd 0 sg13g2_inv_1
xinv3 b3 a3 vdd 0 sg13g2_inv_1
xinv4 b4 a4 vdd 0 sg13g2_inv_1

* tank loads until output_buffer and envelope_detector exist
cbuf_p tp 0 60f ; output_buffer input, estimate
cbuf_n tn 0 60f ; output_buffer input, estimate
cenv_p tp 0 20f ; envelope_detector input, estimate
cenv_n tn 0 20f ; envelope_detector input, estimate

* start-up kick
ikick tp tn pulse(0 1m 5p 10p 10p 20p 1)

.control
option method=trap
define mn(a, b) (a + b - abs(a - b))/2
define mx(a, b) (a + b + abs(a - b))/2
let ncode = 32
let npoint = 3
let freq = vector(ncode*npoint)*0
let vset = vector(ncode*npoint)*0
let nfail = 0
echo "code vctrl_v freq_ghz" > tuning.txt
op
let vdd_op = v(vdd)
set run = $curplot
setplot const
let vddv = {$run}.vdd_op
destroy {$run}
let vpoints = vector(npoint)
let vpoints[0] = 0.3
let vpoints[1] = vddv/2
let vpoints[2] = vddv - 0.3

* sweep
* Codes and vctrl are set with alter after reset, because reset drops earlier alterations.
* Changing them with alterparam and reset stopped ngspice partway through the sweep.
let k = 0
while k lt ncode
  let p = 0
  while p lt npoint
    reset
    let bit = 0
    while bit lt 5
      let level = vddv*(1 - (floor(k/2^bit) - 2*floor(k/2^(bit + 1))))
      alter vcode$&bit dc = $&level
      let bit = bit + 1
    end
    let vnow = vpoints[p]
    alter vvctrl dc = $&vnow
    tran 2.5p 3n 0 2.5p
    let ta = -1
    let tc = -1
    let tb = -1
    let swing = 0
    meas tran ta when v(tp)=v(tn) rise=1 td=1.6n
    meas tran tc when v(tp)=v(tn) rise=2 td=1.6n
    meas tran tb when v(tp)=v(tn) rise=last
    meas tran swing pp v(tp) from=1.6n
    let period = tc - ta
    let ok = (ta gt 0) and (tc gt ta) and (tb gt ta + 5*period) and (swing gt 0.1)
    let cycles = floor((tb - ta)/period + 0.5)
    let fnow = ok*cycles/(tb - ta)/1e9
    let vnow = v(vctrl)[0]
    set run = $curplot
    setplot const
    let idx = k*npoint + p
    let freq[$&idx] = {$run}.fnow
    let vset[$&idx] = {$run}.vnow
    let nfail = nfail + 1 - {$run}.ok
    let fprint = freq[idx]
    let vprint = vset[idx]
    echo "$&k $&vprint $&fprint" >> tuning.txt
    destroy {$run}
    let p = p + 1
  end
  let k = k + 1
end

* figures
* A code's band runs from its lowest to its highest frequency over the three vctrl points.
* A band meets the range when it reaches into 7.84 to 8.16 GHz. For codes k and k+1, where
* at least one of the two bands meets the range, overlap = (min(high(k), high(k+1)) -
* max(low(k), low(k+1))) / (mid(k) - mid(k+1)), with mid the frequency at vdd/2. Kvco is
* the slope of each half of the vctrl window, over the codes whose band meets the range.
let low = vector(ncode)*0
let high = vector(ncode)*0
let mid = vector(ncode)*0
let meets = vector(ncode)*0
let kvco_min = 1e9
let kvco_max = -1e9
let k = 0
while k lt ncode
  let f0 = freq[k*npoint]
  let f1 = freq[k*npoint + 1]
  let f2 = freq[k*npoint + 2]
  let low[$&k] = mn(mn(f0, f1), f2)
  let high[$&k] = mx(mx(f0, f1), f2)
  let mid[$&k] = f1
  let meets[$&k] = (high[k] ge 7.84) and (low[k] le 8.16)
  if meets[k] gt 0
    let s0 = 1000*(f1 - f0)/(vset[k*npoint + 1] - vset[k*npoint])
    let s1 = 1000*(f2 - f1)/(vset[k*npoint + 2] - vset[k*npoint + 1])
    let kvco_min = mn(kvco_min, mn(s0, s1))
    let kvco_max = mx(kvco_max, mx(s0, s1))
  end
  let k = k + 1
end
let overlap = 1e9
let npair = 0
let k = 0
while k lt ncode - 1
  if meets[k] + meets[k+1] gt 0
    let npair = npair + 1
    let span = mn(high[k], high[k+1]) - mx(low[k], low[k+1])
    let step = mid[k] - mid[k+1]
    let overlap = mn(overlap, span/step)
  end
  let k = k + 1
end
let f_low = vecmin(freq)
let f_high = vecmax(freq)
let f_low_mid = vecmin(mid)
let f_high_mid = vecmax(mid)

if nfail gt 0
  echo "Error: $&nfail frequency measures did not run, no figures"
else
  if npair eq 0
    echo "Error: no band reaches 7.84 to 8.16 GHz, no figures"
  else
    echo "f_low_ghz = $&f_low"
    echo "f_high_ghz = $&f_high"
    echo "overlap_steps = $&overlap"
    echo "f_low_mid_ghz = $&f_low_mid"
    echo "f_high_mid_ghz = $&f_high_mid"
    echo "kvco_min_mhz_v = $&kvco_min"
    echo "kvco_max_mhz_v = $&kvco_max"
  end
end
.endc
.end
