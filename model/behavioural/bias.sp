.subckt bias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp vcc vdd vss
b1 vdd ib_vco i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b2 vdd ib_outbuf i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b3 vdd ib_iq i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b4 vdd ib_div i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b5 vdd ib_c2c i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b6 vdd ib_delay i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b7 vdd ib_ref i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b8 vdd ib_pulse i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b9 vdd ib_env i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b10 vdd ib_comp i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
b11 vdd ib_cp i = 50u*(v(en,vss) > 0.6 ? 1 : 0)
.ends bias
