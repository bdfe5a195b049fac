.subckt vco tp tn vctrl injp injn en ibias vcc vss
.param gneg=12m swing=0.25 cfix=0.58p cvar=0.033p kinj=9.65
* tank loss is the coil's; this cell adds the active pair, varactor and injection pair
bneg tp tn i = -{gneg}*{swing}*tanh((v(tp)-v(tn))/{swing})*(v(en,vss) > 0.6 ? 1 : 0)
cfix tp tn {cfix}
cvar tp tn c = '{cvar}*(1 - 0.8*tanh((v(vctrl,vss) - 0.6)/0.6))'

* injection pair: conductance proportional to the pulse current, held near 0.6 V
vhold hold vss 0.6
rhold hold injp 50
rholdn hold injn 50
binj tp tn i = {kinj}*max((v(hold,vss) - v(injp,vss))/50, 0)*(v(tp)-v(tn))

rbias ibias vss 12k
rleak tp vss 1g
rleakn tn vss 1g
.ends vco
