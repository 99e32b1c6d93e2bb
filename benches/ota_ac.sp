* kerbp OTA loop gains in the resonator feedback

* supplies and references
vdd vdd 0 {vdd}
vdddsrc vddd 0 {vddd}
vrp vrefp 0 1.1
vrn vrefn 0 0.5
vcm vcm 0 0.8

* phases held in mid-p1: path A of RES1 and path B of RES2 transfer, storage X
vph1 p1 0 {vddd}
vph1b p1b 0 0
vph2 p2 0 0
vph2b p2b 0 {vddd}
vph1e p1e 0 {vddd}
vph1eb p1eb 0 0
vph2e p2e 0 0
vph2eb p2eb 0 {vddd}
vph1x1 p1x1 0 {vddd}
vph1x1b p1x1b 0 0
vph1ix1 p1ix1 0 0
vph1ix1b p1ix1b 0 {vddd}
vph2x2 p2x2 0 0
vph2x2b p2x2b 0 {vddd}
vph2ix2 p2ix2 0 0
vph2ix2b p2ix2b 0 {vddd}
vph1x1s p1x1s 0 {vddd}
vph1x1sb p1x1sb 0 0
vph1ix1s p1ix1s 0 0
vph1ix1sb p1ix1sb 0 {vddd}
vph2x2s p2x2s 0 0
vph2x2sb p2x2sb 0 {vddd}
vph2ix2s p2ix2s 0 0
vph2ix2sb p2ix2sb 0 {vddd}
vrst rst 0 0
vrstb rstb 0 {vddd}
vsamp samp 0 {vddd}
vsampb sampb 0 0

* decisions held high, input at its common mode through 100 ohm a side
vdhi dhi 0 {vddd}
vinp vin_ps 0 0.8
vinn vin_ns 0 0.8
rinp vin_ps vin_p 100
rinn vin_ns vin_n 100

* 10 uA into IBIAS through a 10 Mohm source
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ibn1 ibn2 vcmi vddb 0 kerbp_bias
vsupb vdd vddb 0

* OTA1 assembled as in kerbp_ota1, with its loops opened by zero-volt sources
xcore1 ip1 in1 outp1 outn1 vcm vcmi p1 p1b p2 p2b ibn1 vdda1 0
+ xnp1 xnn1 gnp1 gnn1 xpp1 xpn1 gpp1 gpn1 vrn1 vrp1 vbp1 vbpc1 cmsense1 cmctrl1 kerbp_ota1_core
xbnp1 vrn1 bnin1 gnp1 vbp1 vdda1 0 kerbp_boost_n
xbnn1 vrn1 xnn1 gnn1 vbp1 vdda1 0 kerbp_boost_n
xbpp1 vrp1 bpin1 gpp1 ibn1 vbp1 vbpc1 vdda1 0 kerbp_boost_p
xbpn1 vrp1 xpn1 gpn1 ibn1 vbp1 vbpc1 vdda1 0 kerbp_boost_p
vsup1 vdd vdda1 0
cwop1 outp1 0 12f
cwon1 outn1 0 12f
cwgnp1 gnp1 0 3f
cwgnn1 gnn1 0 3f
cwgpp1 gpp1 0 3f
cwgpn1 gpn1 0 3f
cwxnp1 xnp1 0 5f
cwxnn1 xnn1 0 5f
cwxpp1 xpp1 0 5f
cwxpn1 xpn1 0 5f

* break points: zero-volt sources for voltage injection, current sources beside them
vzdp1 ip1 sp1 dc 0 ac 0
vzdn1 in1 sn1 dc 0 ac 0
izdp1 0 ip1 dc 0 ac 0
izdn1 0 in1 dc 0 ac 0
vzcm1 cmctrl1 cmsense1 dc 0 ac 0
izcm1 0 cmctrl1 dc 0 ac 0
vzbn1 bnin1 xnp1 dc 0 ac 0
izbn1 0 bnin1 dc 0 ac 0
vzbp1 bpin1 xpp1 dc 0 ac 0
izbp1 0 bpin1 dc 0 ac 0

* first resonator in p1 as kerbp_res1 wires it: path A transfers, path B samples
* the input, RES2 path A samples the outputs
* input sampling of path B, both gates on the shared vs nodes
xsiap_1 vin_p ba_p_1 p2 p2b vdd 0 kerbp_tg_wide
xsian_1 vin_n ba_n_1 p2 p2b vdd 0 kerbp_tg_wide
xsiap2_1 vin_p ba_p_1 p2 p2b vdd 0 kerbp_tg_wide
xsian2_1 vin_n ba_n_1 p2 p2b vdd 0 kerbp_tg_wide
xstap_1 sa_p_1 vs_p_1 p2e p2eb vdd 0 kerbp_tg_wide
xstan_1 sa_n_1 vs_n_1 p2e p2eb vdd 0 kerbp_tg_wide
xsibp_1 vin_p bb_p_1 p1 p1b vdd 0 kerbp_tg_wide
xsibn_1 vin_n bb_n_1 p1 p1b vdd 0 kerbp_tg_wide
xsibp2_1 vin_p bb_p_1 p1 p1b vdd 0 kerbp_tg_wide
xsibn2_1 vin_n bb_n_1 p1 p1b vdd 0 kerbp_tg_wide
xstbp_1 sb_p_1 vs_p_1 p1e p1eb vdd 0 kerbp_tg_wide
xstbn_1 sb_n_1 vs_n_1 p1e p1eb vdd 0 kerbp_tg_wide
xssp_1 vs_p_1 vcmi samp sampb vdd 0 kerbp_tg_wide
xssn_1 vs_n_1 vcmi samp sampb vdd 0 kerbp_tg_wide
xdsp_1 vcmi samp vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
xdsn_1 vcmi sampb vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
* transfer switches, path A on
xtrap_1 sa_p_1 sp1 p1 p1b vdd 0 kerbp_tg
xtran_1 sa_n_1 sn1 p1 p1b vdd 0 kerbp_tg
xtrbp_1 sb_p_1 sp1 p2 p2b vdd 0 kerbp_tg
xtrbn_1 sb_n_1 sn1 p2 p2b vdd 0 kerbp_tg
* DACs, decisions high
xdaca_1 dhi 0 p1 p1b vrefp vrefn ba_p_1 ba_n_1 vdd 0 kerbp_dac
xdacb_1 dhi 0 p2 p2b vrefp vrefn bb_p_1 bb_n_1 vdd 0 kerbp_dac
* storage switches, path A's pair X connected
xhxa1_1 cas1 sn1 p1x1s p1x1sb vdd 0 kerbp_tg
xhxa2_1 cao1 outp1 p1x1 p1x1b vdd 0 kerbp_tg_wide
xhxa3_1 cbs1 sp1 p1x1s p1x1sb vdd 0 kerbp_tg
xhxa4_1 cbo1 outn1 p1x1 p1x1b vdd 0 kerbp_tg_wide
xhia1_1 cas1 sp1 p1ix1s p1ix1sb vdd 0 kerbp_tg
xhia2_1 cao1 outn1 p1ix1 p1ix1b vdd 0 kerbp_tg_wide
xhia3_1 cbs1 sn1 p1ix1s p1ix1sb vdd 0 kerbp_tg
xhia4_1 cbo1 outp1 p1ix1 p1ix1b vdd 0 kerbp_tg_wide
xhxb1_1 cab_s_1 sn1 p2x2s p2x2sb vdd 0 kerbp_tg
xhxb2_1 cab_o_1 outp1 p2x2 p2x2b vdd 0 kerbp_tg_wide
xhxb3_1 cbb_s_1 sp1 p2x2s p2x2sb vdd 0 kerbp_tg
xhxb4_1 cbb_o_1 outn1 p2x2 p2x2b vdd 0 kerbp_tg_wide
xhib1_1 cab_s_1 sp1 p2ix2s p2ix2sb vdd 0 kerbp_tg
xhib2_1 cab_o_1 outn1 p2ix2 p2ix2b vdd 0 kerbp_tg_wide
xhib3_1 cbb_s_1 sn1 p2ix2s p2ix2sb vdd 0 kerbp_tg
xhib4_1 cbb_o_1 outp1 p2ix2 p2ix2b vdd 0 kerbp_tg_wide
* reset switches, off
xrsp_1 sp1 vcmi rst rstb vdd 0 kerbp_tg_small
xrsn_1 sn1 vcmi rst rstb vdd 0 kerbp_tg_small
xrsap_1 sa_p_1 vcmi rst rstb vdd 0 kerbp_tg_small
xrsan_1 sa_n_1 vcmi rst rstb vdd 0 kerbp_tg_small
xrsbp_1 sb_p_1 vcmi rst rstb vdd 0 kerbp_tg_small
xrsbn_1 sb_n_1 vcmi rst rstb vdd 0 kerbp_tg_small
xrcaas_1 cas1 vcmi rst rstb vdd 0 kerbp_tg_small
xrcbas_1 cbs1 vcmi rst rstb vdd 0 kerbp_tg_small
xrcabs_1 cab_s_1 vcmi rst rstb vdd 0 kerbp_tg_small
xrcbbs_1 cbb_s_1 vcmi rst rstb vdd 0 kerbp_tg_small
xrbap_1 ba_p_1 vcm rst rstb vdd 0 kerbp_tg_small
xrban_1 ba_n_1 vcm rst rstb vdd 0 kerbp_tg_small
xrbbp_1 bb_p_1 vcm rst rstb vdd 0 kerbp_tg_small
xrbbn_1 bb_n_1 vcm rst rstb vdd 0 kerbp_tg_small
xrcaao_1 cao1 vcm rst rstb vdd 0 kerbp_tg_small
xrcbao_1 cbo1 vcm rst rstb vdd 0 kerbp_tg_small
xrcabo_1 cab_o_1 vcm rst rstb vdd 0 kerbp_tg_small
xrcbbo_1 cbb_o_1 vcm rst rstb vdd 0 kerbp_tg_small
xrkap1_1 ka_p1_1 rst vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrmap_1 ma_p_1 rst vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrkan1_1 ka_n1_1 rst vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrman_1 ma_n_1 rst vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrkbp1_1 kb_p1_1 rst vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrmbp_1 mb_p_1 rst vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrkbn1_1 kb_n1_1 rst vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrmbn_1 mb_n_1 rst vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* trim groups at mid-code 1000b
xtbp3on_1 gb_p3_1 bb_p_1 vddd 0 vdd 0 kerbp_tg
xtbp3off_1 gb_p3_1 vcm 0 vddd vdd 0 kerbp_tg
xtbp2on_1 gb_p2_1 bb_p_1 0 vddd vdd 0 kerbp_tg
xtbp2off_1 gb_p2_1 vcm vddd 0 vdd 0 kerbp_tg
xtbp1on_1 gb_p1_1 bb_p_1 0 vddd vdd 0 kerbp_tg
xtbp1off_1 gb_p1_1 vcm vddd 0 vdd 0 kerbp_tg
xtbp0on_1 gb_p0_1 bb_p_1 0 vddd vdd 0 kerbp_tg
xtbp0off_1 gb_p0_1 vcm vddd 0 vdd 0 kerbp_tg
xtbn3on_1 gb_n3_1 bb_n_1 vddd 0 vdd 0 kerbp_tg
xtbn3off_1 gb_n3_1 vcm 0 vddd vdd 0 kerbp_tg
xtbn2on_1 gb_n2_1 bb_n_1 0 vddd vdd 0 kerbp_tg
xtbn2off_1 gb_n2_1 vcm vddd 0 vdd 0 kerbp_tg
xtbn1on_1 gb_n1_1 bb_n_1 0 vddd vdd 0 kerbp_tg
xtbn1off_1 gb_n1_1 vcm vddd 0 vdd 0 kerbp_tg
xtbn0on_1 gb_n0_1 bb_n_1 0 vddd vdd 0 kerbp_tg
xtbn0off_1 gb_n0_1 vcm vddd 0 vdd 0 kerbp_tg
xtap3on_1 ga_p3_1 ba_p_1 vddd 0 vdd 0 kerbp_tg
xtap3off_1 ga_p3_1 vcm 0 vddd vdd 0 kerbp_tg
xtap2on_1 ga_p2_1 ba_p_1 0 vddd vdd 0 kerbp_tg
xtap2off_1 ga_p2_1 vcm vddd 0 vdd 0 kerbp_tg
xtap1on_1 ga_p1_1 ba_p_1 0 vddd vdd 0 kerbp_tg
xtap1off_1 ga_p1_1 vcm vddd 0 vdd 0 kerbp_tg
xtap0on_1 ga_p0_1 ba_p_1 0 vddd vdd 0 kerbp_tg
xtap0off_1 ga_p0_1 vcm vddd 0 vdd 0 kerbp_tg
xtan3on_1 ga_n3_1 ba_n_1 vddd 0 vdd 0 kerbp_tg
xtan3off_1 ga_n3_1 vcm 0 vddd vdd 0 kerbp_tg
xtan2on_1 ga_n2_1 ba_n_1 0 vddd vdd 0 kerbp_tg
xtan2off_1 ga_n2_1 vcm vddd 0 vdd 0 kerbp_tg
xtan1on_1 ga_n1_1 ba_n_1 0 vddd vdd 0 kerbp_tg
xtan1off_1 ga_n1_1 vcm vddd 0 vdd 0 kerbp_tg
xtan0on_1 ga_n0_1 ba_n_1 0 vddd vdd 0 kerbp_tg
xtan0off_1 ga_n0_1 vcm vddd 0 vdd 0 kerbp_tg
* drawn array
xcaps_1 sa_p_1 ba_p_1 sa_n_1 ba_n_1 sb_p_1 bb_p_1 sb_n_1 bb_n_1 ka_p1_1 ma_p_1 ga_p3_1 ga_p2_1 ga_p1_1 ga_p0_1 ka_n1_1 ma_n_1 ga_n3_1 ga_n2_1 ga_n1_1 ga_n0_1 kb_p1_1 mb_p_1 gb_p3_1 gb_p2_1 gb_p1_1 gb_p0_1 kb_n1_1 mb_n_1 gb_n3_1 gb_n2_1 gb_n1_1 gb_n0_1 cas1 cao1 cbs1 cbo1 cab_s_1 cab_o_1 cbb_s_1 cbb_o_1 vcm 0 kerbp_res1_caps
* wire loads outside the array, as in kerbp_res1
cwsp_1 sp1 0 15f
cwvsp_1 vs_p_1 0 10f
cwvsn_1 vs_n_1 0 10f
cwsn_1 sn1 0 15f
cwop_1 outp1 0 30f
cwon_1 outn1 0 30f
cwsap_1 sa_p_1 0 3f
cwbap_1 ba_p_1 0 3f
cwsan_1 sa_n_1 0 3f
cwban_1 ba_n_1 0 3f
cwsbp_1 sb_p_1 0 3f
cwbbp_1 bb_p_1 0 3f
cwsbn_1 sb_n_1 0 3f
cwbbn_1 bb_n_1 0 3f
cwcaas_1 cas1 0 3f
cwcaao_1 cao1 0 3f
cwcbas_1 cbs1 0 3f
cwcbao_1 cbo1 0 3f
cwcabs_1 cab_s_1 0 3f
cwcabo_1 cab_o_1 0 3f
cwcbbs_1 cbb_s_1 0 3f
cwcbbo_1 cbb_o_1 0 3f
cwgap3_1 ga_p3_1 0 2f
cwgap2_1 ga_p2_1 0 2f
cwgap1_1 ga_p1_1 0 2f
cwgap0_1 ga_p0_1 0 2f
cwgan3_1 ga_n3_1 0 2f
cwgan2_1 ga_n2_1 0 2f
cwgan1_1 ga_n1_1 0 2f
cwgan0_1 ga_n0_1 0 2f
cwgbp3_1 gb_p3_1 0 2f
cwgbp2_1 gb_p2_1 0 2f
cwgbp1_1 gb_p1_1 0 2f
cwgbp0_1 gb_p0_1 0 2f
cwgbn3_1 gb_n3_1 0 2f
cwgbn2_1 gb_n2_1 0 2f
cwgbn1_1 gb_n1_1 0 2f
cwgbn0_1 gb_n0_1 0 2f
cwkap1_1 ka_p1_1 0 1f
cwmap_1 ma_p_1 0 1f
cwkan1_1 ka_n1_1 0 1f
cwman_1 ma_n_1 0 1f
cwkbp1_1 kb_p1_1 0 1f
cwmbp_1 mb_p_1 0 1f
cwkbn1_1 kb_n1_1 0 1f
cwmbn_1 mb_n_1 0 1f

* OTA2 assembled as in kerbp_ota2, with its loops opened by zero-volt sources
xcore2 ip2 in2 outp2 outn2 vcm vcmi p1 p1b p2 p2b ibn2 vdda2 0
+ xnp2 xnn2 gnp2 gnn2 xpp2 xpn2 gpp2 gpn2 vrn2 vrp2 vbp2 vbpc2 cmsense2 cmctrl2 kerbp_ota2_core
xbnp2 vrn2 bnin2 gnp2 vbp2 vdda2 0 kerbp_boost_n
xbnn2 vrn2 xnn2 gnn2 vbp2 vdda2 0 kerbp_boost_n
xbpp2 vrp2 bpin2 gpp2 ibn2 vbp2 vbpc2 vdda2 0 kerbp_boost_p
xbpn2 vrp2 xpn2 gpn2 ibn2 vbp2 vbpc2 vdda2 0 kerbp_boost_p
vsup2 vdd vdda2 0
cwop2 outp2 0 10f
cwon2 outn2 0 10f
cwgnp2 gnp2 0 3f
cwgnn2 gnn2 0 3f
cwgpp2 gpp2 0 3f
cwgpn2 gpn2 0 3f
cwxnp2 xnp2 0 5f
cwxnn2 xnn2 0 5f
cwxpp2 xpp2 0 5f
cwxpn2 xpn2 0 5f

* break points: zero-volt sources for voltage injection, current sources beside them
vzdp2 ip2 sp2 dc 0 ac 0
vzdn2 in2 sn2 dc 0 ac 0
izdp2 0 ip2 dc 0 ac 0
izdn2 0 in2 dc 0 ac 0
vzcm2 cmctrl2 cmsense2 dc 0 ac 0
izcm2 0 cmctrl2 dc 0 ac 0
vzbn2 bnin2 xnp2 dc 0 ac 0
izbn2 0 bnin2 dc 0 ac 0
vzbp2 bpin2 xpp2 dc 0 ac 0
izbp2 0 bpin2 dc 0 ac 0

* second resonator in p1 as kerbp_res2 wires it: path B transfers
* input sampling of path A on OTA1's outputs
xsiap_2 outn1 ba_p_2 p1 p1b vdd 0 kerbp_tg
xsian_2 outp1 ba_n_2 p1 p1b vdd 0 kerbp_tg
xstap_2 sa_p_2 vcmi p1e p1eb vdd 0 kerbp_tg
xstan_2 sa_n_2 vcmi p1e p1eb vdd 0 kerbp_tg
xsibp_2 outn1 bb_p_2 p2 p2b vdd 0 kerbp_tg
xsibn_2 outp1 bb_n_2 p2 p2b vdd 0 kerbp_tg
xstbp_2 sb_p_2 vcmi p2e p2eb vdd 0 kerbp_tg
xstbn_2 sb_n_2 vcmi p2e p2eb vdd 0 kerbp_tg
* transfer switches, path B on
xtrap_2 sa_p_2 sp2 p2 p2b vdd 0 kerbp_tg
xtran_2 sa_n_2 sn2 p2 p2b vdd 0 kerbp_tg
xtrbp_2 sb_p_2 sp2 p1 p1b vdd 0 kerbp_tg
xtrbn_2 sb_n_2 sn2 p1 p1b vdd 0 kerbp_tg
* DACs, decisions high
xdaca_2 dhi 0 p2 p2b vrefp vrefn ba_p_2 ba_n_2 vdd 0 kerbp_dac
xdacb_2 dhi 0 p1 p1b vrefp vrefn bb_p_2 bb_n_2 vdd 0 kerbp_dac
* storage switches, path B's pair X connected
xhxa1_2 caa_s_2 sn2 p2x2s p2x2sb vdd 0 kerbp_tg_wide
xhxa2_2 caa_o_2 outp2 p2x2 p2x2b vdd 0 kerbp_tg_wide
xhxa3_2 cba_s_2 sp2 p2x2s p2x2sb vdd 0 kerbp_tg_wide
xhxa4_2 cba_o_2 outn2 p2x2 p2x2b vdd 0 kerbp_tg_wide
xhia1_2 caa_s_2 sp2 p2ix2s p2ix2sb vdd 0 kerbp_tg_wide
xhia2_2 caa_o_2 outn2 p2ix2 p2ix2b vdd 0 kerbp_tg_wide
xhia3_2 cba_s_2 sn2 p2ix2s p2ix2sb vdd 0 kerbp_tg_wide
xhia4_2 cba_o_2 outp2 p2ix2 p2ix2b vdd 0 kerbp_tg_wide
xhxb1_2 cas2 sn2 p1x1s p1x1sb vdd 0 kerbp_tg_wide
xhxb2_2 cao2 outp2 p1x1 p1x1b vdd 0 kerbp_tg_wide
xhxb3_2 cbs2 sp2 p1x1s p1x1sb vdd 0 kerbp_tg_wide
xhxb4_2 cbo2 outn2 p1x1 p1x1b vdd 0 kerbp_tg_wide
xhib1_2 cas2 sp2 p1ix1s p1ix1sb vdd 0 kerbp_tg_wide
xhib2_2 cao2 outn2 p1ix1 p1ix1b vdd 0 kerbp_tg_wide
xhib3_2 cbs2 sn2 p1ix1s p1ix1sb vdd 0 kerbp_tg_wide
xhib4_2 cbo2 outp2 p1ix1 p1ix1b vdd 0 kerbp_tg_wide
* reset switches, off
xrsp_2 sp2 vcmi rst rstb vdd 0 kerbp_tg_small
xrsn_2 sn2 vcmi rst rstb vdd 0 kerbp_tg_small
xrsap_2 sa_p_2 vcmi rst rstb vdd 0 kerbp_tg_small
xrsan_2 sa_n_2 vcmi rst rstb vdd 0 kerbp_tg_small
xrsbp_2 sb_p_2 vcmi rst rstb vdd 0 kerbp_tg_small
xrsbn_2 sb_n_2 vcmi rst rstb vdd 0 kerbp_tg_small
xrcaas_2 caa_s_2 vcmi rst rstb vdd 0 kerbp_tg_small
xrcbas_2 cba_s_2 vcmi rst rstb vdd 0 kerbp_tg_small
xrcabs_2 cas2 vcmi rst rstb vdd 0 kerbp_tg_small
xrcbbs_2 cbs2 vcmi rst rstb vdd 0 kerbp_tg_small
xrbap_2 ba_p_2 vcm rst rstb vdd 0 kerbp_tg_small
xrban_2 ba_n_2 vcm rst rstb vdd 0 kerbp_tg_small
xrbbp_2 bb_p_2 vcm rst rstb vdd 0 kerbp_tg_small
xrbbn_2 bb_n_2 vcm rst rstb vdd 0 kerbp_tg_small
xrcaao_2 caa_o_2 vcm rst rstb vdd 0 kerbp_tg_small
xrcbao_2 cba_o_2 vcm rst rstb vdd 0 kerbp_tg_small
xrcabo_2 cao2 vcm rst rstb vdd 0 kerbp_tg_small
xrcbbo_2 cbo2 vcm rst rstb vdd 0 kerbp_tg_small
* array
xcaps_2 sa_p_2 ba_p_2 sa_n_2 ba_n_2 sb_p_2 bb_p_2 sb_n_2 bb_n_2 caa_s_2 caa_o_2 cba_s_2 cba_o_2 cas2 cao2 cbs2 cbo2 0 kerbp_res2_caps
* wire loads and bottom plates, as in kerbp_res2
cwsp_2 sp2 0 15f
cwsn_2 sn2 0 15f
cwop_2 outp2 0 30f
cwon_2 outn2 0 30f
cwsap_2 sa_p_2 0 3f
cwbap_2 ba_p_2 0 17f
cwsan_2 sa_n_2 0 3f
cwban_2 ba_n_2 0 17f
cwsbp_2 sb_p_2 0 3f
cwbbp_2 bb_p_2 0 17f
cwsbn_2 sb_n_2 0 3f
cwbbn_2 bb_n_2 0 17f
cwcaas_2 caa_s_2 0 3f
cwcaao_2 caa_o_2 0 53f
cwcbas_2 cba_s_2 0 3f
cwcbao_2 cba_o_2 0 53f
cwcabs_2 cas2 0 3f
cwcabo_2 cao2 0 53f
cwcbbs_2 cbs2 0 3f
cwcbbo_2 cbo2 0 53f

* comparators on OTA2, clock low, and the interstage wiring of kerbp
xcmpa outp2 outn2 0 qa qab vddd 0 kerbp_comparator
xcmpb outp2 outn2 0 qb qbb vddd 0 kerbp_comparator
cqa qa 0 15f
cqab qab 0 15f
cqb qb 0 15f
cqbb qbb 0 15f
cwr1p outp1 0 10f
cwr1n outn1 0 10f
cwr2p outp2 0 10f
cwr2n outn2 0 10f

* DC servos through 1 TH: summing nodes to vcmi less the differential output,
* CMFB control to the level that puts the output common mode on vcm
bsvp1 svp1 0 v=v(vcmi)-0.5*(v(outp1)-v(outn1))
bsvn1 svn1 0 v=v(vcmi)+0.5*(v(outp1)-v(outn1))
lsvp1 svp1 sp1 1t
lsvn1 svn1 sn1 1t
bsvc1 svc1 0 v=max(0.3,min(1.3,v(ibn1)+2*(0.5*(v(outp1)+v(outn1))-0.8)))
lsvc1 svc1 cmctrl1 1t
.nodeset v(outp1)=0.8 v(outn1)=0.8 v(cmctrl1)=0.75 v(ibn1)=0.75

bsvp2 svp2 0 v=v(vcmi)-0.5*(v(outp2)-v(outn2))
bsvn2 svn2 0 v=v(vcmi)+0.5*(v(outp2)-v(outn2))
lsvp2 svp2 sp2 1t
lsvn2 svn2 sn2 1t
bsvc2 svc2 0 v=max(0.3,min(1.3,v(ibn2)+2*(0.5*(v(outp2)+v(outn2))-0.8)))
lsvc2 svc2 cmctrl2 1t
.nodeset v(outp2)=0.8 v(outn2)=0.8 v(cmctrl2)=0.75 v(ibn2)=0.75

.control
set num_threads=1
option klu
op
let info_i1 = i(vsup1)*1e3
let info_i2 = i(vsup2)*1e3
let info_ib = i(vsupb)*1e3
echo supply current: OTA1 $&info_i1 mA, OTA2 $&info_i2 mA, bias $&info_ib mA
let info_vcmi = v(vcmi)
echo vcmi $&info_vcmi V

* dm loop of OTA1: voltage injection
alter vzdp1 acmag=0.5
alter vzdp1 acphase=0
alter vzdn1 acmag=0.5
alter vzdn1 acphase=180
ac dec 12 10 10g
let tv = -(v(sp1)-v(sn1))/(v(ip1)-v(in1))
let a0 = mag((v(outp1)-v(outn1))/(v(ip1)-v(in1)))
let gain_1 = db(a0[0])
let gain_keep1 = gain_1
alter vzdp1 acmag=0
alter vzdn1 acmag=0
* dm loop of OTA1: current injection
alter izdp1 acmag=0.5
alter izdp1 acphase=0
alter izdn1 acmag=0.5
alter izdn1 acphase=180
ac dec 12 10 10g
let iy = (i(vzdp1)-i(vzdn1))
let ti = iy/(1-iy)
let tv = ac1.tv
alter izdp1 acmag=0
alter izdn1 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_dm1 = pm
let fu_dm1 = real(fu)/1e6
let t0_dm1 = db(tm[0])

* cm loop of OTA1: voltage injection
alter vzcm1 acmag=1
alter vzcm1 acphase=0
ac dec 12 10 10g
let tv = -v(cmsense1)/v(cmctrl1)
alter vzcm1 acmag=0
* cm loop of OTA1: current injection
alter izcm1 acmag=1
alter izcm1 acphase=0
ac dec 12 10 10g
let iy = i(vzcm1)
let ti = iy/(1-iy)
let tv = ac3.tv
alter izcm1 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_cm1 = pm
let fu_cm1 = real(fu)/1e6
let t0_cm1 = db(tm[0])

* bn loop of OTA1: voltage injection
alter vzbn1 acmag=1
alter vzbn1 acphase=0
ac dec 12 10 10g
let tv = -v(xnp1)/v(bnin1)
alter vzbn1 acmag=0
* bn loop of OTA1: current injection
alter izbn1 acmag=1
alter izbn1 acphase=0
ac dec 12 10 10g
let iy = i(vzbn1)
let ti = iy/(1-iy)
let tv = ac5.tv
alter izbn1 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_bn1 = pm
let fu_bn1 = real(fu)/1e6
let t0_bn1 = db(tm[0])

* bp loop of OTA1: voltage injection
alter vzbp1 acmag=1
alter vzbp1 acphase=0
ac dec 12 10 10g
let tv = -v(xpp1)/v(bpin1)
alter vzbp1 acmag=0
* bp loop of OTA1: current injection
alter izbp1 acmag=1
alter izbp1 acphase=0
ac dec 12 10 10g
let iy = i(vzbp1)
let ti = iy/(1-iy)
let tv = ac7.tv
alter izbp1 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_bp1 = pm
let fu_bp1 = real(fu)/1e6
let t0_bp1 = db(tm[0])

* dm loop of OTA2: voltage injection
alter vzdp2 acmag=0.5
alter vzdp2 acphase=0
alter vzdn2 acmag=0.5
alter vzdn2 acphase=180
ac dec 12 10 10g
let tv = -(v(sp2)-v(sn2))/(v(ip2)-v(in2))
let a0 = mag((v(outp2)-v(outn2))/(v(ip2)-v(in2)))
let gain_2 = db(a0[0])
let gain_keep2 = gain_2
alter vzdp2 acmag=0
alter vzdn2 acmag=0
* dm loop of OTA2: current injection
alter izdp2 acmag=0.5
alter izdp2 acphase=0
alter izdn2 acmag=0.5
alter izdn2 acphase=180
ac dec 12 10 10g
let iy = (i(vzdp2)-i(vzdn2))
let ti = iy/(1-iy)
let tv = ac9.tv
alter izdp2 acmag=0
alter izdn2 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_dm2 = pm
let fu_dm2 = real(fu)/1e6
let t0_dm2 = db(tm[0])

* cm loop of OTA2: voltage injection
alter vzcm2 acmag=1
alter vzcm2 acphase=0
ac dec 12 10 10g
let tv = -v(cmsense2)/v(cmctrl2)
alter vzcm2 acmag=0
* cm loop of OTA2: current injection
alter izcm2 acmag=1
alter izcm2 acphase=0
ac dec 12 10 10g
let iy = i(vzcm2)
let ti = iy/(1-iy)
let tv = ac11.tv
alter izcm2 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_cm2 = pm
let fu_cm2 = real(fu)/1e6
let t0_cm2 = db(tm[0])

* bn loop of OTA2: voltage injection
alter vzbn2 acmag=1
alter vzbn2 acphase=0
ac dec 12 10 10g
let tv = -v(xnp2)/v(bnin2)
alter vzbn2 acmag=0
* bn loop of OTA2: current injection
alter izbn2 acmag=1
alter izbn2 acphase=0
ac dec 12 10 10g
let iy = i(vzbn2)
let ti = iy/(1-iy)
let tv = ac13.tv
alter izbn2 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_bn2 = pm
let fu_bn2 = real(fu)/1e6
let t0_bn2 = db(tm[0])

* bp loop of OTA2: voltage injection
alter vzbp2 acmag=1
alter vzbp2 acphase=0
ac dec 12 10 10g
let tv = -v(xpp2)/v(bpin2)
alter vzbp2 acmag=0
* bp loop of OTA2: current injection
alter izbp2 acmag=1
alter izbp2 acphase=0
ac dec 12 10 10g
let iy = i(vzbp2)
let ti = iy/(1-iy)
let tv = ac15.tv
alter izbp2 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_bp2 = pm
let fu_bp2 = real(fu)/1e6
let t0_bp2 = db(tm[0])
setplot ac16
let dc_gain_db = ac1.gain_1
let phase_margin_deg = ac2.pm_dm1
let cm_phase_margin_deg = ac4.pm_cm1
print dc_gain_db
print phase_margin_deg
print cm_phase_margin_deg
let booster_phase_margin_deg = ac6.pm_bn1
print booster_phase_margin_deg
let booster_phase_margin_deg = ac8.pm_bp1
print booster_phase_margin_deg
let info_fu = ac2.fu_dm1
let info_t0 = ac2.t0_dm1
let info_pm = ac2.pm_dm1
echo OTA1 dm loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac4.fu_cm1
let info_t0 = ac4.t0_cm1
let info_pm = ac4.pm_cm1
echo OTA1 cm loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac6.fu_bn1
let info_t0 = ac6.t0_bn1
let info_pm = ac6.pm_bn1
echo OTA1 bn loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac8.fu_bp1
let info_t0 = ac8.t0_bp1
let info_pm = ac8.pm_bp1
echo OTA1 bp loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let dc_gain_db = ac9.gain_2
let phase_margin_deg = ac10.pm_dm2
let cm_phase_margin_deg = ac12.pm_cm2
print dc_gain_db
print phase_margin_deg
print cm_phase_margin_deg
let booster_phase_margin_deg = ac14.pm_bn2
print booster_phase_margin_deg
let booster_phase_margin_deg = ac16.pm_bp2
print booster_phase_margin_deg
let info_fu = ac10.fu_dm2
let info_t0 = ac10.t0_dm2
let info_pm = ac10.pm_dm2
echo OTA2 dm loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac12.fu_cm2
let info_t0 = ac12.t0_cm2
let info_pm = ac12.pm_cm2
echo OTA2 cm loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac14.fu_bn2
let info_t0 = ac14.t0_bn2
let info_pm = ac14.pm_bn2
echo OTA2 bn loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac16.fu_bp2
let info_t0 = ac16.t0_bp2
let info_pm = ac16.pm_bp2
echo OTA2 bp loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
.endc
.end
