i/q and cml dividers in standby at 125 c, vcc 1.575 v and vdd 1.26 v
.temp 125

* supplies, en low
vvcc vcc 0 1.575
vvdd vdd 0 1.26
ven en 0 0
vrst rst 0 0

* bias block
xbias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp vcc vdd 0 bias
xspare ib_spare ib_spare 0 0 sg13_lv_nmos w=7u l=0.5u ; sinks the unused outputs
vspare_vco ib_vco ib_spare 0
vspare_delay ib_delay ib_spare 0
vspare_ref ib_ref ib_spare 0
vspare_pulse ib_pulse ib_spare 0
vspare_env ib_env ib_spare 0
vspare_comp ib_comp ib_spare 0
vspare_cp ib_cp ib_spare 0

* tank at rest on vcc, 125 ohm per side
rtank_p vcc tp 125
rtank_n vcc tn 125

* output buffer, dividers and the i load
xbuffer tp tn outp outn dp dn en ib_outbuf vcc 0 output_buffer
xdivider dp dn ip in qp qn rst en ib_iq vcc 0 iq_divider
xdiv ip in d2p d2n rst en ib_div vcc 0 cml_divider
xc2c d2p d2n c2 en ib_c2c vcc vdd 0 cml_to_cmos
xdiv4 c2 rst c4 vdd 0 tspc_div2
cout_p outp 0 100f ; output route estimate
cout_n outn 0 100f ; output route estimate
cw_ip ip 0 10f ; wire estimate, as cw_ip in lastide
cw_in in 0 10f ; wire estimate, as cw_in in lastide

.control
* reset low, then held
op
let icc_ua = -1e6*i(vvcc)
echo "standby_icc_ua = $&icc_ua"
echo "nodes rst low"
print all
alter vrst dc = 1.26
op
let icc_ua = -1e6*i(vvcc)
echo "standby_icc_rst_ua = $&icc_ua"
echo "nodes rst high"
print all
.endc
.end
