.subckt pfd ref fb rst up dn vdd vss
ain [ref fb rst] [refd fbd rstd] cmosin
aup one refd null clear upd upd_n flop
adn one fbd null clear dnd dnd_n flop
aand [upd dnd] both and
aor [both rstd] clear or
aone one high
aout [upd dnd] [up dn] cmosout
.model cmosin adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=40p set_delay=1p reset_delay=40p rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=100p fall_delay=20p)
.model or d_or(rise_delay=20p fall_delay=20p)
.model high d_pullup
.model cmosout dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pfd
