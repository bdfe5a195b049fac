.subckt threshold env vth vcc vss

* zero-swing replica
xqrep vcc vcc base vss npn13G2 Nx=1 selft=0 ; follower with its base at the tank's dc level
xrrep base vss vss rppd w=1u l=56u ; 14.6 kohm, 50 ua

* divider and average
* vth sits 3 percent of (env - base) below env, so the depth scales with the tank swing while
* vcc and most of vbe cancel. rsil in the lower leg tilts the ratio by about -260 ppm/k. the
* detector's dip capture alone would ask for -570 ppm/k, but the comparator also gets more
* sensitive when hot, and that slope flagged smaller dips at 125 c than at 27 c.
xrtop env vth vss rhigh w=1u l=2.22u ; 3.4 kohm
xrbot vth mid vss rhigh w=1u l=71.7u ; 101 kohm
xrsil mid base vss rsil w=0.5u l=385u ; 5.3 kohm, 5 percent of the lower leg
xcavg vth vss cap_cmim w=63u l=63u ; 6 pf, 20 ns against the 4 ns reference period

cw_vth vth vss 10f ; wire estimate
cw_mid mid vss 10f ; wire estimate
cw_base base vss 5f ; wire estimate
.ends
