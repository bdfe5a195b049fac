fb chain from the 8 GHz tank through the i/q divider to the pfd
.param fin=8.16g trst=3n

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

* port loads, as the README states them and the loop testbench puts them
* ip and in also clock the cml_divider, so their load is part of the feedback path
cload_out8p out8p 0 100f
cload_out8n out8n 0 100f
cload_ip ip 0 50f
cload_in in 0 50f
cload_qp qp 0 50f
cload_qn qn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 digits, because the last time point can lie within 1e-19 s of the one before it
set numdgt=15

* the top of the band, and 8 GHz, where the loop, model and pulse testbenches run
foreach freq 8.16g 8g
  alterparam fin=$freq
  reset
  option method=trap
  * a 1 Tohm shunt on every node lets the transient operating point converge at -40 C
  option rshunt=1e12
  * the step is limited to 4 ps. at -40 C with both supplies 5 % low, on slow, typical and fast, this moves the duty
  * by under 0.03 % and each delay by at most 0.4 ps from a 2 ps limit.
  * every fb period from the second edge after the release to 68 ns is counted, more than 50 ns
  tran 4p 68n 0 4p
  wrdata fb_chain_{$freq}.txt v(fb) v(c2) v(tank_p) v(tank_n) v(vdd) v(rst)
  let half = v(vdd)[0]/2
  let tend = 68e-9
  echo "fb chain run at $freq Hz"

  * edge trace of the last whole fb period
  * each stage is traced back to the last crossing of its input, and the tank's rising crossing is
  * taken at least 5 ps before the ip edge
  meas tran fblast when v(fb)=$&half rise=last
  let t8 = -1
  let t4 = -1
  let t2 = -1
  let td = -1
  let tip = -1
  let tin = -1
  meas tran t8 when v(c8)=$&half rise=last to=$&fblast
  meas tran t4 when v(c4)=$&half rise=last to=$&t8
  meas tran t2 when v(c2)=$&half rise=last to=$&t4
  meas tran td when v(d2p)=v(d2n) rise=last to=$&t2
  meas tran tip when v(ip)=v(in) cross=last to=$&td
  let tipearly = tip - 5e-12
  meas tran tin when v(tank_p)=v(tank_n) rise=last to=$&tipearly
  let traced = (t8 gt 0) and (t4 gt 0) and (t2 gt 0) and (td gt 0) and (tip gt 0) and (tin gt 0)
  let delay_ps = (fblast - tin)*1e12
  let chain_delay_ps = (fblast - tip)*1e12
  let front_ps = (tip - tin)*1e12
  let div_ps = (td - tip)*1e12
  let c2c_ps = (t2 - td)*1e12
  let tspc_ps = (fblast - t2)*1e12

  * levels, swings and supply currents over the last 16 ns
  let tread = tend - 16e-9
  meas tran c2low min v(c2) from=$&tread to=$&tend
  meas tran c2high max v(c2) from=$&tread to=$&tend
  meas tran ic2c avg i(vvccc) from=$&tread to=$&tend
  meas tran idc2c avg i(vvddc) from=$&tread to=$&tend
  meas tran itspc avg i(vvddt) from=$&tread to=$&tend
  meas tran icc avg i(vvcc) from=$&tread to=$&tend
  let c2c_vcc_ma = -ic2c*1e3
  let c2c_vdd_ma = -idc2c*1e3
  let tspc_ma = -itspc*1e3
  let vcc_ma = -icc*1e3
  meas tran d2high max v(d2p) from=$&tread to=$&tend
  meas tran d2low min v(d2p) from=$&tread to=$&tend
  let swing_mv = (d2high - d2low)*1e3
  meas tran iphigh max v(ip) from=$&tread to=$&tend
  meas tran iplow min v(ip) from=$&tread to=$&tend
  let ip_swing_mv = (iphigh - iplow)*1e3

  * lv devices on vcc
  * every lv device on the vcc side has its bulk at vss, so its highest node bounds every terminal pair
  let lv_max_v = 0
  foreach node xdiv.emr xdiv.esr xdiv.ems xdiv.emh xdiv.ess xdiv.esh xdiv.cgp xdiv.cgn xdiv.csm xdiv.css ib_div xc2c.ap xc2c.an xc2c.vb xc2c.pd ib_c2c rst
    let peak = vecmax(v($node))
    if peak gt lv_max_v
      let lv_max_v = peak
    end
  end

  if traced
    echo "delay_ps = $&delay_ps"
    echo "chain_delay_ps = $&chain_delay_ps"
    echo "delay_tank_to_ip_ps = $&front_ps"
    echo "delay_cml_divider_ps = $&div_ps"
    echo "delay_cml_to_cmos_ps = $&c2c_ps"
    echo "delay_tspc_ps = $&tspc_ps"
  else
    echo "the edge trace did not run, so no delays"
  end
  echo "c2c_low_v = $&c2low"
  echo "c2c_high_v = $&c2high"
  echo "cml_divider_swing_mv = $&swing_mv"
  echo "ip_swing_mv = $&ip_swing_mv"
  echo "icc_chain_ma = $&vcc_ma"
  echo "icc_cml_to_cmos_ma = $&c2c_vcc_ma"
  echo "idd_cml_to_cmos_ma = $&c2c_vdd_ma"
  echo "idd_tspc_ma = $&tspc_ma"
  echo "lv_max_v = $&lv_max_v"
end
rusage all
shell python3 $ROOT/lastide/cpu.py record
.endc
.end
