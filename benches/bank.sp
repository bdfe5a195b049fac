lastide bank tuning over codes and vctrl, on the loaded tank
.include $ROOT/circuits/coil.sp
.include $ROOT/benches/tank.inc
.csparam vdd_v={vdd}

* tuning inputs
vvctrl vctrl 0 {vdd/2}
vcode0 a0 0 {vdd}
vcode1 a1 0 {vdd}
vcode2 a2 0 {vdd}
vcode3 a3 0 {vdd}
vcode4 a4 0 {vdd}

* start-up kick
* 20 mA for 20 ps puts the tank near its settled swing, so 0.6 ns of settling reads within 0.2 MHz
* of a 2 ns run
ikick tp tn pulse(0 20m 5p 5p 5p 15p 1)

* the direct solve of the operating point fails in the bias core, so gmin stepping starts it
.option method=trap gmin=1e-11 itl1=500 noopiter

.control
define mn(a, b) (a + b - abs(a - b))/2
define mx(a, b) (a + b + abs(a - b))/2
save v(tp) v(tn)
let ncode = 32
let npoint = 3
let freq = vector(ncode*npoint)*0
let vset = vector(ncode*npoint)*0
let nfail = 0
let nrun = 0
let vddv = vdd_v
let vpoints = vector(npoint)
let vpoints[0] = 0.3
let vpoints[1] = vddv/2
let vpoints[2] = vddv - 0.3
echo "code vctrl_v freq_ghz" > tuning.txt

* selection
* Every code runs at vdd/2 first. Only codes within the margin of 7.84 to 8.16 GHz there, their
* neighbours and the two end codes run at the window's ends, because a code further out can't
* reach the range while the varactor spans less than the margin, which is checked below.
let margin = 0.2
let wanted = vector(ncode)*0
let wanted[0] = 1
let wanted[ncode - 1] = 1

* sweep
* Codes and vctrl are set with alter after reset, because reset drops earlier alterations.
let pass = 0
while pass lt 2
  let k = 0
  while k lt ncode
    let p = 0
    while p lt npoint
      let idx = k*npoint + p
      let go = ((pass eq 0) and (p eq 1)) or ((pass eq 1) and (p ne 1) and (wanted[k] gt 0))
      if go gt 0
        reset
        let bit = 0
        while bit lt 5
          let level = vddv*(1 - (floor(k/2^bit) - 2*floor(k/2^(bit + 1))))
          alter vcode$&bit dc = $&level
          let bit = bit + 1
        end
        let vnow = vpoints[p]
        alter vvctrl dc = $&vnow
        tran 2.5p 1.6n 0 2.5p
        let ta = -1
        let tb = -1
        let swing = 0
        meas tran ta when v(tp)=v(tn) rise=1 td=0.6n
        meas tran tb when v(tp)=v(tn) rise=6 td=0.6n
        meas tran swing pp v(tp) from=0.6n
        let ok = (ta gt 0) and (tb gt ta) and (swing gt 0.1)
        let fnow = ok*5/(tb - ta)/1e9
        let vnow = v(vctrl)[0]
        set run = $curplot
        setplot const
        let freq[$&idx] = {$run}.fnow
        let vset[$&idx] = {$run}.vnow
        let nrun = nrun + 1
        let nfail = nfail + 1 - {$run}.ok
        let fprint = freq[idx]
        let vprint = vset[idx]
        echo "$&k $&vprint $&fprint" >> tuning.txt
        destroy {$run}
      end
      let p = p + 1
    end
    let k = k + 1
  end
  let k = 0
  while k lt ncode
    let f = freq[k*npoint + 1]
    if (f gt 7.84 - margin) and (f lt 8.16 + margin)
      let wanted[k] = 1
      if k gt 0
        let wanted[k - 1] = 1
      end
      if k lt ncode - 1
        let wanted[k + 1] = 1
      end
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* figures
* A code's band runs from its lowest to its highest frequency over the vctrl points it ran at.
* A band meets the range when it reaches into 7.84 to 8.16 GHz. For codes k and k+1, where
* at least one of the two bands meets the range, overlap = (min(high(k), high(k+1)) -
* max(low(k), low(k+1))) / (mid(k) - mid(k+1)), with mid the frequency at vdd/2. Kvco is
* the slope of each half of the vctrl window, over the codes whose band meets the range.
let low = vector(ncode)*0
let high = vector(ncode)*0
let mid = vector(ncode)*0
let meets = vector(ncode)*0
let span = 0
let kvco_min = 1e9
let kvco_max = -1e9
let k = 0
while k lt ncode
  let f1 = freq[k*npoint + 1]
  let f0 = f1
  let f2 = f1
  if wanted[k] gt 0
    let f0 = freq[k*npoint]
    let f2 = freq[k*npoint + 2]
    let span = mx(span, mx(abs(f1 - f0), abs(f2 - f1)))
  end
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
    let width = mn(high[k], high[k+1]) - mx(low[k], low[k+1])
    let step = mid[k] - mid[k+1]
    let overlap = mn(overlap, width/step)
  end
  let k = k + 1
end
let f_low = vecmin(low)
let f_high = vecmax(high)
let f_low_mid = vecmin(mid)
let f_high_mid = vecmax(mid)

echo "points run = $&nrun"
echo "largest varactor half span = $&span GHz"
if nfail gt 0
  echo "Error: $&nfail frequency measures did not run, no figures"
else
  if span ge margin
    echo "Error: the varactor spans $&span GHz, more than the $&margin GHz margin of the selection"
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
end
.endc
.end
