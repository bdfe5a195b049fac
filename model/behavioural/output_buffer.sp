.subckt output_buffer inp inn outp outn dp dn en ibias vcc vss
boutp outp vss v = v(vcc,vss) - 0.15 + 0.15*tanh(v(inp,inn)/0.1)
boutn outn vss v = v(vcc,vss) - 0.15 - 0.15*tanh(v(inp,inn)/0.1)
bdp dp vss v = v(vcc,vss) - 0.15 + 0.15*tanh(v(inp,inn)/0.1)
bdn dn vss v = v(vcc,vss) - 0.15 - 0.15*tanh(v(inp,inn)/0.1)
rbias ibias vss 12k
.ends output_buffer
