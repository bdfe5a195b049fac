.subckt iq_divider inp inn ip in qp qn rst en ibias vcc vss
* johnson pair: i takes not q on rising clock, q takes i on falling clock
bdiff diff vss v = v(inp,inn)
aclk [diff] [clk] cmlin
arst [rst] [rstd] cmosin
ainv clk clkb inverter
ai qq_n clk null rstd qi qi_n flop
aq qi clkb null rstd qq qq_n flop
aout [qi qq] [ia qa] cmlout
bip ip vss v = v(vcc,vss) - 0.15 + 0.3*(v(ia,vss) - 0.5)
bin in vss v = v(vcc,vss) - 0.15 - 0.3*(v(ia,vss) - 0.5)
bqp qp vss v = v(vcc,vss) - 0.15 + 0.3*(v(qa,vss) - 0.5)
bqn qn vss v = v(vcc,vss) - 0.15 - 0.3*(v(qa,vss) - 0.5)
rbias ibias vss 12k
.model cmlin adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model cmosin adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=8p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model cmlout dac_bridge(out_low=0 out_high=1 t_rise=15p t_fall=15p)
.ends iq_divider
