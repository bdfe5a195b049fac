.subckt comparator env vth flag clear en ibias vcc vdd vss
bset vss state i = 1m*((v(env,vss) < v(vth,vss)) && (v(state,vss) < 1.2) ? 1 : 0) - 1m*((v(clear,vss) > 0.6) && (v(state,vss) > 0) ? 1 : 0)
cstate state vss 50f
rstate state vss 1t
bflag flag vss v = v(vdd,vss)*(v(state,vss) > 0.6 ? 1 : 0)
rbias ibias vss 12k
.ends comparator
