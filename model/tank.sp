.subckt tank vctrl injp injn en ibias c2 phase vcc vss
* The carrier is not simulated. The phase oscillator takes the tuning and injection that the
* bench fits from the transistor tank at this corner (model card oscillator_fit), and the kit
* devices below are the vco's own loads on vctrl, injp, injn and the bias pin, with the tank
* nodes at vcc as they are below a few hundred MHz.
nosc vctrl sense vcc c2 phase oscillator_fit

* bias pin
xm_ref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* varactor feed, as in the vco
xr_vgu vcc vg vss rhigh w=0.5u l=96u
xr_vgd vg ibias vss rhigh w=0.5u l=124u
xcb_vg vg vss cap_cmim w=20u l=20u
xc_vp vcc sp cap_cmim w=14u l=14u
xc_vn vcc sn cap_cmim w=14u l=14u
xr_sp sp vctrl vss rppd w=0.5u l=4u
xr_sn sn vctrl vss rppd w=0.5u l=4u
xm_vp sp vg sp vss sg13_lv_nmos w=2u l=0.18u m=32 rfmode=1
xm_vn sn vg sn vss sg13_lv_nmos w=2u l=0.18u m=32 rfmode=1

* injection pair, collectors into the oscillator's current sense
xq_ip sense bip injp vss npn13G2 Nx=2 selft=0
xq_in sense bin injp vss npn13G2 Nx=2 selft=0
xc_ip vcc bip cap_cmim w=7u l=7u
xs_ip bip vcc cap_cmim w=7u l=7u
xc_in vcc bin cap_cmim w=7u l=7u
xs_in bin vcc cap_cmim w=7u l=7u
xr_ip bip vcc vss rppd w=0.5u l=20u
xr_in bin vcc vss rppd w=0.5u l=20u

* injection dummy
xq_dp vcc bdp injn vss npn13G2 Nx=2 selft=0
xq_dn vcc bdn injn vss npn13G2 Nx=2 selft=0
xc_dp vcc bdp cap_cmim w=7u l=7u
xc_dn vcc bdn cap_cmim w=7u l=7u
xr_dp bdp vcc vss rppd w=0.5u l=20u
xr_dn bdn vcc vss rppd w=0.5u l=20u

cw_injp injp vss 10f ; wire estimate
cw_injn injn vss 10f ; wire estimate
.ends
