output buffer driven by the tank and loaded by the i/q divider
.param fin=8g

* supplies and bias
vvcc vcc 0 {vcc}
vvcc_divider vcc_divider 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
iib_buffer vdd ibias 50u
iib_divider vdd ibias_divider 50u

* divider reset through a kit inverter
vrst_in rst_in 0 pulse({vdd} 0 0.1n 30p 30p 0.2n 1u)
xrst_driver rst rst_in vdd 0 sg13g2_inv_1

* tank, 125 ohm per side
vtank_p tank_p 0 dc {vcc} ac 1 sin({vcc} 0.4 {fin} 0 0 0)
vtank_n tank_n 0 dc {vcc} ac 1 180 sin({vcc} 0.4 {fin} 0 0 180)
rtank_p tank_p inp 125
rtank_n tank_n inn 125

* device under test
xbuffer inp inn outp outn dp dn en ibias vcc 0 output_buffer

* loads
cout_p outp 0 100f ; output route estimate
cout_n outn 0 100f ; output route estimate
xdivider dp dn ip in qp qn rst en ibias_divider vcc_divider 0 iq_divider
cl_ip ip 0 65f ; cml_divider input and route estimate
cl_in in 0 65f ; cml_divider input and route estimate
cl_qp qp 0 65f ; cml_divider input and route estimate
cl_qn qn 0 65f ; cml_divider input and route estimate

.control
op
let ibias_v = v(ibias)
let vb_v = v(xbuffer.vb)
echo "ibias_v = $&ibias_v"
echo "vb_v = $&vb_v"

* input capacitance per side in differential drive
ac lin 3 7.84g 8.16g
let cin = imag(-i(vtank_p)/v(inp))/(2*pi*frequency)
meas ac cin_ff find cin at=8g
let cin_ff = cin_ff*1e15
echo "cin_ff = $&cin_ff"

tran 0.5p 4n 0 0.5p
let drive = v(dp)-v(dn)
let output = v(outp)-v(outn)

* duty of dp - dn over two spans of 16 cycles
meas tran rise1 when drive=0 rise=12
meas tran rise2 when drive=0 rise=28
meas tran fall1 when drive=0 fall=12
meas tran fall2 when drive=0 fall=28
let period = (rise2-rise1)/16
let high1 = fall1-rise1
let high2 = fall2-rise2
if high1 < 0
  let high1 = high1+period
end
if high2 < 0
  let high2 = high2+period
end
let duty_error_pct = 100*((high1+high2)/2/period-0.5)
echo "duty_error_pct = $&duty_error_pct"

* swings, headroom and supply
meas tran drive_max max drive from=2n to=4n
meas tran drive_min min drive from=2n to=4n
meas tran output_max max output from=2n to=4n
meas tran output_min min output from=2n to=4n
let vbc_output = v(xbuffer.xp)-v(outn)
let vbc_drive = v(xbuffer.xp)-v(dn)
meas tran vbc_output_max max vbc_output from=2n to=4n
meas tran vbc_drive_max max vbc_drive from=2n to=4n
meas tran tail_output_min min v(xbuffer.eo) from=2n to=4n
meas tran tail_drive_min min v(xbuffer.ed) from=2n to=4n
meas tran ivcc_buffer avg i(vvcc) from=2n to=4n
let icc_ma = -1000*ivcc_buffer
echo "icc_ma = $&icc_ma"
let drive_pp = drive_max-drive_min
let output_pp = output_max-output_min
echo "drive_pp = $&drive_pp"
echo "output_pp = $&output_pp"
.endc
.end
