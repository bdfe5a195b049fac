.subckt lastide ref en inj_en det_en pump_en preset div_rst pfd_rst clear b0 b1 b2 b3 b4
+ d0 d1 d2 d3 d4 d5 flag fb lclk out8p out8n ip in qp qn vctrl vcc vdd vss
* Settling top: the circuits' top cell with the tank, cap_bank and coil replaced by the phase
* oscillator and the divider chain by toggles. The band is held by the oscillator's fit, so b0 to
* b4 only see their wire. The detector chain, the output buffers and the logic clock's dividers
* are left out because no logic runs here, and their load on the tank is part of the fitted tuning.

* bias
xbias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp
+ vcc vdd vss bias

* reference and injection path
xref ref refp refn refc en ib_ref vcc vdd vss ref_buffer
xdelay refp refn delp deln d0 d1 d2 d3 d4 d5 en ib_delay vcc vss delay_line
xpulse delp deln injp injn inj_en ib_pulse vcc vss pulse_generator

* phase oscillator and divider chain
xtank vctrl injp injn en ib_vco c2 phase vcc vss tank
xdivider c2 div_rst fb vdd vss divider

* phase detector and loop filter
xpfd refc fb pfd_rst up dn vdd vss pfd
xpump up dn vctrl preset pump_en ib_cp vdd vss charge_pump
xfilter vctrl vss loop_filter

* logic clock
* the buffer stays, so refc carries the top cell's load, and the tspc dividers behind it are left
* out because no logic runs here (they took 18 percent of a 150 ns settling run at tt)
xlclk_buf refl refc vdd vss sg13g2_buf_1
cref2_clock refl vss 5f ; the first tspc's clock pin, four 1 um gates at 0.13 um
rlclk lclk vss 100k

* bias pins of the blocks left out, as their reference diodes
xm_outbuf ib_outbuf ib_outbuf vss vss sg13_lv_nmos w=1u l=0.5u
xm_iq ib_iq ib_iq vss vss sg13_lv_nmos w=1u l=0.5u
xm_div ib_div ib_div vss vss sg13_lv_nmos w=2u l=0.13u
xm_c2c ib_c2c ib_c2c vss vss sg13_lv_nmos w=1.5u l=0.5u
xq_env ib_env ib_env vss vss npn13G2 Nx=1 selft=0
xm_comp ib_comp ib_comp vss vss sg13_lv_nmos w=1u l=0.5u

* outputs not modelled
rflag flag vss 100k
rout8p out8p vcc 100k
rout8n out8n vcc 100k
rip ip vcc 100k
rin in vcc 100k
rqp qp vcc 100k
rqn qn vcc 100k

* wire estimates
cw_refc refc vss 15f ; wire estimate
cw_fb fb vss 15f ; wire estimate
cw_vctrl vctrl vss 20f ; wire estimate
cw_injp injp vss 10f ; wire estimate
cw_injn injn vss 10f ; wire estimate
cw_delp delp vss 8f ; wire estimate
cw_deln deln vss 8f ; wire estimate
.ends lastide
