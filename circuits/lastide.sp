.subckt lastide ref en inj_en det_en pump_en preset div_rst pfd_rst clear b0 b1 b2 b3 b4
+ d0 d1 d2 d3 d4 d5 flag fb lclk out8p out8n ip in qp qn vctrl vcc vdd vss

* bias
xbias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp
+ vcc vdd vss bias

* reference and injection path
xref ref refp refn refc en ib_ref vcc vdd vss ref_buffer
xdelay refp refn delp deln d0 d1 d2 d3 d4 d5 en ib_delay vcc vss delay_line
xpulse delp deln injp injn inj_en ib_pulse vcc vss pulse_generator

* tank
xcoil tp tn vcc coil
xvco tp tn vctrl injp injn en ib_vco vcc vss vco
xbank tp tn b0 b1 b2 b3 b4 vdd vss cap_bank

* envelope detection
xenv tp tn env det_en ib_env vcc vss envelope_detector
xth vth det_en vdd vss threshold
xcomp env vth flag clear det_en ib_comp vcc vdd vss comparator

* outputs and divider chain
xout tp tn out8p out8n divp divn en ib_outbuf vcc vss output_buffer
xiq divp divn ip in qp qn div_rst en ib_iq vcc vss iq_divider
xdiv ip in d2p d2n div_rst en ib_div vcc vss cml_divider
xc2c d2p d2n c2 en ib_c2c vcc vdd vss cml_to_cmos
xdiv4 c2 div_rst c4 vdd vss tspc_div2
xdiv8 c4 div_rst c8 vdd vss tspc_div2
xdiv16 c8 div_rst fb vdd vss tspc_div2

* phase detector and loop filter
xpfd refc fb pfd_rst up dn vdd vss pfd
xpump up dn vctrl preset pump_en ib_cp vdd vss charge_pump
xfilter vctrl vss loop_filter

* logic clock
* the tspc's clock pin loads refc by its state, which alternated refc's edges at the pfd by 1 ps
* (tt), so a kit buffer sits between them
xlclk_buf refl refc vdd vss sg13g2_buf_1
xref2 refl vss ref2 vdd vss tspc_div2
xref4 ref2 vss lclk vdd vss tspc_div2

* wire estimates
cw_refc refc vss 15f ; wire estimate
cw_fb fb vss 15f ; wire estimate
cw_vctrl vctrl vss 20f ; wire estimate
cw_injp injp vss 10f ; wire estimate
cw_injn injn vss 10f ; wire estimate
cw_delp delp vss 8f ; wire estimate
cw_deln deln vss 8f ; wire estimate
cw_ip ip vss 10f ; wire estimate
cw_in in vss 10f ; wire estimate
.ends lastide
