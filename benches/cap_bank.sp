cap_bank differential capacitance at 8 ghz over the 32 band codes
.param fin=8g
.csparam fin={fin}
.csparam vdd={vdd}

* supplies
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}

* tank nodes
* the coil's centre tap holds tp and tn at vcc in the running tank. the ac drive is split in
* antiphase, so 1 v lies across the bank and half the current difference is its admittance.
vtp tp 0 dc {vcc} ac 0.5
vtn tn 0 dc {vcc} ac 0.5 180

* band code through kit inverters, as in the loaded tank
vcode0 a0 0 {vdd}
vcode1 a1 0 {vdd}
vcode2 a2 0 {vdd}
vcode3 a3 0 {vdd}
vcode4 a4 0 {vdd}
xcode0 b0 a0 vddb 0 sg13g2_inv_1
xcode1 b1 a1 vddb 0 sg13g2_inv_1
xcode2 b2 a2 vddb 0 sg13g2_inv_1
xcode3 b3 a3 vddb 0 sg13g2_inv_1
xcode4 b4 a4 vddb 0 sg13g2_inv_1

xbank tp tn b0 b1 b2 b3 b4 vdd 0 cap_bank

.control
let codes = 32
let omega = 2*pi*fin
let cap = vector(codes)
let quality = vector(codes)

* every code
let code = 0
while code < codes
  let level = vector(5)
  let bit = 0
  while bit < 5
    let set = floor(code/2^bit) - 2*floor(code/2^(bit+1))
    let level[bit] = vdd*(1 - set)
    let bit = bit + 1
  end
  let a0 = level[0]
  let a1 = level[1]
  let a2 = level[2]
  let a3 = level[3]
  let a4 = level[4]
  alter vcode0 dc = $&a0
  alter vcode1 dc = $&a1
  alter vcode2 dc = $&a2
  alter vcode3 dc = $&a3
  alter vcode4 dc = $&a4
  ac lin 1 $&fin $&fin
  let admittance = (i(vtn) - i(vtp))/2
  let cap[code] = imag(admittance)/omega
  let quality[code] = imag(admittance)/real(admittance)
  destroy all
  let code = code + 1
end

* steps against the mean step
let lsb = (cap[codes-1] - cap[0])/(codes - 1)
let step = vector(codes - 1)
let code = 0
while code < codes - 1
  let step[code] = (cap[code+1] - cap[code])/lsb
  let code = code + 1
end
let step_max_lsb = vecmax(step)
let step_min_lsb = vecmin(step)

* bit weights
let weight_error = vector(5)
let bit = 0
while bit < 5
  let weight_error[bit] = (cap[2^bit] - cap[0])/lsb - 2^bit
  let bit = bit + 1
end
let weight_error_max_lsb = vecmax(abs(weight_error))

let cap_min_ff = cap[0]*1e15
let cap_max_ff = cap[codes-1]*1e15
let lsb_ff = lsb*1e15
let quality_min = vecmin(quality)
let cap_ff = cap*1e15
print cap_ff
print step
print weight_error
print step_max_lsb step_min_lsb weight_error_max_lsb
print cap_min_ff cap_max_ff lsb_ff quality_min
shell python3 $ROOT/lastide/cpu.py record
.endc
.end
