.subckt comparator env vth flag clear en ibias vcc vdd vss
* env's level is sampled while clear is high, and a dip deeper than 0.010 vth below it sets the flag
blevel vss level i = 1m*(v(clear,vss) > 0.6 ? v(env,vss) - v(level,vss) : 0)
clevel level vss 50f
rlevel level vss 1t
bset vss state i = 1m*((v(env,vss) < v(level,vss) - 0.010*v(vth,vss)) && (v(clear,vss) < 0.6) && (v(state,vss) < 1.2) ? 1 : 0) - 1m*((v(clear,vss) > 0.6) && (v(state,vss) > 0) ? 1 : 0)
cstate state vss 50f
rstate state vss 1t
bflag flag vss v = v(vdd,vss)*(v(state,vss) > 0.6 ? 1 : 0)
.ends comparator
