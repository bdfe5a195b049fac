.subckt loop_filter vctrl vss

* series zero
xr1 vctrl nz vss rppd w=2u l=57.8u ; 7.5 kohm at typical, 2 um wide for matching and low 1/f

* integrating capacitor
xc1a nz vss cap_cmim w=66.4u l=66.4u ; four of 6.62 pf make c1 26.5 pf within the 75 um side limit
xc1b nz vss cap_cmim w=66.4u l=66.4u
xc1c nz vss cap_cmim w=66.4u l=66.4u
xc1d nz vss cap_cmim w=66.4u l=66.4u

* ripple pole
xc2 vctrl vss cap_cmim w=33.1u l=33.1u ; 1.65 pf, with cw_vctrl makes c2 1.7 pf
cw_vctrl vctrl vss 50f ; wire estimate
cw_nz nz vss 20f ; wire estimate
.ends
