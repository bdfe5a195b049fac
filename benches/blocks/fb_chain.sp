fb chain from the 8 GHz tank through the i/q divider to the pfd
.param fin=8g trst=5n

* supplies
* the cml_to_cmos and the tspc dividers have their own sources so that their currents can be read
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccc vccc 0 {vcc}
vvddc vddc 0 {vdd}
vvddt vddt 0 {vdd}
ven en 0 {vdd}

* bias
xbias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp
+ vcc vdd 0 bias

* tank
* 0.4 V peak on each side and 125 ohm per side, as in the quadrature testbench
vtank_p tank_p 0 sin({vcc} 0.4 {fin} 0 0 0)
vtank_n tank_n 0 sin({vcc} 0.4 {fin} 0 0 180)
rtank_p tank_p tp 125
rtank_n tank_n tn 125

* divider reset through kit inverters
vrst rst_in 0 pwl(0 {vdd} {trst} {vdd} {trst+30p} 0)
xrstb rstb rst_in vdd 0 sg13g2_inv_1
xrst rst rstb vdd 0 sg13g2_inv_2

* chain as in the top cell
xout tp tn out8p out8n divp divn en ib_outbuf vcc 0 output_buffer
xiq divp divn ip in qp qn rst en ib_iq vcc 0 iq_divider
xdiv ip in d2p d2n rst en ib_div vcc 0 cml_divider
xc2c d2p d2n c2 en ib_c2c vccc vddc 0 cml_to_cmos
xdiv4 c2 rst c4 vddt 0 tspc_div2
xdiv8 c4 rst c8 vddt 0 tspc_div2
xdiv16 c8 rst fb vddt 0 tspc_div2

* pfd as the fb load
* ref and the pfd reset are held low, so fb clocks the dn flop as in the loop
xpfd 0 fb 0 up dn vdd 0 pfd

* top cell wire estimates
cw_fb fb 0 15f ; wire estimate
cw_ip ip 0 10f ; wire estimate
cw_in in 0 10f ; wire estimate

.control
set num_threads=1
option method=trap
* a 1 Tohm shunt on every node lets the transient operating point converge at -40 C
option rshunt=1e12
* the step is limited to 4 ps. at -40 C with both supplies 5 % low, on slow, typical and fast, this moves the duty
* by under 0.03 % and each delay by at most 0.4 ps from a 2 ps limit.
tran 4p 31n 0 4p
let period = 1/8e9
let half = v(vdd)[0]/2
let trst = 5e-9

* fb edges
let fb1 = -1
let fb2 = -1
let fb3 = -1
let fb4 = -1
let fb5 = -1
meas tran fb1 when v(fb)=$&half rise=1 from=$&trst
meas tran fb2 when v(fb)=$&half rise=2 from=$&trst
meas tran fb3 when v(fb)=$&half rise=3 from=$&trst
meas tran fb4 when v(fb)=$&half rise=4 from=$&trst
meas tran fb5 when v(fb)=$&half rise=5 from=$&trst
if fb5 lt 0
  echo "fb_toggles_ok = 0"
  echo "Error: fb made fewer than five rising edges after the release, no further figures"
else

  * count check
  * each fb period must hold exactly 32 input cycles, the first one after the release included
  let counts = vector(4)
  let counts[0] = (fb2 - fb1)/period
  let counts[1] = (fb3 - fb2)/period
  let counts[2] = (fb4 - fb3)/period
  let counts[3] = (fb5 - fb4)/period
  let count_min = vecmin(counts)
  let count_max = vecmax(counts)
  let toggles_ok = (count_min gt 31.5) and (count_max lt 32.5)
  let fb_period_ns = (fb5 - fb2)/3*1e9
  let division = (fb5 - fb2)/(3*period)
  meas tran rstfall when v(rst)=$&half fall=1
  let release_cycles = floor((fb1 - rstfall)/period)

  * edge trace
  * each stage is traced back to the last crossing of its input, and the tank's rising crossing is
  * taken at least 5 ps before the ip edge
  let t8 = -1
  let t4 = -1
  let t2 = -1
  let td = -1
  let tip = -1
  let tin = -1
  meas tran t8 when v(c8)=$&half rise=last to=$&fb4
  meas tran t4 when v(c4)=$&half rise=last to=$&t8
  meas tran t2 when v(c2)=$&half rise=last to=$&t4
  meas tran td when v(d2p)=v(d2n) rise=last to=$&t2
  meas tran tip when v(ip)=v(in) cross=last to=$&td
  let tipearly = tip - 5e-12
  meas tran tin when v(tank_p)=v(tank_n) rise=last to=$&tipearly
  let traced = (t8 gt 0) and (t4 gt 0) and (t2 gt 0) and (td gt 0) and (tip gt 0) and (tin gt 0)
  let delay_ps = (fb4 - tin)*1e12
  let chain_delay_ps = (fb4 - tip)*1e12
  let front_ps = (tip - tin)*1e12
  let div_ps = (td - tip)*1e12
  let c2c_ps = (t2 - td)*1e12
  let tspc_ps = (fb4 - t2)*1e12

  * cml_to_cmos duty over four cycles
  let cr1 = -1
  let cr5 = -1
  let cf1 = -1
  let cf2 = -1
  let cf3 = -1
  let cf4 = -1
  meas tran cr1 when v(c2)=$&half rise=1 from=$&fb3
  meas tran cr5 when v(c2)=$&half rise=5 from=$&fb3
  meas tran cf1 when v(c2)=$&half fall=1 from=$&cr1
  meas tran cf2 when v(c2)=$&half fall=2 from=$&cr1
  meas tran cf3 when v(c2)=$&half fall=3 from=$&cr1
  meas tran cf4 when v(c2)=$&half fall=4 from=$&cr1
  let cr2 = -1
  let cr3 = -1
  let cr4 = -1
  meas tran cr2 when v(c2)=$&half rise=2 from=$&fb3
  meas tran cr3 when v(c2)=$&half rise=3 from=$&fb3
  meas tran cr4 when v(c2)=$&half rise=4 from=$&fb3
  let duty_ok = (cr1 gt 0) and (cr5 gt 0) and (cf4 gt 0) and (cr4 gt 0)
  let duty_pct = 100*((cf1 - cr1) + (cf2 - cr2) + (cf3 - cr3) + (cf4 - cr4))/(cr5 - cr1)
  meas tran c2low min v(c2) from=$&fb3 to=$&fb5
  meas tran c2high max v(c2) from=$&fb3 to=$&fb5

  * supply currents
  meas tran ic2c avg i(vvccc) from=$&fb2 to=$&fb5
  meas tran idc2c avg i(vvddc) from=$&fb2 to=$&fb5
  meas tran itspc avg i(vvddt) from=$&fb2 to=$&fb5
  let c2c_vcc_ma = -ic2c*1e3
  let c2c_vdd_ma = -idc2c*1e3
  let tspc_ma = -itspc*1e3
  meas tran d2high max v(d2p) from=$&fb2 to=$&fb5
  meas tran d2low min v(d2p) from=$&fb2 to=$&fb5
  let swing_mv = (d2high - d2low)*1e3

  * lv devices on vcc
  * every lv device on the vcc side has its bulk at vss, so its highest node bounds every terminal pair
  let lv_max_v = 0
  foreach node xdiv.emr xdiv.esr xdiv.ems xdiv.emh xdiv.ess xdiv.esh xdiv.cgp xdiv.cgn xdiv.csm xdiv.css ib_div xc2c.ap xc2c.an xc2c.vb xc2c.pd ib_c2c rst
    let peak = vecmax(v($node))
    if peak gt lv_max_v
      let lv_max_v = peak
    end
  end

  if traced and duty_ok
    echo "fb_toggles_ok = $&toggles_ok"
    echo "fb_period_ns = $&fb_period_ns"
    echo "division = $&division"
    echo "count_min = $&count_min"
    echo "count_max = $&count_max"
    echo "release_cycles = $&release_cycles"
    echo "delay_ps = $&delay_ps"
    echo "chain_delay_ps = $&chain_delay_ps"
    echo "delay_tank_to_ip_ps = $&front_ps"
    echo "delay_cml_divider_ps = $&div_ps"
    echo "delay_cml_to_cmos_ps = $&c2c_ps"
    echo "delay_tspc_ps = $&tspc_ps"
    echo "duty_pct = $&duty_pct"
    echo "c2c_low_v = $&c2low"
    echo "c2c_high_v = $&c2high"
    echo "cml_divider_swing_mv = $&swing_mv"
    echo "icc_cml_to_cmos_ma = $&c2c_vcc_ma"
    echo "idd_cml_to_cmos_ma = $&c2c_vdd_ma"
    echo "idd_tspc_ma = $&tspc_ma"
    echo "lv_max_v = $&lv_max_v"
  else
    echo "fb_toggles_ok = $&toggles_ok"
    echo "Error: the edge trace or the duty measures did not run, no further figures"
  end
end
rusage all
shell python3 $ROOT/lastide/cpu.py record
.endc
.end
