.subckt threshold vth en vdd vss

* replica of the comparator's self-biased stage
xenb enb en vdd vss sg13g2_inv_1
xmrail rail enb vdd vdd sg13_lv_pmos w=6u l=0.13u ; same drop as the comparator's supply switch
xn level level vss vss sg13_lv_nmos w=6u l=0.13u ; as the comparator's xn2
xp level level rail rail sg13_lv_pmos w=12u l=0.13u ; as the comparator's xp2

* divider
* rsil rises and rhigh falls with temperature, so vth falls about 0.27 %/k with a level that
* is nearly flat, as the amplified dip does
xrsil level vth vss rsil w=0.5u l=385u ; 5.3 kohm
xrhigh vth vss vss rhigh w=1u l=3.9u ; 5.3 kohm
xcvth vth vss cap_cmim w=20u l=20u ; 0.6 pf against the comparator's step switch

cw_level level vss 5f ; wire estimate
cw_vth vth vss 10f ; wire estimate
.ends
