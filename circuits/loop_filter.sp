.subckt loop_filter vctrl vss

* series zero
* r, c1 and the pump's 10 units were chosen together on the measured node impedance and pump
* gain: 12 c1 plates put the zero far enough below the crossover for about 57 degrees or more over
* kvco 200 to 450 mhz/v at tt, slow and fast, and r sets the crossover near 3.2 mhz in the middle
* of that range.
xr1 vctrl nz vss rppd w=2u l=24.5u ; 3.2 kohm at typical, 2 um wide for matching and low 1/f

* integrating capacitor
xc1a nz vss cap_cmim w=66.4u l=66.4u ; twelve of 6.62 pf make c1 79.4 pf within the 75 um side limit
xc1b nz vss cap_cmim w=66.4u l=66.4u
xc1c nz vss cap_cmim w=66.4u l=66.4u
xc1d nz vss cap_cmim w=66.4u l=66.4u
xc1e nz vss cap_cmim w=66.4u l=66.4u
xc1f nz vss cap_cmim w=66.4u l=66.4u
xc1g nz vss cap_cmim w=66.4u l=66.4u
xc1h nz vss cap_cmim w=66.4u l=66.4u
xc1i nz vss cap_cmim w=66.4u l=66.4u
xc1j nz vss cap_cmim w=66.4u l=66.4u
xc1k nz vss cap_cmim w=66.4u l=66.4u
xc1l nz vss cap_cmim w=66.4u l=66.4u

* ripple pole
* kept at its first size, because the vctrl ripple at the reference rate scales with the node's
* capacitance and the pump now carries 10 units
xc2 vctrl vss cap_cmim w=33.1u l=33.1u ; 1.65 pf, with cw_vctrl makes c2 1.7 pf, the pump and varactor feed add about 1.2 pf
cw_vctrl vctrl vss 50f ; wire estimate
cw_nz nz vss 60f ; wire estimate, three times the first cut's for the larger c1
.ends
