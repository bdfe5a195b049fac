.subckt cml_divider inp inn outp outn rst en ibias vcc vss
* bias reference
* ibias sets the gate bias of the tails and, through the clock resistors, of the clock switches, so
* the switch pair and the tail copy this self-cascoded stack at 8 times its current
xmref ibias ibias tap vss sg13_lv_nmos w=2u l=0.13u ; 50 uA, keeps ibias below 0.95 V at slow
xmrefb tap ibias sen vss sg13_lv_nmos w=2u l=0.5u ; triode foot
xmen sen en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ; en switch for every path

* clock coupling
* the clock is ac-coupled so the switch gates sit near 0.75 V instead of one vbe below vcc, which
* leaves the tail in saturation at the fast corner
* the coupling needs about 1 ns to remove an offset, so rst must stay high a few nanoseconds after a
* static clock starts toggling, because an offset at the gates makes the divider skip edges
xcckp inp cgp cap_cmim w=12u l=12u ; 0.22 pF, 0.9 of the swing reaches the gates
xcckn inn cgn cap_cmim w=12u l=12u
xrckp ibias cgp vss rhigh w=0.5u l=1.1u ; 3.5k, 0.8 ns to settle an offset
xrckn ibias cgn vss rhigh w=0.5u l=1.1u

* master latch
xrmp vcc mp vss rppd w=1u l=2.6u ; 710 ohm, swing about 0.25 V
xrmn vcc mn vss rppd w=1u l=2.6u
xqms1 mn outn ems vss npn13G2 Nx=1 selft=0 ; one emitter for 0.33 mA, npn13g2_tt ic=0.32m ft 198 GHz
xqms2 mp outp ems vss npn13G2 Nx=1 selft=0
xqmh1 mn mp emh vss npn13G2 Nx=1 selft=0
xqmh2 mp mn emh vss npn13G2 Nx=1 selft=0
xmms ems cgp csm vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 8 x xmref, the on switch carries the tail at xmref's vgs
xmmh emh cgn csm vss sg13_lv_nmos w=16u l=0.13u ng=8
xmmt csm ibias sen vss sg13_lv_nmos w=16u l=0.5u ng=4 ; 8 x foot

* slave latch
xrsp vcc outp vss rppd w=1u l=2.6u
xrsn vcc outn vss rppd w=1u l=2.6u
xqss1 outn mp ess vss npn13G2 Nx=1 selft=0
xqss2 outp mn ess vss npn13G2 Nx=1 selft=0
xqsh1 outn outp esh vss npn13G2 Nx=1 selft=0
xqsh2 outp outn esh vss npn13G2 Nx=1 selft=0
xmss ess cgn css vss sg13_lv_nmos w=16u l=0.13u ng=8
xmsh esh cgp css vss sg13_lv_nmos w=16u l=0.13u ng=8
xmst css ibias sen vss sg13_lv_nmos w=16u l=0.5u ng=4

* reset
* rst at 1.2 V outruns both clock switches and takes the whole tail, so each latch is forced
* through its own reset transistor whatever the clock does
xqmr mn vcc emr vss npn13G2 Nx=1 selft=0 ; base at vcc keeps the foot switch below 1 V
xmmr emr rst csm vss sg13_lv_nmos w=16u l=0.13u ng=8 ; as a clock switch, wins by its 1.2 V gate
xqsr outn vcc esr vss npn13G2 Nx=1 selft=0
xmsr esr rst css vss sg13_lv_nmos w=16u l=0.13u ng=8

* standby pull-downs
* with en low every emitter floats to within a leakage vbe of vcc, which is more than 1.32 v on the lv drains at
* 125 c. each pull-down sinks about a microamp, enough to set a real vbe, because the npn bases stay at vcc.
xren_top vcc off vss rhigh w=0.5u l=44u ; about 120 kohm, keeps off near vcc/2
xren_bottom off vss vss rhigh w=0.5u l=44u ; matches xren_top
xmoff off en vss vss sg13_lv_nmos w=0.5u l=0.13u ; pulls off low when en is high
xmpd_ms ems off vss vss sg13_lv_nmos w=0.15u l=10u ; long, about 1 ua
xmpd_mh emh off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ms
xmpd_ss ess off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ms
xmpd_sh esh off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ms
xmpd_mr emr off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ms
xmpd_sr esr off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ms

cw_mp mp vss 3f ; wire estimate
cw_mn mn vss 3f ; wire estimate
cw_cgp cgp vss 3f ; wire estimate
cw_cgn cgn vss 3f ; wire estimate
cw_csm csm vss 2f ; wire estimate
cw_css css vss 2f ; wire estimate
cw_outp outp vss 10f ; wire estimate
cw_outn outn vss 10f ; wire estimate
.ends
