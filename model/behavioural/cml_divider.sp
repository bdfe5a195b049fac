.subckt cml_divider inp inn outp outn rst en ibias vcc vss
bdiff diff vss v = v(inp,inn)
aclk [diff] [clk] cmlin
arst [rst] [rstd] cmosin
aq q_n clk null rstd q q_n flop
aout [q] [qa] cmlout
boutp outp vss v = v(vcc,vss) - 0.15 + 0.3*(v(qa,vss) - 0.5)
boutn outn vss v = v(vcc,vss) - 0.15 - 0.3*(v(qa,vss) - 0.5)
rbias ibias vss 12k
.model cmlin adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model cmosin adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=15p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model cmlout dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.ends cml_divider
