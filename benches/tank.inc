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
vinj_in inj_in 0 {vdd}
xinj_driver inj_en inj_in vddb 0 sg13g2_inv_2
vdet_in det_in 0 0
xdet_driver det_en det_in vddb 0 sg13g2_inv_2
vclear_in clear_in 0 {vdd}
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
xdelay refp refn delp deln 0 0 0 0 0 vddb en ib_delay vcc 0 delay_line ; code 32, as the held runs of the loop testbench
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
