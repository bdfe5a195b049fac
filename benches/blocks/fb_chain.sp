fb chain from the quadrature divider output to fb
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccl vccl 0 {vcc}
vvddl vddl 0 {vdd}
vvddb vddb 0 {vdd}
.param per={1/3.92g} trst={40.5*per}

* clock in
* the iq_divider does not exist yet, so a cml source with its swing and 50 ohm per side stands in
vclkp sp 0 pulse({vcc-0.3} {vcc} 0 25p 25p {per/2-25p} {per})
vclkn sn 0 pulse({vcc} {vcc-0.3} 0 25p 25p {per/2-25p} {per})
rclkp sp inp 50
rclkn sn inn 50

* bias and controls
iibdiv vddb ibdiv 50u
iibc2c vddb ibc2c 50u
ven en 0 {vdd}
vrst rstin 0 pwl(0 {vdd} {trst} {vdd} {trst+30p} 0)
xrstb rstb rstin vddb 0 sg13g2_inv_1
xrst rst rstb vddb 0 sg13g2_inv_2

* chain
xdiv inp inn dp dn rst en ibdiv vcc 0 cml_divider
xc2c dp dn c2c en ibc2c vccl vdd 0 cml_to_cmos
xt1 c2c rst q1 vddl 0 tspc_div2
xt2 q1 rst q2 vddl 0 tspc_div2
xt3 q2 rst fb vddl 0 tspc_div2

* pfd fb input
xpfd fbq fbqn fb 0 vddb vddb 0 sg13g2_dfrbp_1
cw_fb fb 0 10f ; wire to the pfd

.control
set num_threads=1
option method=trap
* a 1 Tohm shunt on every node lets the transient operating point converge at -40 C
option rshunt=1e12
op
set supply = "$&v(vcc)"
set logic = "$&v(vdd)"
echo "ibias_cml_divider_v = $&v(ibdiv)"
echo "ibias_cml_to_cmos_v = $&v(ibc2c)"
foreach fnow 3.92e9 4.08e9

  * clock and reset timing
  * the sources are altered in place because alterparam and reset lose the operating point here
  let period = 1/$fnow
  let clklow = $supply - 0.3
  let width = period/2 - 25e-12
  let trst = 40.5*period
  let trstend = trst + 30e-12
  alter @vclkp[pulse] = [ $&clklow $supply 0 25e-12 25e-12 $&width $&period ]
  alter @vclkn[pulse] = [ $supply $&clklow 0 25e-12 25e-12 $&width $&period ]
  alter @vrst[pwl] = [ 0 $logic $&trst $logic $&trstend 0 ]
  tran 2p 34n 0 2p
  let period = 1/$fnow
  let mhz = $fnow/1e6
  let half = $logic/2
  let low10 = $logic*0.1
  let high90 = $logic*0.9

  * division
  meas tran fb2 when v(fb)=$&half rise=2
  meas tran fb6 when v(fb)=$&half rise=6
  let division = (fb6-fb2)/(4*period)

  * edge trace, steady state
  meas tran fb5 when v(fb)=$&half rise=5
  meas tran tq2 when v(q2)=$&half rise=last to=$&fb5
  meas tran tq1 when v(q1)=$&half rise=last to=$&tq2
  meas tran tc when v(c2c)=$&half rise=last to=$&tq1
  meas tran td when v(dp)=v(dn) rise=last to=$&tc
  meas tran tin when v(inp)=v(inn) cross=last to=$&td
  let delay_ps = (fb5-tin)*1e12
  let div_ps = (td-tin)*1e12
  let c2c_ps = (tc-td)*1e12
  let tspc_ps = (fb5-tc)*1e12

  * duty and edges
  meas tran cr when v(c2c)=$&half rise=1 from=$&fb5
  meas tran cf when v(c2c)=$&half fall=1 from=$&cr
  meas tran cr2 when v(c2c)=$&half rise=2 from=$&fb5
  let duty_pct = 100*(cf-cr)/(cr2-cr)
  meas tran fbrise trig v(fb) val=$&low10 rise=5 targ v(fb) val=$&high90 rise=5
  meas tran fbfall trig v(fb) val=$&high90 fall=5 targ v(fb) val=$&low10 fall=5

  * supply currents
  meas tran idiv avg i(vvcc) from=$&fb2 to=$&fb6
  meas tran ic2c avg i(vvccl) from=$&fb2 to=$&fb6
  meas tran idc2c avg i(vvdd) from=$&fb2 to=$&fb6
  meas tran itspc avg i(vvddl) from=$&fb2 to=$&fb6
  meas tran dphigh max v(dp) from=$&fb2 to=$&fb6
  meas tran dplow min v(dp) from=$&fb2 to=$&fb6
  let swing_mv = (dphigh-dplow)*1e3
  let div_ma = -idiv*1e3
  let c2c_vcc_ma = -ic2c*1e3
  let c2c_vdd_ma = -idc2c*1e3
  let tspc_ma = -itspc*1e3
  let power_mw = (div_ma+c2c_vcc_ma)*$supply + (c2c_vdd_ma+tspc_ma)*$logic

  * release
  * input cycles are counted at the rising inp edges, which cross at 12.5 ps into each period
  meas tran rstfall when v(rst)=$&half fall=1
  meas tran fb1 when v(fb)=$&half rise=1
  meas tran rq2 when v(q2)=$&half rise=last to=$&fb1
  meas tran rq1 when v(q1)=$&half rise=last to=$&rq2
  meas tran rc when v(c2c)=$&half rise=last to=$&rq1
  meas tran rd when v(dp)=v(dn) rise=last to=$&rc
  meas tran rin when v(inp)=v(inn) cross=last to=$&rd
  let release_cycles = floor((rin-12.5e-12)/period) - floor((rstfall-12.5e-12)/period)
  let release_ns = (fb1-rstfall)*1e9

  * lv devices on vcc
  * every lv device on the vcc side has its bulk at vss, so its highest node bounds every terminal pair
  let lv_max_v = 0
  foreach node xdiv.emr xdiv.esr xdiv.ems xdiv.emh xdiv.ess xdiv.esh xdiv.cgp xdiv.cgn xdiv.csm xdiv.css ibdiv xc2c.ap xc2c.an ibc2c rst
    let peak = vecmax(v($node))
    if peak > lv_max_v
      let lv_max_v = peak
    end
  end

  echo "input_mhz = $&mhz"
  echo "division_$&mhz = $&division"
  echo "delay_ps_$&mhz = $&delay_ps"
  echo "delay_cml_divider_ps_$&mhz = $&div_ps"
  echo "delay_cml_to_cmos_ps_$&mhz = $&c2c_ps"
  echo "delay_tspc_ps_$&mhz = $&tspc_ps"
  echo "cml_divider_swing_mv_$&mhz = $&swing_mv"
  echo "duty_pct_$&mhz = $&duty_pct"
  let fbrise_ps = fbrise*1e12
  let fbfall_ps = fbfall*1e12
  echo "fb_rise_ps_$&mhz = $&fbrise_ps"
  echo "fb_fall_ps_$&mhz = $&fbfall_ps"
  echo "icc_cml_divider_ma_$&mhz = $&div_ma"
  echo "icc_cml_to_cmos_ma_$&mhz = $&c2c_vcc_ma"
  echo "idd_cml_to_cmos_ma_$&mhz = $&c2c_vdd_ma"
  echo "idd_tspc_ma_$&mhz = $&tspc_ma"
  echo "power_mw_$&mhz = $&power_mw"
  echo "release_cycles_$&mhz = $&release_cycles"
  echo "release_ns_$&mhz = $&release_ns"
  echo "lv_max_v_$&mhz = $&lv_max_v"
end
.endc
.end
