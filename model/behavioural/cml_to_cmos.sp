.subckt cml_to_cmos inp inn out en ibias vcc vdd vss
bout out vss v = v(vdd,vss)/2*(1 + tanh(v(inp,inn)/0.05))
rbias ibias vss 12k
.ends cml_to_cmos
