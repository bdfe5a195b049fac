.subckt divider c2 rst fb vdd vss
* The three tspc stages as toggles, with the clock-to-output delays that the bench measures on the
* transistor chain at this corner (parameters tspc1, tspc2 and tspc3). The last stage keeps the
* tspc's own kit inverter, so the pfd sees a real edge.
abridge [c2 rst] [clk rstd] cmos_in
a1 q1_n clk null rstd q1 q1_n stage1
a2 q2_n q1 null rstd q2 q2_n stage2
a3 q3_n q2 null rstd q3 q3_n stage3
adrive [q3_n] [qb] cmos_out
xout fb qb vdd vss sg13g2_inv_2
cw_out fb vss 3f ; wire estimate

.model cmos_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model stage1 d_dff(clk_delay={tspc1} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model stage2 d_dff(clk_delay={tspc2} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model stage3 d_dff(clk_delay={tspc3} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model cmos_out dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.ends
