.subckt charge_pump up dn vctrl preset en ibias vdd vss
.param icp=400u
bpump vss vctrl i = {icp}*((v(up,vss) > 0.6) - (v(dn,vss) > 0.6))*(v(en,vss) > 0.6 ? 1 : 0)
bpreset vctrl vss i = (v(preset,vss) > 0.6 ? 1m : 0)*(v(vctrl,vss) - v(vdd,vss)/2)
rbias ibias vss 12k
.ends charge_pump
