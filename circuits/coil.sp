.subckt coil a b ct
* winding halves
la a ma 0.1667n
ra ma ct 1.18 ; q 10 at 8 ghz with the substrate loss
lb mb b 0.1667n ; runs from the tap, so the coupled halves add
rb mb ct 1.18
kab la lb 0.5 ; 0.5 nh between a and b

* interwinding and oxide
cab a b 4f
coxa a sa 22f
coxb b sb 22f
coxc ct sc 10f

* substrate
rsuba sa 0 400
rsubb sb 0 400
rsubc sc 0 400
csuba sa 0 8f
csubb sb 0 8f
csubc sc 0 4f
.ends
