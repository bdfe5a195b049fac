.subckt threshold env vth vcc vss
rav env avg 100k
cav avg vss 2p
bth vth vss v = 0.96*v(avg,vss)
.ends threshold
