pfd and pump standby operating point, hot and at high supply
.temp 125
.param vdd=1.26 vcc=1.575
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* en low, pfd held, preset on, as the logic leaves them in standby
venin enin 0 dc {vdd}
xendrv en enin vdd 0 sg13g2_inv_1
vprein prein 0 dc 0
xpredrv preset prein vdd 0 sg13g2_inv_1
vrstin rstin 0 dc 0
xrstdrv rst rstin vdd 0 sg13g2_inv_1

xbias en ib1 ib2 ib3 ib4 ib5 ib6 ibref ib8 ib9 ib10 ibcp vcc vdd 0 bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xload4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xload5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
xload6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u
xload8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=1u
xload9 ib9 ib9 0 0 sg13_lv_nmos w=2u l=1u
xload10 ib10 ib10 0 0 sg13_lv_nmos w=2u l=1u

* reference kept running in standby, fb stopped
vrefsrc refsrc 0 dc 0
rrefsrc refsrc ref 50
xrefbuf ref refp refn refc en ibref vcc vdd 0 ref_buffer
crefp refp 0 40f
crefn refn 0 40f
vdivin divin 0 dc 0
xdivdrv divrst divin vdd 0 sg13g2_inv_1
vclkin clkin 0 dc 0
xclkbuf clk clkin vdd 0 sg13g2_inv_2
xdiv clk divrst fb vdd 0 tspc_div2

xpfd refc fb rst up dn vdd 0 pfd
xpump up dn vctrl preset en ibcp vdd 0 charge_pump
xfilter vctrl 0 loop_filter

.control
op
let highest = 0
let lowest = 0
foreach node bc bn bp bpr br brn brp cn cnd cp cpd dbot dna dndg dng dnl dnn dtop enb fna fpa fpt ft gn gp gpb idle mid presetb rep sc sna snb snt spb spr spt sr srn srp ssn upa updg upg upn vcn vcp
  let value = v(xpump.$node)
  if value > highest
    let highest = value
  end
  if value < lowest
    let lowest = value
  end
end
foreach node dnb high resetb upb
  let value = v(xpfd.$node)
  if value > highest
    let highest = value
  end
  if value < lowest
    let lowest = value
  end
end
foreach node up dn vctrl ibcp en preset rst refc fb vdd
  let value = v($node)
  if value > highest
    let highest = value
  end
  if value < lowest
    let lowest = value
  end
end
let across = highest - lowest
let pump_current = -i(vvdd)
echo "standby_node_max_v = $&highest"
echo "standby_node_min_v = $&lowest"
echo "standby_lv_max_v = $&across"
echo "standby_vctrl_v = $&v(vctrl)"
echo "standby_up_v = $&v(up)"
echo "standby_dn_v = $&v(dn)"
.endc
.end
