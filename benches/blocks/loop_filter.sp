loaded vctrl node: loop filter, idle pump and the vco's varactor feed, code 15
.include $ROOT/circuits/coil.sp
.param vctl={vdd/2} vstep=0.02

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
venin enin 0 0
xendrv en enin vdd 0 sg13g2_inv_1
vinjin injin 0 {vdd}
xinjdrv inj_en injin vdd 0 sg13g2_inv_1

* bias block, with the unused outputs on their blocks' input devices
xbias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp
+ vcc vdd 0 bias
xl_div ib_div ib_div 0 0 npn13G2 Nx=1 selft=0
xl_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=2u
xl_delay ib_delay ib_delay 0 0 npn13G2 Nx=1 selft=0
xl_ref ib_ref ib_ref 0 0 npn13G2 Nx=1 selft=0

* vctrl held by the test source, which steps it by vstep and back with the tank running
vvctrl vctrl 0 dc {vctl} ac 1
+ pwl(0 {vctl} 3n {vctl} 3.05n {vctl+vstep} 5.5n {vctl+vstep} 5.55n {vctl})
cw_vctrl vctrl 0 20f ; top cell wire estimate

* pump enabled and idle, as in lock between pulses
vupin upin 0 {vdd}
vdnin dnin 0 {vdd}
vprein prein 0 {vdd}
xupdrv up upin vdd 0 sg13g2_inv_1
xdndrv dn dnin vdd 0 sg13g2_inv_1
xpredrv preset prein vdd 0 sg13g2_inv_1
vm_pump vctrl pump_out 0
xpump up dn pump_out preset en ib_cp vdd 0 charge_pump

* filter
vm_filter vctrl filter_in 0
xfilter filter_in 0 loop_filter

* tank at code 15
vm_feed vctrl feed 0
xcoil tp tn vcc coil
xvco tp tn feed injp injn en ib_vco vcc 0 vco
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

* 20 ma for 20 ps puts the tank near its settled swing at once, so the step can come at 3 ns
ikick tp tn pulse(0 20m 5p 5p 5p 15p 1)

.control
option method=trap
set wr_singlescale
set wr_vecnames
let unset = 1e30
let missing = 0

* node impedance with the tank stopped
op
let vctrl_v = v(vctrl)
set vctrl_op = "$&vctrl_v"
ac dec 20 1k 1g
let ynode = -i(vvctrl)
let yfeed = i(vm_feed)
let ypump = i(vm_pump)
let znode = 1/ynode
let zmag = mag(znode)
let zphase = 180*cph(znode)/pi
let omega = 2*pi*real(frequency)
let cfeed = imag(yfeed)/omega
let cpump = imag(ypump)/omega
let node_re = real(ynode)
let node_im = imag(ynode)
let feed_re = real(yfeed)
let feed_im = imag(yfeed)
let pump_re = real(ypump)
let pump_im = imag(ypump)
let filter_re = real(i(vm_filter))
let filter_im = imag(i(vm_filter))
wrdata node.txt node_re node_im feed_re feed_im pump_re pump_im filter_re filter_im
set names = ( z1 z5 z50 p1 p5 p50 cfeed_stop cpump_lf )
foreach name $names
  let $name = unset
end
meas ac z1 find zmag at=1meg
meas ac z5 find zmag at=5meg
meas ac z50 find zmag at=50meg
meas ac p1 find zphase at=1meg
meas ac p5 find zphase at=5meg
meas ac p50 find zphase at=50meg
meas ac cfeed_stop find cfeed at=1meg
meas ac cpump_lf find cpump at=1meg
foreach name $names
  if $name ge unset
    echo "Error: measure $name did not run"
    let missing = missing + 1
  end
end

if missing eq 0
  let z1_kohm = z1/1000
  let z5_kohm = z5/1000
  let cfeed_stop_pf = 1e12*cfeed_stop
  let cpump_pf = 1e12*cpump_lf
  echo "vctrl_v = $vctrl_op"
  echo "z_1mhz_kohm = $&z1_kohm"
  echo "z_1mhz_deg = $&p1"
  echo "z_5mhz_kohm = $&z5_kohm"
  echo "z_5mhz_deg = $&p5"
  echo "z_50mhz_ohm = $&z50"
  echo "z_50mhz_deg = $&p50"
  echo "feed_cap_stopped_pf = $&cfeed_stop_pf"
  echo "pump_cap_pf = $&cpump_pf"
end

* feed capacitance with the tank running
* The step's charge is read through the feed's own ammeter, up and back, so that any slow drift of
* the tank's swing cancels between the two halves. A half lasts under three feed time constants, so
* the charge is corrected for a single pole, whose time constant the up half's two quarters give.
tran 1p 8n 0 2p
let ifeed = i(vm_feed)
let vdiff = v(tp) - v(tn)
set names = ( qhalf qup qdown swing_early swing_late vlow vhigh )
foreach name $names
  let $name = unset
end
meas tran qhalf integ ifeed from=3n to=4.25n
meas tran qup integ ifeed from=3n to=5.5n
meas tran qdown integ ifeed from=5.5n to=8n
meas tran swing_early pp vdiff from=2n to=3n
meas tran swing_late pp vdiff from=7n to=8n
meas tran vlow find v(vctrl) at=2.5n
meas tran vhigh find v(vctrl) at=5n
foreach name $names
  if $name ge unset
    echo "Error: measure $name did not run"
    let missing = missing + 1
  end
end
if missing eq 0
  if swing_late lt 0.2
    echo "Error: the tank is not oscillating"
  end
  let tail = ((qup - qhalf)/qhalf)^2
  if tail ge 0.2
    echo "Error: the feed settles too slowly for the step"
  end
  let settled = (1 - tail) + (1 - tail)^2
  let cfeed_run_pf = 1e12*(qup - qdown)/(settled*(vhigh - vlow))
  let tau_ns = -2.5/ln(tail)
  let swing_v = swing_late/4
  let growth_pct = 100*(swing_late/swing_early - 1)
  echo "feed_cap_running_pf = $&cfeed_run_pf"
  echo "feed_tau_ns = $&tau_ns"
  echo "tank_amplitude_diff_v = $&swing_v"
  echo "tank_growth_pct = $&growth_pct"
end
rusage all
.endc
.end
