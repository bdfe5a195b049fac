.subckt pulse_generator inp inn injp injn en ibias vcc vss
.param width=20p current=2m
ba a vss v = 0.5*(1 + tanh(v(inp,inn)/0.03))
rdel a b 1k
cdel b vss {width/1k/0.693}
bgate g vss v = max(0, v(a,vss) - 0.5)*2*max(0, 0.5 - v(b,vss))*2
bsink injp vss i = {current}*min(1, v(g,vss))*(v(en,vss) > 0.6 ? 1 : 0)
bsinkn injn vss i = {current}*(1 - min(1, v(g,vss)))*(v(en,vss) > 0.6 ? 1 : 0)
rbias ibias vss 12k
.ends pulse_generator
