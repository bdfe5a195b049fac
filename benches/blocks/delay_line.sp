delay_line block bench
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccd vccd 0 {vcc}
ven en 0 {vdd}
iref vdd ibias 50u
iref2 vdd ibias2 50u

* 250 MHz reference through its own ref_buffer
vsrc src 0 pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)
xdrv ref src vdd 0 sg13g2_inv_2
xbuf ref inp inn refc en ibias2 vcc vdd 0 ref_buffer
cpfd refc 0 10f

* code lines behind 1 k
vd0 c0 0 0
vd1 c1 0 0
vd2 c2 0 0
vd3 c3 0 0
vd4 c4 0 0
vd5 c5 0 0
rd0 c0 d0 1k
rd1 c1 d1 1k
rd2 c2 d2 1k
rd3 c3 d3 1k
rd4 c4 d4 1k
rd5 c5 d5 1k

xdut inp inn outp outn d0 d1 d2 d3 d4 d5 en ibias vccd 0 delay_line
cpgp outp 0 15f ; pulse_generator input estimate
cpgn outn 0 15f ; pulse_generator input estimate

.control
option method=trap
save v(inp) v(inn) v(outp) v(outn) i(vvccd) v(vdd) v(vcc) v(ibias)
setplot const
let delays = vector(64)
let steps = vector(63)
let currents = vector(3)
let output = vector(3)
let supply = vector(3)
let cold = vector(3)
let hot = vector(3)
compose picks values 0 32 63

* supplies, pin and standby
op
let supply[0] = v(vdd)
let supply[1] = v(vcc)
let supply[2] = v(ibias)
destroy
alter ven dc = 0
op
let currents[2] = -i(vvccd)*1e6
destroy
alter ven dc = supply[0]

* code sweep
let code = 0
while code < 64
  let bits = code
  let k = 0
  while k < 6
    let level = supply[0]*(bits - 2*floor(bits/2))
    alter vd$&k dc = $&level
    let bits = floor(bits/2)
    let k = k + 1
  end
  tran 2p 3.6n
  let din = v(inp) - v(inn)
  let dout = v(outp) - v(outn)
  let tin = -1
  let tout = -1
  meas tran tin when din=0 rise=1 from=2.2n
  meas tran tout when dout=0 rise=1 from=2.2n
  let delays[code] = (tout - tin)*1e12
  if code = 0
    meas tran icc avg i(vvccd) from=0.4n to=2.4n
    let currents[0] = -icc*1e6
    meas tran ohi max v(outp) from=1.5n to=3.6n
    meas tran olo min v(outp) from=1.5n to=3.6n
    let lo = olo + 0.2*(ohi - olo)
    let hi = olo + 0.8*(ohi - olo)
    meas tran t20 when v(outp)=lo rise=1 from=2.2n
    meas tran t80 when v(outp)=hi rise=1 from=2.2n
    let output[2] = (t80 - t20)*1e12
  end
  if code = 63
    meas tran icc avg i(vvccd) from=0.4n to=2.4n
    let currents[1] = -icc*1e6
    meas tran ohi max v(outp) from=1.5n to=3.6n
    meas tran olo min v(outp) from=1.5n to=3.6n
    let output[0] = (ohi - olo)*1e3
    let lo = olo + 0.2*(ohi - olo)
    let hi = olo + 0.8*(ohi - olo)
    meas tran t20 when v(outp)=lo rise=1 from=2.2n
    meas tran t80 when v(outp)=hi rise=1 from=2.2n
    let output[1] = (t80 - t20)*1e12
  end
  destroy
  let code = code + 1
end

* temperature at typical process and supply
if abs(supply[1] - 1.5) < 1e-3 & abs(supply[0] - 1.2) < 1e-3
  let j = 0
  while j < 3
    let code = picks[j]
    let bits = code
    let k = 0
    while k < 6
      let level = supply[0]*(bits - 2*floor(bits/2))
      alter vd$&k dc = $&level
      let bits = floor(bits/2)
      let k = k + 1
    end
    option temp=-40
    tran 2p 3.6n
    let din = v(inp) - v(inn)
    let dout = v(outp) - v(outn)
    meas tran tin when din=0 rise=1 from=2.2n
    meas tran tout when dout=0 rise=1 from=2.2n
    let cold[j] = (tout - tin)*1e12
    destroy
    option temp=125
    tran 2p 3.6n
    let din = v(inp) - v(inn)
    let dout = v(outp) - v(outn)
    meas tran tin when din=0 rise=1 from=2.2n
    meas tran tout when dout=0 rise=1 from=2.2n
    let hot[j] = (tout - tin)*1e12
    destroy
    let j = j + 1
  end
  option temp=27
end

* figures
setplot const
let code = 0
while code < 64
  let value = delays[code]
  echo "delay_ps_code$&code = $&value"
  let code = code + 1
end
let code = 1
let monotonic = 1
while code < 64
  let steps[code - 1] = delays[code] - delays[code - 1]
  if steps[code - 1] <= 0
    let monotonic = 0
  end
  let code = code + 1
end
let delay_code0_ps = delays[0]
let range_ps = delays[63] - delays[0]
let lsb_ps = range_ps/63
let dnl = steps/lsb_ps - 1
let dnl_max_lsb = vecmax(dnl)
let dnl_min_lsb = vecmin(dnl)
let dnl_worst_lsb = vecmax(abs(dnl))
let out_swing_mv = output[0]
let out_rise_code0_ps = output[2]
let out_rise_code63_ps = output[1]
let icc_code0_ua = currents[0]
let icc_code63_ua = currents[1]
let icc_standby_ua = currents[2]
let power_code0_mw = currents[0]*supply[1]*1e-3
let ibias_v = supply[2]
print delay_code0_ps range_ps lsb_ps dnl_max_lsb dnl_min_lsb dnl_worst_lsb monotonic
print out_swing_mv out_rise_code0_ps out_rise_code63_ps icc_code0_ua icc_code63_ua icc_standby_ua power_code0_mw ibias_v
if abs(supply[1] - 1.5) < 1e-3 & abs(supply[0] - 1.2) < 1e-3
  let shift_cold_code0_ps = cold[0] - delays[0]
  let shift_hot_code0_ps = hot[0] - delays[0]
  let shift_cold_code32_ps = cold[1] - delays[32]
  let shift_hot_code32_ps = hot[1] - delays[32]
  let shift_cold_code63_ps = cold[2] - delays[63]
  let shift_hot_code63_ps = hot[2] - delays[63]
  let range_cold_ps = cold[2] - cold[0]
  let range_hot_ps = hot[2] - hot[0]
  print shift_cold_code0_ps shift_hot_code0_ps shift_cold_code32_ps shift_hot_code32_ps
  print shift_cold_code63_ps shift_hot_code63_ps range_cold_ps range_hot_ps
end
.endc
.end
