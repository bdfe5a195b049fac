ref_buffer block bench
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccb vccb 0 {vcc}
vvddb vddb 0 {vdd}
ven en 0 {vdd}
iref vddb ibias 50u
iref2 vddb ibias2 50u

* 250 MHz reference behind a kit inverter
vsrc src 0 pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)
xdrv ref src vddb 0 sg13g2_inv_2

xdut ref refp refn refc en ibias vcc vdd 0 ref_buffer

* loads: pfd clock pin with 10 fF, and the delay line at code 0
cpfd refc 0 10f
xff q qb refc vddb vddb vddb 0 sg13g2_dfrbp_1
xdl refp refn dlp dln 0 0 0 0 0 0 en ibias2 vccb 0 delay_line
cpgp dlp 0 15f ; pulse_generator input estimate
cpgn dln 0 15f ; pulse_generator input estimate

.control
option method=trap
setplot const
let supply = vector(3)
let standby = vector(2)
let cold = vector(2)
let hot = vector(2)

* supplies, pin and standby
op
let supply[0] = v(vdd)
let supply[1] = v(vcc)
let supply[2] = v(ibias)
destroy
alter ven dc = 0
tran 2p 4.6n
meas tran icc avg i(vvcc) from=0.6n to=4.6n
meas tran idd avg i(vvdd) from=0.6n to=4.6n
let standby[0] = -icc*1e6
let standby[1] = -idd*1e6
destroy
alter ven dc = supply[0]

* reference edges
tran 1p 10.5n
let half = supply[0]/2
let dcml = v(refp) - v(refn)
meas tran tref when v(ref)=half rise=2
meas tran tcml when dcml=0 rise=2
meas tran tcmos when v(refc)=half rise=2
meas tran trefall when v(ref)=half fall=2
meas tran tcmlfall when dcml=0 fall=2
let delay_cml_ps = (tcml - tref)*1e12
let delay_cmos_ps = (tcmos - tref)*1e12
let delay_cml_fall_ps = (tcmlfall - trefall)*1e12

* swing and edges
meas tran vhi max v(refp) from=6n to=10n
meas tran vlo min v(refp) from=6n to=10n
let swing_mv = (vhi - vlo)*1e3
let low_below_vcc_mv = (supply[1] - vlo)*1e3
let v20 = vlo + 0.2*(vhi - vlo)
let v80 = vlo + 0.8*(vhi - vlo)
meas tran tr20 when v(refp)=v20 rise=2
meas tran tr80 when v(refp)=v80 rise=2
meas tran tf80 when v(refp)=v80 fall=2
meas tran tf20 when v(refp)=v20 fall=2
let rise_ps = (tr80 - tr20)*1e12
let fall_ps = (tf20 - tf80)*1e12
let d20 = -0.6*(vhi - vlo)
let d80 = 0.6*(vhi - vlo)
meas tran td20 when dcml=d20 rise=2
meas tran td80 when dcml=d80 rise=2
meas tran tdf80 when dcml=d80 fall=2
meas tran tdf20 when dcml=d20 fall=2
let diff_rise_ps = (td80 - td20)*1e12
let diff_fall_ps = (tdf20 - tdf80)*1e12

* supply currents
meas tran icc avg i(vvcc) from=2.5n to=10.5n
meas tran idd avg i(vvdd) from=2.5n to=10.5n
let icc_ua = -icc*1e6
let idd_ua = -idd*1e6
let power_mw = (icc_ua*supply[1] + idd_ua*supply[0])*1e-3
let icc_standby_ua = standby[0]
let idd_standby_ua = standby[1]
let ibias_v = supply[2]
print delay_cml_ps delay_cml_fall_ps delay_cmos_ps
print swing_mv low_below_vcc_mv rise_ps fall_ps diff_rise_ps diff_fall_ps
print icc_ua idd_ua power_mw icc_standby_ua idd_standby_ua ibias_v

* temperature at typical process and supply
if abs(supply[1] - 1.5) < 1e-3 & abs(supply[0] - 1.2) < 1e-3
  destroy
  option temp=-40
  tran 1p 7n
  let dcml = v(refp) - v(refn)
  meas tran tref when v(ref)=0.6 rise=1 from=2n
  meas tran tcml when dcml=0 rise=1 from=2n
  meas tran tcmos when v(refc)=0.6 rise=1 from=2n
  let cold[0] = (tcml - tref)*1e12
  let cold[1] = (tcmos - tref)*1e12
  destroy
  option temp=125
  tran 1p 7n
  let dcml = v(refp) - v(refn)
  meas tran tref when v(ref)=0.6 rise=1 from=2n
  meas tran tcml when dcml=0 rise=1 from=2n
  meas tran tcmos when v(refc)=0.6 rise=1 from=2n
  let hot[0] = (tcml - tref)*1e12
  let hot[1] = (tcmos - tref)*1e12
  option temp=27
  setplot const
  let delay_cml_cold_ps = cold[0]
  let delay_cml_hot_ps = hot[0]
  let delay_cmos_cold_ps = cold[1]
  let delay_cmos_hot_ps = hot[1]
  print delay_cml_cold_ps delay_cml_hot_ps delay_cmos_cold_ps delay_cmos_hot_ps
end
.endc
.end
