.subckt charge_pump up dn vctrl preset en ibias vdd vss
.param icp=400u
* nothing is pumped until ready, as in the circuit, whose up and down currents come on 106 to 167 ns
* after en (run Z, pump enable testbench): the rc reaches mid supply about 130 ns after en rises
rready en ready 188k
cready ready vss 1p
bpump vss vctrl i = {icp}*((v(up,vss) > 0.6) - (v(dn,vss) > 0.6))*(v(en,vss) > 0.6 ? 1 : 0)*(v(ready,vss) > 0.6 ? 1 : 0)
bpreset vctrl vss i = (v(preset,vss) > 0.6 ? 1m : 0)*(v(vctrl,vss) - v(vdd,vss)/2)
rbias ibias vss 12k
.ends charge_pump
