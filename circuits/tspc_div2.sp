.subckt tspc_div2 clk rst out vdd vss
xrinv rstb rst vdd vss sg13g2_inv_1

* input stage, d is qb
xm1 a qb vdd vdd sg13_lv_pmos w=1u l=0.13u ; stacked pmos, 2 GHz at slow
xm2 x clk a vdd sg13_lv_pmos w=1u l=0.13u
xm3 x qb b vss sg13_lv_nmos w=0.5u l=0.13u ; weak, x only needs to fall within half a cycle
xm3r b rstb vss vss sg13_lv_nmos w=1u l=0.13u ; wider than xm3 to keep the stack fast

* precharge stage
xm4 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge within half a 2 GHz cycle
xm5 y x c vss sg13_lv_nmos w=1u l=0.13u ; evaluate stack, minimum length
xm6 c clk vss vss sg13_lv_nmos w=1u l=0.13u

* output latch
xm7 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives qb and the output inverter
xm8 qb clk e vss sg13_lv_nmos w=1u l=0.13u
xm9 e y f vss sg13_lv_nmos w=1u l=0.13u
xm9r f rstb vss vss sg13_lv_nmos w=1.5u l=0.13u ; third in the stack, so wider

* reset
* x is held high as well as qb, so that a release while clk is high waits for the next rising edge
xmxr x rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static hold only
xmqr qb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

xout out qb vdd vss sg13g2_inv_2 ; next stage clock or the pfd flip-flop and 10 fF

cw_x x vss 1f ; wire estimate
cw_y y vss 1f ; wire estimate
cw_qb qb vss 1f ; wire estimate
cw_out out vss 3f ; wire estimate
.ends
