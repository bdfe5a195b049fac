.subckt iq_divider inp inn ip in qp qn rst en ibias vcc vss

* clock buffer
* the switch offsets turn directly into quadrature error, so this stage drives the gate lines with steep edges
xqc_p clkn inp ec vss npn13G2 Nx=1 selft=0 ; 2 ma
xqc_n clkp inn ec vss npn13G2 Nx=1 selft=0 ; matches xqc_p
xrc_p vcc clkp vss rppd w=4u l=2.42u ; 175 ohm x 2 ma = 0.35 v swing
xrc_n vcc clkn vss rppd w=4u l=2.42u ; matches xrc_p
xmct ec ibias vss vss sg13_lv_nmos w=1u l=0.5u m=40 ; 2 ma

* clock coupling
* the clock is ac-coupled onto the switch gates, because a cml level near vcc would put them past 1.32 v
xcclk_p clkp gp cap_cmim w=24u l=24u ; 860 ff, about 4x the gate line
xcclk_n clkn gn cap_cmim w=24u l=24u ; matches xcclk_p
xrclk_p vg gp vss rppd w=1u l=3.6u ; 1 kohm, settles the gate bias within 1 ns
xrclk_n vg gn vss rppd w=1u l=3.6u ; matches xrclk_p

* switch gate bias
xrvg_top vcc vg vss rhigh w=0.5u l=12u ; about 30 kohm, 22 ua
xmvg vg vg vs vss sg13_lv_nmos w=2u l=0.13u ; sets vg near 0.73 v, which the q dummy needs to match the cml_divider input
xrvg_bottom vs vss vss rppd w=1u l=35u ; 9 kohm, replica source about 0.2 v like the tails
xcvg vg vss cap_cmim w=10u l=10u ; quiet gate bias

* master latch, transparent while inp is high
xrm_p vcc mp vss rppd w=2u l=2.05u ; 300 ohm x 1 ma = 0.3 v swing, low r keeps the hold pair's miller mismatch small
xrm_n vcc mn vss rppd w=2u l=2.05u ; matches xrm_p
xqmd_p mn sn emd vss npn13G2 Nx=1 selft=0 ; data pair, inverted slave feedback
xqmd_n mp sp emd vss npn13G2 Nx=1 selft=0 ; matches xqmd_p
xqmh_p mn mp emh vss npn13G2 Nx=1 selft=0 ; hold pair
xqmh_n mp mn emh vss npn13G2 Nx=1 selft=0 ; matches xqmh_p
xmmd emd gp tm vss sg13_lv_nmos w=32u l=0.2u ng=16 ; wide for low offset, off minimum length where vt rolls off
xmmh emh gn tm vss sg13_lv_nmos w=32u l=0.2u ng=16 ; matches xmmd
xmmt tm ibias vss vss sg13_lv_nmos w=1u l=0.5u m=20 ; 1 ma

* slave latch, transparent while inn is high
xrs_p vcc sp vss rppd w=2u l=2.05u ; as xrm_p
xrs_n vcc sn vss rppd w=2u l=2.05u ; matches xrs_p
xqsd_p sn mp esd vss npn13G2 Nx=1 selft=0 ; data pair
xqsd_n sp mn esd vss npn13G2 Nx=1 selft=0 ; matches xqsd_p
xqsh_p sn sp esh vss npn13G2 Nx=1 selft=0 ; hold pair
xqsh_n sp sn esh vss npn13G2 Nx=1 selft=0 ; matches xqsh_p
xmsd esd gn ts vss sg13_lv_nmos w=32u l=0.2u ng=16 ; as xmmd
xmsh esh gp ts vss sg13_lv_nmos w=32u l=0.2u ng=16 ; as xmmd
xmst ts ibias vss vss sg13_lv_nmos w=1u l=0.5u m=20 ; 1 ma

* reset
* while rst is high the wide switch takes the tail from both clock switches and pulls mn and sn through the forcing
* npn, so ip and qp start high. the npn on mp and sp are dummies that keep the four outputs loaded alike.
xqmf mn vcc fm vss npn13G2 Nx=1 selft=0 ; forcing npn, base at vcc keeps vbc at the latch swing
xqmf_dummy mp vcc fmd vss npn13G2 Nx=1 selft=0 ; dummy of xqmf
xmmr fm rst tm vss sg13_lv_nmos w=48u l=0.13u ng=24 ; wider than a clock switch so that it wins at low vdd
xqsf sn vcc fs vss npn13G2 Nx=1 selft=0 ; forcing npn
xqsf_dummy sp vcc fsd vss npn13G2 Nx=1 selft=0 ; dummy of xqsf
xmsr fs rst ts vss sg13_lv_nmos w=48u l=0.13u ng=24 ; as xmmr

* each forcing emitter leaks a few microamps to vss so that it cannot float more than 1.32 v above the off reset gate
xrfm fm vss vss rhigh w=0.5u l=110u ; about 300 kohm
xrfmd fmd vss vss rhigh w=0.5u l=110u ; matches xrfm
xrfs fs vss vss rhigh w=0.5u l=110u ; matches xrfm
xrfsd fsd vss vss rhigh w=0.5u l=110u ; matches xrfm

* i output buffer
xqi_p in mp ei vss npn13G2 Nx=1 selft=0 ; 1 ma
xqi_n ip mn ei vss npn13G2 Nx=1 selft=0 ; matches xqi_p
xri_p vcc ip vss rppd w=2u l=2.05u ; 300 ohm x 1 ma = 0.3 v swing
xri_n vcc in vss rppd w=2u l=2.05u ; matches xri_p
xmit ei ibias vss vss sg13_lv_nmos w=1u l=0.5u m=20 ; 1 ma

* q output buffer
xqq_p qn sp eq vss npn13G2 Nx=1 selft=0 ; 1 ma
xqq_n qp sn eq vss npn13G2 Nx=1 selft=0 ; matches xqq_p
xrq_p vcc qp vss rppd w=2u l=2.05u ; 300 ohm x 1 ma = 0.3 v swing
xrq_n vcc qn vss rppd w=2u l=2.05u ; matches xrq_p
xmqt eq ibias vss vss sg13_lv_nmos w=1u l=0.5u m=20 ; 1 ma

* bias reference
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ; takes the 50 ua pin current, pin at 0.6 to 0.8 v

* enable
xren_top vcc off vss rhigh w=0.5u l=22u ; about 60 kohm, keeps off near vcc/2
xren_bottom off vss vss rhigh w=0.5u l=22u ; matches xren_top
xmen off en vss vss sg13_lv_nmos w=0.5u l=0.13u ; pulls off low when en is high
xmoff ibias off vss vss sg13_lv_nmos w=8u l=0.13u ; shorts the reference hard enough that no tail leaks at 125 c

* standby pull-downs
* with the tails off every emitter floats to within a leakage vbe of vcc, which is more than 1.32 v on the lv drains
* at 125 c. each pull-down sinks about a microamp, enough to set a real vbe, because its npn base stays at vcc.
xmpd_ec ec off vss vss sg13_lv_nmos w=0.15u l=10u ; long, about 1 ua
xmpd_emd emd off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec
xmpd_emh emh off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec
xmpd_esd esd off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec
xmpd_esh esh off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec
xmpd_ei ei off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec
xmpd_eq eq off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec

* q load dummy
* a copy of the cml_divider's clock input on qp and qn, because the top cell hangs the cml_divider on ip and in only
xcqd_p qp qdp cap_cmim w=12u l=12u ; as xcckp of the cml_divider
xcqd_n qn qdn cap_cmim w=12u l=12u ; as xcckn
xrqd_p qdbias qdp vss rhigh w=0.5u l=1.1u ; as xrckp
xrqd_n qdbias qdn vss rhigh w=0.5u l=1.1u ; as xrckn
xmqd_ms qde_ms qdp qdtm vss sg13_lv_nmos w=16u l=0.13u ng=8 ; as xmms
xmqd_mh qde_mh qdn qdtm vss sg13_lv_nmos w=16u l=0.13u ng=8 ; as xmmh
xmqd_ss qde_ss qdn qdts vss sg13_lv_nmos w=16u l=0.13u ng=8 ; as xmss
xmqd_sh qde_sh qdp qdts vss sg13_lv_nmos w=16u l=0.13u ng=8 ; as xmsh
xmqd_mt qdtm qdbias qdsen vss sg13_lv_nmos w=16u l=0.5u ng=4 ; as xmmt
xmqd_st qdts qdbias qdsen vss sg13_lv_nmos w=16u l=0.5u ng=4 ; as xmst
xmqd_en qdsen en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ; as the cml_divider's en switch
xqqd_ms vcc vcc qde_ms vss npn13G2 Nx=1 selft=0 ; stands in for the latch emitters
xqqd_mh vcc vcc qde_mh vss npn13G2 Nx=1 selft=0 ; as xqqd_ms
xqqd_ss vcc vcc qde_ss vss npn13G2 Nx=1 selft=0 ; as xqqd_ms
xqqd_sh vcc vcc qde_sh vss npn13G2 Nx=1 selft=0 ; as xqqd_ms
xmpd_qde_ms qde_ms off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec
xmpd_qde_mh qde_mh off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec
xmpd_qde_ss qde_ss off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec
xmpd_qde_sh qde_sh off vss vss sg13_lv_nmos w=0.15u l=10u ; as xmpd_ec

* dummy bias
* at tt vg sits 12 mv below the cml_divider's ibias, and the resistor keeps the dummy's ripple off the clock switch gates
xrqd_bias vg qdbias vss rhigh w=0.5u l=11u ; about 28 kohm
xcqd_bias qdbias vss cap_cmim w=10u l=10u ; 150 ff

* wire loads
cw_clkp clkp vss 6f ; wire estimate
cw_clkn clkn vss 6f ; wire estimate
cw_gp gp vss 12f ; wire estimate
cw_gn gn vss 12f ; wire estimate
cw_mp mp vss 6f ; wire estimate
cw_mn mn vss 6f ; wire estimate
cw_sp sp vss 6f ; wire estimate
cw_sn sn vss 6f ; wire estimate
cw_tm tm vss 4f ; wire estimate
cw_ts ts vss 4f ; wire estimate
cw_ip ip vss 4f ; wire estimate
cw_in in vss 4f ; wire estimate
cw_qp qp vss 4f ; wire estimate
cw_qn qn vss 4f ; wire estimate
cw_qdp qdp vss 3f ; wire estimate, as cw_cgp of the cml_divider
cw_qdn qdn vss 3f ; wire estimate, as cw_cgn
cw_qdtm qdtm vss 2f ; wire estimate, as cw_csm
cw_qdts qdts vss 2f ; wire estimate, as cw_css
cw_qd_route_p qp vss 10f ; wire estimate, route to the dummy as long as cw_ip in lastide
cw_qd_route_n qn vss 10f ; wire estimate, as cw_qd_route_p
.ends iq_divider
