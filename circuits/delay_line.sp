.subckt delay_line inp inn outp outn d0 d1 d2 d3 d4 d5 en ibias vcc vss

* bias reference and enable
* the pin stays terminated in standby, and only the mirror gate line is switched. rhigh pulls the
* line to vss when en is low because the block has no inverted enable.
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 50 uA, pin at 0.57 to 0.74 V over corners
xmon ibias en mirror vss sg13_lv_nmos w=10u l=0.13u ng=2 ; wide, so it still passes the line at ss, 125 C and 1.14 V
xroff mirror vss vss rhigh w=0.5u l=180u ; 490 k, 1.3 uA from the reference when on

* fine stage
xq1 an inp e1 vss npn13G2 Nx=1 selft=0 ; 0.32 mA, well below peak ft current
xq2 ap inn e1 vss npn13G2 Nx=1 selft=0 ; matched to xq1
xmt1 e1 mirror vss vss sg13_lv_nmos w=12.8u l=1u ng=4 ; 6.4 x reference
xcfp ap vss cap_cmim w=7u l=7u ; fixed load keeps the tap bits additive
xcfn an vss cap_cmim w=7u l=7u ; matched to xcfp

* tapped loads, 940 ohm
* the taps sit at 0.29, 0.39, 0.56 and 0.70 of the load from vcc. these were set by simulation,
* not from the first-moment rule, because the tap delay depends on how fast the output node is.
xrp0 vcc tp0 vss rppd w=2u l=1.84u ; 272 ohm
xrp1 tp0 tp1 vss rppd w=2u l=0.45u ; 93 ohm
xrp2 tp1 tp2 vss rppd w=2u l=0.99u ; 163 ohm
xrp3 tp2 tp3 vss rppd w=2u l=0.74u ; 131 ohm
xrp4 tp3 ap vss rppd w=2u l=1.91u ; 282 ohm
xrn0 vcc tn0 vss rppd w=2u l=1.84u
xrn1 tn0 tn1 vss rppd w=2u l=0.45u
xrn2 tn1 tn2 vss rppd w=2u l=0.99u
xrn3 tn2 tn3 vss rppd w=2u l=0.74u
xrn4 tn3 an vss rppd w=2u l=1.91u

* fine bits on the taps
* each off drain is held at vss by rhigh, so a switch sees only the coupled swing (about 0.15 V).
xcp0 tp0 kp0 cap_cmim w=7u l=7u ; one 74 fF cell per bit, weight set by tap
xsp0 kp0 d0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; about 100 ohm on, 8 fF off
xbp0 kp0 vss vss rhigh w=0.5u l=20u ; 55 k bias, 4 ns with the cmim
xcn0 tn0 kn0 cap_cmim w=7u l=7u
xsn0 kn0 d0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xbn0 kn0 vss vss rhigh w=0.5u l=20u
xcp1 tp1 kp1 cap_cmim w=7u l=7u
xsp1 kp1 d1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xbp1 kp1 vss vss rhigh w=0.5u l=20u
xcn1 tn1 kn1 cap_cmim w=7u l=7u
xsn1 kn1 d1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xbn1 kn1 vss vss rhigh w=0.5u l=20u
xcp2 tp2 kp2 cap_cmim w=7u l=7u
xsp2 kp2 d2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xbp2 kp2 vss vss rhigh w=0.5u l=20u
xcn2 tn2 kn2 cap_cmim w=7u l=7u
xsn2 kn2 d2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xbn2 kn2 vss vss rhigh w=0.5u l=20u
xcp3 tp3 kp3 cap_cmim w=7u l=7u
xsp3 kp3 d3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xbp3 kp3 vss vss rhigh w=0.5u l=20u
xcn3 tn3 kn3 cap_cmim w=7u l=7u
xsn3 kn3 d3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xbn3 kn3 vss vss rhigh w=0.5u l=20u

* coarse stage
xq3 bn ap e2 vss npn13G2 Nx=1 selft=0 ; 0.32 mA
xq4 bp an e2 vss npn13G2 Nx=1 selft=0 ; matched to xq3
xmt2 e2 mirror vss vss sg13_lv_nmos w=12.8u l=1u ng=4 ; 6.4 x reference
xrbp vcc bp vss rppd w=2u l=6.8u ; 940 ohm, 0.3 V swing
xrbn vcc bn vss rppd w=2u l=6.8u ; matched to xrbp

* coarse bits on the outputs
xcp4 bp kp4 cap_cmim w=7u l=7u
xsp4 kp4 d4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xbp4 kp4 vss vss rhigh w=0.5u l=20u
xcn4 bn kn4 cap_cmim w=7u l=7u
xsn4 kn4 d4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xbn4 kn4 vss vss rhigh w=0.5u l=20u
xcp5 bp kp5 cap_cmim w=7u l=14u ; two cells, so d5 is twice d4
xsp5 kp5 d5 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; twice the unit switch
xbp5 kp5 vss vss rhigh w=0.5u l=20u
xcn5 bn kn5 cap_cmim w=7u l=14u
xsn5 kn5 d5 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xbn5 kn5 vss vss rhigh w=0.5u l=20u

* first buffer
xq5 cn bp e3 vss npn13G2 Nx=1 selft=0 ; 0.3 mA, restores the edge after the coarse loads
xq6 cp bn e3 vss npn13G2 Nx=1 selft=0 ; matched to xq5
xmt3 e3 mirror vss vss sg13_lv_nmos w=12u l=1u ng=4 ; 6 x reference
xrcp vcc cp vss rppd w=2u l=7.48u ; 1 k, 0.3 V swing
xrcn vcc cn vss rppd w=2u l=7.48u ; matched to xrcp

* output buffer
xq7 outn cp e4 vss npn13G2 Nx=1 selft=0 ; 0.4 mA for the output edge
xq8 outp cn e4 vss npn13G2 Nx=1 selft=0 ; matched to xq7
xmt4 e4 mirror vss vss sg13_lv_nmos w=16u l=1u ng=4 ; 8 x reference
xrop vcc outp vss rppd w=2u l=5.5u ; 750 ohm, 0.3 V swing
xron vcc outn vss rppd w=2u l=5.5u ; matched to xrop

cw_ap ap vss 5f ; wire estimate
cw_an an vss 5f ; wire estimate
cw_bp bp vss 4f ; wire estimate
cw_bn bn vss 4f ; wire estimate
cw_cp cp vss 4f ; wire estimate
cw_cn cn vss 4f ; wire estimate
cw_outp outp vss 8f ; wire estimate
cw_outn outn vss 8f ; wire estimate
.ends
