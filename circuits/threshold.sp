.subckt threshold env vth vcc vss

* zero-amplitude replica
xqrep vcc vcc base vss npn13G2 Nx=1 ; same bias point as the followers at zero swing
xrrep base vss vss rppd w=1u l=56u ; 14.6 kohm, 50 ua

* divider and average
xrtop env vth vss rhigh w=1u l=3.5u ; 5 kohm, 4 percent of env - base
xrbot vth base vss rhigh w=1u l=85u ; 120 kohm
xcavg vth vss cap_cmim w=52u l=52u ; 4 pf, 20 ns against the 4 ns reference period

cw_vth vth vss 10f ; wire estimate
cw_base base vss 5f ; wire estimate
.ends
