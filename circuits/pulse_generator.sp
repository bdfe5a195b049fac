.subckt pulse_generator inp inn injp injn en ibias vcc vss
* enable
xr_enu vcc enb vss rppd w=0.5u l=40u ; enb high near 0.8 vcc, under the 1.32 v gate limit
xr_end enb vss vss rppd w=0.5u l=160u
xm_eninv enb en vss vss sg13_lv_nmos w=1u l=0.13u
xm_off ibias enb vss vss sg13_lv_nmos w=2u l=0.13u

* bias mirror
xm_ref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u
xm_ta ta ibias vss vss sg13_lv_nmos w=2u l=0.5u m=7 ; 0.35 ma delay stage
xm_to to ibias vss vss sg13_lv_nmos w=2u l=0.5u m=40 ; 2 ma injection, ptat with ibias so gm and gamma hold
xm_tr vref ibias vss vss sg13_lv_nmos w=2u l=0.5u
xm_fa ea ibias vss vss sg13_lv_nmos w=2u l=0.5u
xm_fd ed ibias vss vss sg13_lv_nmos w=2u l=0.5u
xm_fr er ibias vss vss sg13_lv_nmos w=2u l=0.5u
xm_bleed injp ibias vss vss sg13_lv_nmos w=2u l=0.5u ; 50 ua holds injp near its pulse level between pulses

* cml midpoint
xr_ref vcc vref vss rppd w=0.5u l=5.4u ; 50 ua gives vcc - 0.15 v, tracking the cml swing
xc_ref vref vss cap_cmim w=10u l=10u

* delayed copy of the input
xqa1 dn inp ta vss npn13G2 Nx=1 selft=0
xqa2 dp inn ta vss npn13G2 Nx=1 selft=0
xr_a1 vcc dn vss rppd w=1u l=3.5u ; 950 ohm with its parasitics sets the pulse width
xr_a2 vcc dp vss rppd w=1u l=3.5u
cw_dp dp vss 5f ; wire estimate
cw_dn dn vss 5f ; wire estimate

* level shift by 0.55 vbe
* The divider hangs between each input and its own follower, so both ends move together
* and the shift tracks vbe, which keeps the output pair out of saturation at the cold corner.
xq_fa vcc inn ea vss npn13G2 Nx=1 selft=0
xr_1a inn ga vss rppd w=0.5u l=42u
xr_2a ga ea vss rppd w=0.5u l=34u
xc_fa inn ga cap_cmim w=15u l=15u
xq_fd vcc dp ed vss npn13G2 Nx=1 selft=0
xr_1d dp gd vss rppd w=0.5u l=42u
xr_2d gd ed vss rppd w=0.5u l=34u
xc_fd dp gd cap_cmim w=15u l=15u
xq_fr vcc vref er vss npn13G2 Nx=1 selft=0
xr_1r vref gr vss rppd w=0.5u l=42u
xr_2r gr er vss rppd w=0.5u l=34u
xc_fr gr vss cap_cmim w=12u l=12u

* pulse gate, injp takes the tail while inp is high and dp is still low
xqo_a injn ga to vss npn13G2 Nx=4 selft=0
xqo_d injn gd to vss npn13G2 Nx=4 selft=0
xqo_p injp gr to vss npn13G2 Nx=4 selft=0
cw_to to vss 5f ; wire estimate
cw_ga ga vss 3f ; wire estimate
cw_gd gd vss 3f ; wire estimate
.ends
