.subckt threshold vth en vdd vss
bth vth vss v = 0.245*v(vdd,vss)*(v(en,vss) > 0.6 ? 1 : 0)
.ends threshold
