.subckt tspc_div2 clk rst out vdd vss
ain [clk rst] [clkd rstd] cmosin
aq q_n clkd null rstd q q_n flop
aout [q] [out] cmosout
.model cmosin adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=40p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model cmosout dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends tspc_div2
