quadrature of the i/q divider behind the output buffer, loaded as in the top cell
.param fin=8g
.csparam fin={fin}

* supplies
vvcc vcc 0 {vcc}
vvcc_divider vcc_divider 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* bias block
xbias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp vcc vdd 0 bias
xspare ib_spare ib_spare 0 0 sg13_lv_nmos w=7u l=0.5u ; sinks the unused outputs
vspare_vco ib_vco ib_spare 0
vspare_delay ib_delay ib_spare 0
vspare_ref ib_ref ib_spare 0
vspare_pulse ib_pulse ib_spare 0
vspare_env ib_env ib_spare 0
vspare_comp ib_comp ib_spare 0
vspare_cp ib_cp ib_spare 0

* the bias core's operating point fails for some mismatch draws unless it starts near its nominal state
.nodeset v(xbias.a)=0.73 v(xbias.pb)=0.95 v(xbias.g)=0.98 v(xbias.e5)=0.61 v(xbias.d)=0.28 v(xbias.gt)=0.6
+ v(xbias.gc)=0.6 v(xbias.e2)=0.056 v(xbias.nt)=0.38 v(xbias.nc)=0.4 v(xbias.sense)=0.44 v(xbias.kick)=0.01
.option itl1=500
* the direct newton solve runs into nan in the bias core for some draws (tt sample 18), so the operating point
* starts with gmin stepping instead, and a larger gmin lets that stepping finish for the rest (tt sample 28
* with the kit's full corner libraries)
.option noopiter gmin=1e-11

* divider reset through a kit inverter
* the transient starts from the operating point, because the bias block needs far longer than the run to start up
* from zero. the reset falls 2 ns later, once the coupling capacitors hold the average of the clock.
vrst_in rst_in 0 pwl(0 0 2n 0 2.03n {vdd})
xrst_driver rst rst_in vdd 0 sg13g2_inv_1

* tank, 0.4 v peak and 125 ohm per side
vtank_p tank_p 0 sin({vcc} 0.4 {fin} 0 0 0)
vtank_n tank_n 0 sin({vcc} 0.4 {fin} 0 0 180)
rtank_p tank_p tp 125
rtank_n tank_n tn 125

* output buffer and divider
xbuffer tp tn outp outn dp dn en ib_outbuf vcc 0 output_buffer
xdivider dp dn ip in qp qn rst en ib_iq vcc_divider 0 iq_divider
cout_p outp 0 100f ; port load, as the README states it
cout_n outn 0 100f ; port load, as the README states it

* i load, as in the top cell
xdiv ip in d2p d2n rst en ib_div vcc 0 cml_divider
xc2c d2p d2n c2 en ib_c2c vcc vdd 0 cml_to_cmos
xdiv4 c2 rst c4 vdd 0 tspc_div2
cw_ip ip 0 10f ; wire estimate, as cw_ip in lastide
cw_in in 0 10f ; wire estimate, as cw_in in lastide

* port loads, as the README states them
cload_ip ip 0 50f
cload_in in 0 50f
cload_qp qp 0 50f
cload_qn qn 0 50f

.control
* window of 14 input cycles, starting 26 input cycles after the reset is released. the error of tt sample 18
* still rises by about 0.002 deg an input cycle here, so a moved window moves the figures.
let start = 2.26e-9+26/fin
let stop = start+14/fin
* the step is limited to 4 ps. on the 30 tt draws this moves the error by up to 0.042 deg and the duty by up
* to 0.011 % from a 1 ps limit.
tran 1p $&stop $&start 4p
let idivider = -i(vvcc_divider)
meas tran icc avg idivider from=$&start to=$&stop
let icc_ma = 1000*icc
echo "icc_ma = $&icc_ma"
set wr_singlescale
set wr_vecnames
wrdata quadrature.txt v(ip) v(in) v(qp) v(qn)
shell python3 $ROOT/lastide/cpu.py record
.endc
.end
