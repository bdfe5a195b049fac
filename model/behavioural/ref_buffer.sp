.subckt ref_buffer ref refp refn refc en ibias vcc vdd vss
brefc refc vss v = v(vdd,vss)/2*(1 + tanh((v(ref,vss) - v(vdd,vss)/2)/0.05))
rrefc refc vss 1meg
brefp refp vss v = v(vcc,vss) - 0.15 + 0.15*tanh((v(ref,vss) - v(vdd,vss)/2)/0.03)
brefn refn vss v = v(vcc,vss) - 0.15 - 0.15*tanh((v(ref,vss) - v(vdd,vss)/2)/0.03)
rbias ibias vss 12k
.ends ref_buffer
