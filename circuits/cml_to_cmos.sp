.subckt cml_to_cmos inp inn out en ibias vcc vdd vss
* vcc reaches no device here, and the pin stays for the top cell's instance

* bias reference
xmref ibias ibias sen vss sg13_lv_nmos w=1.5u l=0.5u ; 50 uA, ibias 0.58 to 0.71 V
xmen sen en vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; en switch for every path

* gate bias replica
* the amplifier gates sit at the vgs of a replica of their own length, so their current follows the
* bias block and not the cml level or the vbe, which left them off at slow and -40 C
xmcopy pd ibias sen vss sg13_lv_nmos w=1.5u l=0.5u ; 50 uA copy
xmpd pd pd vdd vdd sg13_lv_pmos w=4u l=0.5u ; long mirror, vsd stays under 0.8 V
xmpb vb pd vdd vdd sg13_lv_pmos w=4u l=0.5u
xmvb vb vb sen vss sg13_lv_nmos w=1.5u l=0.13u ; half an amplifier device, 100 uA in each of those
xcvb vb vss cap_cmim w=7u l=7u ; 75 fF, quiet bias

* input coupling
* the cml levels reach only the mim plates, so no lv device sees vcc
xccp inp ap cap_cmim w=8u l=8u ; 96 fF, about 0.9 of the swing reaches the gates
xccn inn an cap_cmim w=8u l=8u
xrbp vb ap vss rhigh w=0.5u l=3.2u ; 9 kohm, 3 kohm left too little swing at slow and -40 C
xrbn vb an vss rhigh w=0.5u l=3.2u

* standby
* vb, and through the resistors ap and an, are pulled to vss while en is low, because they would
* otherwise float with the bias block off
xienb enb en vdd vss sg13g2_inv_1
xmvboff vb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; static hold only

* mirror amplifiers
* two amplifiers in antiphase, so that each output edge pairs a fast pull-down with a slow mirrored
* pull-up and the duty cycle does not depend on the mirror delay
xmap o1 ap sen vss sg13_lv_nmos w=3u l=0.13u ; pseudo-differential pair, follows 2 GHz at slow
xman d1 an sen vss sg13_lv_nmos w=3u l=0.13u
xmad d1 d1 vdd vdd sg13_lv_pmos w=6u l=0.13u ; mirror load, o1 reaches 0.9 V at slow
xmao o1 d1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmbn o2 an sen vss sg13_lv_nmos w=3u l=0.13u
xmbp d2 ap sen vss sg13_lv_nmos w=3u l=0.13u
xmbd d2 d2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmbo o2 d2 vdd vdd sg13_lv_pmos w=6u l=0.13u

* rail to rail
xmoffp o1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds the outputs when en is low
xmoffn o2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmipn xp o1 vss vss sg13_lv_nmos w=0.74u l=0.13u ; trip point at the middle of the o1 swing
xmipp xp o1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xminn xn o2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xminp xn o2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xmkpn xn xp vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak cross-coupled pair ties the two phases
xmkpp xn xp vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmknn xp xn vss vss sg13_lv_nmos w=0.3u l=0.13u
xmknp xp xn vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* output drivers
xinvp1 yp xp vdd vss sg13g2_inv_1 ; taper to the tspc clock load
xinvp2 out yp vdd vss sg13g2_inv_2
xinvn1 yn xn vdd vss sg13g2_inv_1
xinvn2 dummy yn vdd vss sg13g2_inv_2 ; load twin of the out driver
cdummy dummy vss 5f ; same as the wire on out

cw_ap ap vss 2f ; wire estimate
cw_an an vss 2f ; wire estimate
cw_vb vb vss 2f ; wire estimate
cw_o1 o1 vss 2f ; wire estimate
cw_o2 o2 vss 2f ; wire estimate
cw_d1 d1 vss 1f ; wire estimate
cw_d2 d2 vss 1f ; wire estimate
cw_xp xp vss 2f ; wire estimate
cw_xn xn vss 2f ; wire estimate
cw_out out vss 5f ; wire estimate
.ends
