lastide vco bias points, swing and supply current at code 15
.include $ROOT/circuits/coil.sp
.param enable=1

* supplies and bias
vvcc vcc 0 {vcc}
vvcc_tank ct 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd*enable}
ibias vdd ibias 50u
vvctrl vctrl 0 {vdd/2}

* tank at code 15
xcoil tp tn ct coil
xvco tp tn vctrl injp injn en ibias vcc 0 vco
xbank tp tn b0 b1 b2 b3 b4 vdd 0 cap_bank
vcode_on a_on 0 0
vcode_off a_off 0 {vdd}
xinv0 b0 a_on vdd 0 sg13g2_inv_1
xinv1 b1 a_on vdd 0 sg13g2_inv_1
xinv2 b2 a_on vdd 0 sg13g2_inv_1
xinv3 b3 a_on vdd 0 sg13g2_inv_1
xinv4 b4 a_off vdd 0 sg13g2_inv_1
cbuf_p tp 0 60f ; output_buffer input, estimate
cbuf_n tn 0 60f ; output_buffer input, estimate
cenv_p tp 0 20f ; envelope_detector input, estimate
cenv_n tn 0 20f ; envelope_detector input, estimate
cinj_p injp 0 20f ; pulse_generator collector, estimate
cinj_n injn 0 20f ; pulse_generator collector, estimate
ikick tp tn pulse(0 1m 0 10p 10p 20p 1)

.control
option method=trap
tran 0.625p 4n 0 0.625p

* settled window
let vdiff = v(tp) - v(tn)
let vbc1 = v(xvco.b1) - v(tp)
let vgs_var = v(xvco.vg) - v(xvco.sp)
let vds_sw4 = v(xbank.x4p)
let itank = -i(vvcc_tank)
let ibias_branch = -i(vvcc)
meas tran tank_ma avg itank from=3n to=4n
meas tran bias_ma avg ibias_branch from=3n to=4n
meas tran swing_diff_pk max vdiff from=3n to=4n
meas tran tp_max max v(tp) from=3n to=4n
meas tran tp_min min v(tp) from=3n to=4n
meas tran tail_min min v(xvco.tail) from=3n to=4n
meas tran tail_avg avg v(xvco.tail) from=3n to=4n
meas tran vbc_core_max max vbc1 from=3n to=4n
meas tran base_avg avg v(xvco.b1) from=3n to=4n
meas tran var_gate_sd_max max vgs_var from=3n to=4n
meas tran var_sd_max max v(xvco.sp) from=3n to=4n
meas tran var_sd_min min v(xvco.sp) from=3n to=4n
meas tran sw4_drain_max max vds_sw4 from=3n to=4n
meas tran sw4_drain_min min vds_sw4 from=3n to=4n
meas tran t1 when v(tp)=v(tn) rise=1 td=3n
meas tran t2 when v(tp)=v(tn) rise=5 td=3n
let fosc_ghz = 4e-9/(t2 - t1)
let tank_ma = 1000*tank_ma
let bias_ma = 1000*bias_ma
let supply_ma = tank_ma + bias_ma
let power_mw = supply_ma*v(vcc)[0]
let vbias_pin = v(ibias)[0]
let vb_bias = v(xvco.vb)[0]
let vg_bias = v(xvco.vg)[0]
echo "fosc_ghz = $&fosc_ghz"
echo "tail_ma = $&tank_ma"
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
echo "swing_diff_pk_v = $&swing_diff_pk"
echo "tp_max_v = $&tp_max"
echo "tp_min_v = $&tp_min"
echo "tail_min_v = $&tail_min"
echo "tail_avg_v = $&tail_avg"
echo "vbc_core_max_v = $&vbc_core_max"
echo "base_avg_v = $&base_avg"
echo "vb_bias_v = $&vb_bias"
echo "vg_bias_v = $&vg_bias"
echo "ibias_pin_v = $&vbias_pin"
echo "varactor_gate_sd_max_v = $&var_gate_sd_max"
echo "varactor_sd_min_v = $&var_sd_min"
echo "varactor_sd_max_v = $&var_sd_max"
echo "switch4_drain_min_v = $&sw4_drain_min"
echo "switch4_drain_max_v = $&sw4_drain_max"

* standby
alterparam enable = 0
reset
op
let standby_ua = -1e6*(i(vvcc) + i(vvcc_tank))
let tail_off = v(xvco.tail)
echo "standby_ua = $&standby_ua"
.endc
.end
