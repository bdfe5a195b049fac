lastide envelope chain on the loaded tank, gated tests at a few delay codes
.include $ROOT/circuits/coil.sp

* benches/tank.inc with inj_en, clear and the delay code switched for each test
* Loaded tank as it runs in the top cell during the band search: injection off, pfd held, detector
* and dividers running. The deck adds the vctrl source, the band code sources a0 to a4 (each
* inverted onto b0 to b4 by a kit inverter) and the start of the oscillation.

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}

* controls through kit inverters
ven_in en_in 0 0
xen_driver en en_in vddb 0 sg13g2_inv_2
vinj_in inj_in 0 pwl(0 {vdd} 12.00n {vdd} 12.05n 0 14.00n 0 14.05n {vdd} 16.00n {vdd} 16.05n 0 18.00n 0 18.05n {vdd} 20.00n {vdd} 20.05n 0 22.00n 0 22.05n {vdd} 24.00n {vdd} 24.05n 0 26.00n 0 26.05n {vdd} 28.00n {vdd} 28.05n 0 30.00n 0 30.05n {vdd} 32.00n {vdd} 32.05n 0 34.00n 0 34.05n {vdd})
xinj_driver inj_en inj_in vddb 0 sg13g2_inv_2
vdet_in det_in 0 0
xdet_driver det_en det_in vddb 0 sg13g2_inv_2
vclear_in clear_in 0 pwl(0 {vdd} 10.50n {vdd} 10.55n 0 11.50n 0 11.55n {vdd} 14.50n {vdd} 14.55n 0 15.50n 0 15.55n {vdd} 18.50n {vdd} 18.55n 0 19.50n 0 19.55n {vdd} 22.50n {vdd} 22.55n 0 23.50n 0 23.55n {vdd} 26.50n {vdd} 26.55n 0 27.50n 0 27.55n {vdd} 30.50n {vdd} 30.55n 0 31.50n 0 31.55n {vdd})
xclear_driver clear clear_in vddb 0 sg13g2_inv_2
vrst_in rst_in 0 pwl(0 0 0.5n 0 0.55n {vdd})
xrst_driver div_rst rst_in vddb 0 sg13g2_inv_2

* band code
xcode0 b0 a0 vddb 0 sg13g2_inv_1
xcode1 b1 a1 vddb 0 sg13g2_inv_1
xcode2 b2 a2 vddb 0 sg13g2_inv_1
xcode3 b3 a3 vddb 0 sg13g2_inv_1
xcode4 b4 a4 vddb 0 sg13g2_inv_1

* reference behind two kit inverters, as the loop testbench drives it
vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
xref_first ref_mid ref_source vddb 0 sg13g2_inv_2
xref_second ref ref_mid vddb 0 sg13g2_inv_4

* bias
xbias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp
+ vcc vdd 0 bias
xpump_input ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=2u m=4 ; the charge pump's reference diode

* tank
xcoil tp tn vcc coil
xvco tp tn vctrl injp injn en ib_vco vcc 0 vco
xbank tp tn b0 b1 b2 b3 b4 vdd 0 cap_bank

* reference and idle injection path
xref ref refp refn refc en ib_ref vcc vdd 0 ref_buffer
xdelay refp refn delp deln d0 d1 d2 d3 d4 d5 en ib_delay vcc 0 delay_line
xpulse delp deln injp injn inj_en ib_pulse vcc 0 pulse_generator

* envelope detection
xenv tp tn env det_en ib_env vcc 0 envelope_detector
xth vth det_en vdd 0 threshold
xcomp env vth flag clear det_en ib_comp vcc vdd 0 comparator
xflag_input flagn flag vddb 0 sg13g2_inv_1 ; the logic's flag input

* output buffer and divider chain
xout tp tn out8p out8n divp divn en ib_outbuf vcc 0 output_buffer
xiq divp divn ip in qp qn div_rst en ib_iq vcc 0 iq_divider
xdiv ip in d2p d2n div_rst en ib_div vcc 0 cml_divider
xc2c d2p d2n c2 en ib_c2c vcc vdd 0 cml_to_cmos
xdiv4 c2 div_rst c4 vdd 0 tspc_div2

* wire estimates, as in lastide
cw_refc refc 0 15f ; wire estimate
cw_vctrl vctrl 0 20f ; wire estimate
cw_injp injp 0 10f ; wire estimate
cw_injn injn 0 10f ; wire estimate
cw_delp delp 0 8f ; wire estimate
cw_deln deln 0 8f ; wire estimate
cw_ip ip 0 10f ; wire estimate
cw_in in 0 10f ; wire estimate

* port loads, as the loop testbench puts them
cload_out8p out8p 0 100f
cload_out8n out8n 0 100f
cload_ip ip 0 50f
cload_in in 0 50f
cload_qp qp 0 50f
cload_qn qn 0 50f

* varactor gate held at its operating point while the tank starts
* The gate's feed is a few hundred kOhm on about a picofarad. The swing building up pulls vg about
* 7 mV low within 2 ns, and the feed then takes microseconds to restore it, with the tank 2.2 MHz
* high at the start (tt). The memory node keeps the operating point, and both sources stop at 5 ns.
cgate_memory gate_memory 0 1u
bgate_memory gate_memory 0 i = (v(gate_memory) - v(xvco.vg))/1e6*(time < 5e-9 ? 1 : 0)
bgate_hold xvco.vg 0 i = (v(xvco.vg) - v(gate_memory))/100*(time < 5e-9 ? 1 : 0)

* delay code through kit inverters, changed 2 ns before each test's edge
vcode_d0 dn0 0 pwl(0 {vdd} 11.00n {vdd} 11.05n {vdd} 15.00n {vdd} 15.05n {vdd} 19.00n {vdd} 19.05n {vdd} 23.00n {vdd} 23.05n {vdd} 27.00n {vdd} 27.05n {vdd} 31.00n {vdd} 31.05n {vdd})
xcode_d0 d0 dn0 vddb 0 sg13g2_inv_1
vcode_d1 dn1 0 pwl(0 {vdd} 11.00n {vdd} 11.05n {vdd} 15.00n {vdd} 15.05n {vdd} 19.00n {vdd} 19.05n {vdd} 23.00n {vdd} 23.05n 0 27.00n 0 27.05n 0 31.00n 0 31.05n {vdd})
xcode_d1 d1 dn1 vddb 0 sg13g2_inv_1
vcode_d2 dn2 0 pwl(0 {vdd} 11.00n {vdd} 11.05n {vdd} 15.00n {vdd} 15.05n 0 19.00n 0 19.05n 0 23.00n 0 23.05n 0 27.00n 0 27.05n {vdd} 31.00n {vdd} 31.05n {vdd})
xcode_d2 d2 dn2 vddb 0 sg13g2_inv_1
vcode_d3 dn3 0 pwl(0 {vdd} 11.00n {vdd} 11.05n {vdd} 15.00n {vdd} 15.05n 0 19.00n 0 19.05n {vdd} 23.00n {vdd} 23.05n 0 27.00n 0 27.05n {vdd} 31.00n {vdd} 31.05n {vdd})
xcode_d3 d3 dn3 vddb 0 sg13g2_inv_1
vcode_d4 dn4 0 pwl(0 {vdd} 11.00n {vdd} 11.05n {vdd} 15.00n {vdd} 15.05n 0 19.00n 0 19.05n {vdd} 23.00n {vdd} 23.05n 0 27.00n 0 27.05n {vdd} 31.00n {vdd} 31.05n {vdd})
xcode_d4 d4 dn4 vddb 0 sg13g2_inv_1
vcode_d5 dn5 0 pwl(0 0 11.00n 0 11.05n 0 15.00n 0 15.05n {vdd} 19.00n {vdd} 19.05n 0 23.00n 0 23.05n {vdd} 27.00n {vdd} 27.05n 0 31.00n 0 31.05n 0)
xcode_d5 d5 dn5 vddb 0 sg13g2_inv_1

* band 16, vctrl a few tens of mhz above lock so the pulses also drift across the tank's phase
vvctrl vctrl 0 0.76
vcode0 a0 0 {vdd}
vcode1 a1 0 {vdd}
vcode2 a2 0 {vdd}
vcode3 a3 0 {vdd}
vcode4 a4 0 0

ikick tp tn pulse(0 20m 5p 5p 5p 15p 1)

* the direct solve of the operating point fails in the bias core, so gmin stepping starts it
.option method=trap gmin=1e-11 itl1=500 noopiter

.control
save v(tp) v(tn) v(env) v(vth) v(xcomp.amp) v(flag) i(vvcc) i(vvdd)
tran 2.5p 3.4600e-08 0 2.5p
meas tran env0 avg v(env) from=1.3050e-08 to=1.3450e-08
meas tran envmin0 min v(env) from=1.3450e-08 to=1.4450e-08
meas tran amp0 avg v(xcomp.amp) from=1.3050e-08 to=1.3450e-08
meas tran ampmin0 min v(xcomp.amp) from=1.3450e-08 to=1.4450e-08
meas tran flag0 find v(flag) at=1.4450e-08
let envdip0 = 1000*(env0 - envmin0)
let ampdip0 = 1000*(amp0 - ampmin0)
let gain0 = ampdip0/envdip0
echo "code 32 env_dip_mv $&envdip0 amp_dip_mv $&ampdip0 gain $&gain0 flag $&flag0"
meas tran env1 avg v(env) from=1.7050e-08 to=1.7450e-08
meas tran envmin1 min v(env) from=1.7450e-08 to=1.8450e-08
meas tran amp1 avg v(xcomp.amp) from=1.7050e-08 to=1.7450e-08
meas tran ampmin1 min v(xcomp.amp) from=1.7450e-08 to=1.8450e-08
meas tran flag1 find v(flag) at=1.8450e-08
let envdip1 = 1000*(env1 - envmin1)
let ampdip1 = 1000*(amp1 - ampmin1)
let gain1 = ampdip1/envdip1
echo "code 28 env_dip_mv $&envdip1 amp_dip_mv $&ampdip1 gain $&gain1 flag $&flag1"
meas tran env2 avg v(env) from=2.1050e-08 to=2.1450e-08
meas tran envmin2 min v(env) from=2.1450e-08 to=2.2450e-08
meas tran amp2 avg v(xcomp.amp) from=2.1050e-08 to=2.1450e-08
meas tran ampmin2 min v(xcomp.amp) from=2.1450e-08 to=2.2450e-08
meas tran flag2 find v(flag) at=2.2450e-08
let envdip2 = 1000*(env2 - envmin2)
let ampdip2 = 1000*(amp2 - ampmin2)
let gain2 = ampdip2/envdip2
echo "code 36 env_dip_mv $&envdip2 amp_dip_mv $&ampdip2 gain $&gain2 flag $&flag2"
meas tran env3 avg v(env) from=2.5050e-08 to=2.5450e-08
meas tran envmin3 min v(env) from=2.5450e-08 to=2.6450e-08
meas tran amp3 avg v(xcomp.amp) from=2.5050e-08 to=2.5450e-08
meas tran ampmin3 min v(xcomp.amp) from=2.5450e-08 to=2.6450e-08
meas tran flag3 find v(flag) at=2.6450e-08
let envdip3 = 1000*(env3 - envmin3)
let ampdip3 = 1000*(amp3 - ampmin3)
let gain3 = ampdip3/envdip3
echo "code 30 env_dip_mv $&envdip3 amp_dip_mv $&ampdip3 gain $&gain3 flag $&flag3"
meas tran env4 avg v(env) from=2.9050e-08 to=2.9450e-08
meas tran envmin4 min v(env) from=2.9450e-08 to=3.0450e-08
meas tran amp4 avg v(xcomp.amp) from=2.9050e-08 to=2.9450e-08
meas tran ampmin4 min v(xcomp.amp) from=2.9450e-08 to=3.0450e-08
meas tran flag4 find v(flag) at=3.0450e-08
let envdip4 = 1000*(env4 - envmin4)
let ampdip4 = 1000*(amp4 - ampmin4)
let gain4 = ampdip4/envdip4
echo "code 34 env_dip_mv $&envdip4 amp_dip_mv $&ampdip4 gain $&gain4 flag $&flag4"
meas tran env5 avg v(env) from=3.3050e-08 to=3.3450e-08
meas tran envmin5 min v(env) from=3.3450e-08 to=3.4450e-08
meas tran amp5 avg v(xcomp.amp) from=3.3050e-08 to=3.3450e-08
meas tran ampmin5 min v(xcomp.amp) from=3.3450e-08 to=3.4450e-08
meas tran flag5 find v(flag) at=3.4450e-08
let envdip5 = 1000*(env5 - envmin5)
let ampdip5 = 1000*(amp5 - ampmin5)
let gain5 = ampdip5/envdip5
echo "code 32 env_dip_mv $&envdip5 amp_dip_mv $&ampdip5 gain $&gain5 flag $&flag5"
meas tran vthv avg v(vth) from=1.3000e-08 to=3.3000e-08
meas tran tpmax max v(tp) from=1.0600e-08 to=1.1600e-08
meas tran tpmin min v(tp) from=1.0600e-08 to=1.1600e-08
let swing_mv = 500*(tpmax - tpmin)
echo "vth_v $&vthv tank_swing_mv $&swing_mv"
.endc
.end
