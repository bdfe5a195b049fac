phase detector reset width, sign and hold
vvdd vdd 0 {vdd}

* clocks, 250 mhz behind kit inverters
vref refs 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
vfb fbs 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
vlate fblates 0 pulse(0 {vdd} 1.3n 25p 25p 1.975n 4n)
xrefdrv refb refs vdd 0 sg13g2_inv_1
xref ref refb vdd 0 sg13g2_inv_1
xfbdrv fbb fbs vdd 0 sg13g2_inv_1
xfb fb fbb vdd 0 sg13g2_inv_1
xlatedrv fblateb fblates vdd 0 sg13g2_inv_1
xlate fblate fblateb vdd 0 sg13g2_inv_1
vrstl rstl 0 dc 0
vrsth rsths 0 dc 0
xrstdrv rsth rsths vdd 0 sg13g2_inv_1

* zero phase error, loaded by the pump and filter
xzero ref fb rstl up0 dn0 vdd 0 pfd
xpump0 up0 dn0 vctrl0 rstl vdd ibias0 vdd 0 charge_pump
ibias0 vdd ibias0 dc 50u
xfilter0 vctrl0 0 loop_filter

* ref 300 ps early
xearly ref fblate rstl up1 dn1 vdd 0 pfd
xpump1 up1 dn1 vctrl1 rstl vdd ibias1 vdd 0 charge_pump
ibias1 vdd ibias1 dc 50u
xfilter1 vctrl1 0 loop_filter

* held in reset
xhold ref fb rsth up2 dn2 vdd 0 pfd
xpump2 up2 dn2 vctrl2 rstl vdd ibias2 vdd 0 charge_pump
ibias2 vdd ibias2 dc 50u
xfilter2 vctrl2 0 loop_filter

.control
tran 2p 14n 0 5p
let half = v(vdd)[0]/2
set half = "$&half"
meas tran overlap trig v(up0) val=$half rise=3 targ v(up0) val=$half fall=3
meas tran dnwidth trig v(dn0) val=$half rise=3 targ v(dn0) val=$half fall=3
meas tran resetdelay trig v(xzero.both) val=$half rise=3 targ v(xzero.resetb) val=$half fall=3
meas tran upwide trig v(up1) val=$half rise=3 targ v(up1) val=$half fall=3
meas tran dnnarrow trig v(dn1) val=$half rise=3 targ v(dn1) val=$half fall=3
meas tran uphold max v(up2) from=2n to=14n
meas tran dnhold max v(dn2) from=2n to=14n
let gain_sign = (upwide - dnnarrow)/abs(upwide - dnnarrow)
let held = (uphold lt 0.1) and (dnhold lt 0.1)
let width_ps = overlap*1e12
let dn_width_ps = dnwidth*1e12
let delay_ps = resetdelay*1e12
let early_ps = (upwide - dnnarrow)*1e12
echo "reset_width_ps = $&width_ps"
echo "reset_width_dn_ps = $&dn_width_ps"
echo "reset_delay_ps = $&delay_ps"
echo "ref_early_300ps_up_minus_dn_ps = $&early_ps"
echo "pfd_gain_sign = $&gain_sign"
echo "rst_holds_low = $&held"
.endc
.end
