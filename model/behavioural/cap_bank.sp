.subckt cap_bank tp tn b0 b1 b2 b3 b4 vdd vss
.param unit=8f
cbank tp tn c = '{unit}*(0.01 + (v(b0,vss)>0.6) + 2*(v(b1,vss)>0.6) + 4*(v(b2,vss)>0.6) + 8*(v(b3,vss)>0.6) + 16*(v(b4,vss)>0.6))'
.ends cap_bank
