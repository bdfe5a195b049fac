quadrature of the i/q divider behind the output buffer
.param fin=8g
.csparam fin={fin}

* supplies and bias
* the supplies ramp from zero under uic, because the operating point of the self-heating npn fails to converge for
* some mismatch draws
vvcc vcc 0 pwl(0 0 2n {vcc})
vvdd vdd 0 pwl(0 0 2n {vdd})
ven en 0 {vdd}
iib_buffer vdd ibias_buffer 50u
iib_divider vdd ibias_divider 50u

* reset pulse through a kit inverter
* the pulse is short and comes after the npn temperatures have settled, because a held reset heats one side of each
* pair and the self-heating then skews the duty cycle for several thermal time constants
vrst_in rst_in 0 pulse({vdd} 0 20n 30p 30p 0.2n 1u)
xrst_driver rst rst_in vdd 0 sg13g2_inv_1

* tank, 125 ohm per side
vtank_p tank_p 0 sin({vcc} 0.4 {fin} 0 0 0)
vtank_n tank_n 0 sin({vcc} 0.4 {fin} 0 0 180)
rtank_p tank_p tp 125
rtank_n tank_n tn 125

* blocks
xbuffer tp tn outp outn dp dn en ibias_buffer vcc 0 output_buffer
xdivider dp dn ip in qp qn rst en ibias_divider vcc 0 iq_divider

* loads
cout_p outp 0 100f ; output route estimate
cout_n outn 0 100f ; output route estimate
cl_ip ip 0 65f ; cml_divider input 15 ff and route 50 ff, estimates
cl_in in 0 65f ; cml_divider input 15 ff and route 50 ff, estimates
cl_qp qp 0 65f ; cml_divider input 15 ff and route 50 ff, estimates
cl_qn qn 0 65f ; cml_divider input 15 ff and route 50 ff, estimates

.control
* window of 20 input cycles, starting 24 input cycles after the reset is released
let start = 20.26e-9+24/fin
let stop = start+20/fin
tran 0.5p $&stop $&start 1p uic
set wr_singlescale
set wr_vecnames
wrdata quadrature.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
