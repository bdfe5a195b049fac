.subckt delay_line inp inn outp outn d0 d1 d2 d3 d4 d5 en ibias vcc vss
.param tau0=60p step=3.6p
bcode code vss v = (v(d0,vss)>0.6)+2*(v(d1,vss)>0.6)+4*(v(d2,vss)>0.6)+8*(v(d3,vss)>0.6)+16*(v(d4,vss)>0.6)+32*(v(d5,vss)>0.6)
bcharge vss slow i = (v(inp,inn) - v(slow,vss))/(({tau0} + {step}*v(code,vss))/1p)
cslow slow vss 1p
boutp outp vss v = v(vcc,vss) - 0.15 + 0.15*tanh(v(slow,vss)/0.02)
boutn outn vss v = v(vcc,vss) - 0.15 - 0.15*tanh(v(slow,vss)/0.02)
rbias ibias vss 12k
.ends delay_line
