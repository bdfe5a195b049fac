cml_to_cmos in standby at 125 C with vcc 1.575 V and vdd 1.26 V
.temp 125
.param vdd=1.26 vcc=1.575

* supplies, en low
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 0
vrst rst 0 {vdd}

* bias
xbias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp
+ vcc vdd 0 bias

* tank at its dc level
vtank_p tank_p 0 {vcc}
vtank_n tank_n 0 {vcc}
rtank_p tank_p tp 125
rtank_n tank_n tn 125

* chain as in the top cell
xout tp tn out8p out8n divp divn en ib_outbuf vcc 0 output_buffer
xiq divp divn ip in qp qn rst en ib_iq vcc 0 iq_divider
xdiv ip in d2p d2n rst en ib_div vcc 0 cml_divider
xc2c d2p d2n c2 en ib_c2c vcc vdd 0 cml_to_cmos
xdiv4 c2 rst c4 vdd 0 tspc_div2
xdiv8 c4 rst c8 vdd 0 tspc_div2
xdiv16 c8 rst fb vdd 0 tspc_div2
xpfd 0 fb 0 up dn vdd 0 pfd
cw_fb fb 0 15f ; wire estimate
cw_ip ip 0 10f ; wire estimate
cw_in in 0 10f ; wire estimate

.control
set num_threads=1
* a 1 Tohm shunt on every node lets the operating point converge with every tail off
option rshunt=1e12
op
echo "vcc_v = $&v(vcc)"
echo "vdd_v = $&v(vdd)"
echo "cml_in_v = $&v(d2p)"

* lv devices of the cell
* every lv device in the cell has its terminals among these nodes and vss, so the widest spread of
* these nodes bounds the voltage across any of them
let highest = 0
let lowest = 0
foreach node ib_c2c xc2c.sen xc2c.pd xc2c.vb xc2c.ap xc2c.an xc2c.enb xc2c.o1 xc2c.o2 xc2c.d1 xc2c.d2 xc2c.xp xc2c.xn xc2c.yp xc2c.yn c2 xc2c.dummy en vdd
  let level = v($node)
  if level gt highest
    let highest = level
  end
  if level lt lowest
    let lowest = level
  end
end
let lv_max_v = highest - lowest
echo "gate_ap_v = $&v(xc2c.ap)"
echo "gate_an_v = $&v(xc2c.an)"
echo "bias_vb_v = $&v(xc2c.vb)"
echo "lv_max_v = $&lv_max_v"
.endc
.end
