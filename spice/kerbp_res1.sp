* kerbp first resonator

.subckt kerbp_res1 vinp vinn outp outn da dab db dbb trim3 trim2 trim1 trim0
+ vrefp vrefn vcm vcmi ibn
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb samp sampb
+ c1 c1b c2 c2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vdda vddd vss

* Amplifier
* its CMFB runs on c1/c2, which keep clocking in reset (kerbp_cmclk)
xota sp sn outp outn vcm vcmi c1 c1b c2 c2b ibn vdda vss kerbp_ota1

* Sample the input, path A in p2 and path B in p1
* The + side capacitor of each path sits on the + summing node, so that
* y1 gains -g1 (vinp - vinn) and +g1 (bp - bn) from one transfer.
* The input switches are doubled because at ss_cold a gate passing 0.8 V is
* near cut-off, and its mismatch would set the A to B tracking error.
xsiap vinp ba_p p2 p2b vdda vss kerbp_tg_wide
xsian vinn ba_n p2 p2b vdda vss kerbp_tg_wide
xsiap2 vinp ba_p p2 p2b vdda vss kerbp_tg_wide
xsian2 vinn ba_n p2 p2b vdda vss kerbp_tg_wide
xstap sa_p vs_p p2e p2eb vdda vss kerbp_tg_wide
xstan sa_n vs_n p2e p2eb vdda vss kerbp_tg_wide
xsibp vinp bb_p p1 p1b vdda vss kerbp_tg_wide
xsibn vinn bb_n p1 p1b vdda vss kerbp_tg_wide
xsibp2 vinp bb_p p1 p1b vdda vss kerbp_tg_wide
xsibn2 vinn bb_n p1 p1b vdda vss kerbp_tg_wide
xstbp sb_p vs_p p1e p1eb vdda vss kerbp_tg_wide
xstbn sb_n vs_n p1e p1eb vdda vss kerbp_tg_wide

* Sample both paths on one gate a side
* The early switches of both paths meet at vs_p and vs_n, which one gate a
* side ties to vcmi. It opens at every slot end, before p1e or p2e falls,
* so both paths sample on the same devices and the skew between the p1e and
* p2e drivers drops out.
xssp vs_p vcmi samp sampb vdda vss kerbp_tg_wide
xssn vs_n vcmi samp sampb vdda vss kerbp_tg_wide
* Their channel charge would kick vcmi by about 18 mV at ss_cold just before
* RES2 samples, so dummies switched the other way take back half of it.
* one side's channel, half of the two gates
xdsp vcmi samp vcmi vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
xdsn vcmi sampb vcmi vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61

* Transfer into the summing nodes
xtrap sa_p sp p1 p1b vdda vss kerbp_tg
xtran sa_n sn p1 p1b vdda vss kerbp_tg
xtrbp sb_p sp p2 p2b vdda vss kerbp_tg
xtrbn sb_n sn p2 p2b vdda vss kerbp_tg

* Feed back the decisions
xdaca da dab p1 p1b vrefp vrefn ba_p ba_n vdda vss kerbp_dac
xdacb db dbb p2 p2b vrefp vrefn bb_p bb_n vdda vss kerbp_dac

* Connect the storage pairs, X then IX. The summing-side switches run on the
* summing-side phases (kerbp_sgate), which open before the output side.
* The output side passes mid-rail and takes wide gates. The summing side sits
* at vcmi and takes plain gates, because every gate on the summing node adds
* to its capacitance, which lowers beta and carries the amplifier's noise
* into the next transfer (beta 0.615 with wide gates, 0.656 with plain ones
* at tt).
xhxa1 caa_s sn p1x1s p1x1sb vdda vss kerbp_tg
xhxa2 caa_o outp p1x1 p1x1b vdda vss kerbp_tg_wide
xhxa3 cba_s sp p1x1s p1x1sb vdda vss kerbp_tg
xhxa4 cba_o outn p1x1 p1x1b vdda vss kerbp_tg_wide
xhia1 caa_s sp p1ix1s p1ix1sb vdda vss kerbp_tg
xhia2 caa_o outn p1ix1 p1ix1b vdda vss kerbp_tg_wide
xhia3 cba_s sn p1ix1s p1ix1sb vdda vss kerbp_tg
xhia4 cba_o outp p1ix1 p1ix1b vdda vss kerbp_tg_wide
xhxb1 cab_s sn p2x2s p2x2sb vdda vss kerbp_tg
xhxb2 cab_o outp p2x2 p2x2b vdda vss kerbp_tg_wide
xhxb3 cbb_s sp p2x2s p2x2sb vdda vss kerbp_tg
xhxb4 cbb_o outn p2x2 p2x2b vdda vss kerbp_tg_wide
xhib1 cab_s sp p2ix2s p2ix2sb vdda vss kerbp_tg
xhib2 cab_o outn p2ix2 p2ix2b vdda vss kerbp_tg_wide
xhib3 cbb_s sn p2ix2s p2ix2sb vdda vss kerbp_tg
xhib4 cbb_o outp p2ix2 p2ix2b vdda vss kerbp_tg_wide

* Clear the summing side to vcmi and the driven side to vcm
xrsp sp vcmi rst rstb vdda vss kerbp_tg_small
xrsn sn vcmi rst rstb vdda vss kerbp_tg_small
xrsap sa_p vcmi rst rstb vdda vss kerbp_tg_small
xrsan sa_n vcmi rst rstb vdda vss kerbp_tg_small
xrsbp sb_p vcmi rst rstb vdda vss kerbp_tg_small
xrsbn sb_n vcmi rst rstb vdda vss kerbp_tg_small
xrcaas caa_s vcmi rst rstb vdda vss kerbp_tg_small
xrcbas cba_s vcmi rst rstb vdda vss kerbp_tg_small
xrcabs cab_s vcmi rst rstb vdda vss kerbp_tg_small
xrcbbs cbb_s vcmi rst rstb vdda vss kerbp_tg_small
xrbap ba_p vcm rst rstb vdda vss kerbp_tg_small
xrban ba_n vcm rst rstb vdda vss kerbp_tg_small
xrbbp bb_p vcm rst rstb vdda vss kerbp_tg_small
xrbbn bb_n vcm rst rstb vdda vss kerbp_tg_small
xrcaao caa_o vcm rst rstb vdda vss kerbp_tg_small
xrcbao cba_o vcm rst rstb vdda vss kerbp_tg_small
xrcabo cab_o vcm rst rstb vdda vss kerbp_tg_small
xrcbbo cbb_o vcm rst rstb vdda vss kerbp_tg_small

* Invert the trim code
xti3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti3p trim3b trim3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti2p trim2b trim2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti1p trim1b trim1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xti0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xti0p trim0b trim0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Steer the trim units of Cs1B to the bottom plate or to vcm
xtbp3on gb_p3 bb_p trim3 trim3b vdda vss kerbp_tg
xtbp3off gb_p3 vcm trim3b trim3 vdda vss kerbp_tg
xtbp2on gb_p2 bb_p trim2 trim2b vdda vss kerbp_tg
xtbp2off gb_p2 vcm trim2b trim2 vdda vss kerbp_tg
xtbp1on gb_p1 bb_p trim1 trim1b vdda vss kerbp_tg
xtbp1off gb_p1 vcm trim1b trim1 vdda vss kerbp_tg
xtbp0on gb_p0 bb_p trim0 trim0b vdda vss kerbp_tg
xtbp0off gb_p0 vcm trim0b trim0 vdda vss kerbp_tg
xtbn3on gb_n3 bb_n trim3 trim3b vdda vss kerbp_tg
xtbn3off gb_n3 vcm trim3b trim3 vdda vss kerbp_tg
xtbn2on gb_n2 bb_n trim2 trim2b vdda vss kerbp_tg
xtbn2off gb_n2 vcm trim2b trim2 vdda vss kerbp_tg
xtbn1on gb_n1 bb_n trim1 trim1b vdda vss kerbp_tg
xtbn1off gb_n1 vcm trim1b trim1 vdda vss kerbp_tg
xtbn0on gb_n0 bb_n trim0 trim0b vdda vss kerbp_tg
xtbn0off gb_n0 vcm trim0b trim0 vdda vss kerbp_tg

* Hold the Cs1A replica at mid-code through matching switches
xtap3on ga_p3 ba_p vddd vss vdda vss kerbp_tg
xtap3off ga_p3 vcm vss vddd vdda vss kerbp_tg
xtap2on ga_p2 ba_p vss vddd vdda vss kerbp_tg
xtap2off ga_p2 vcm vddd vss vdda vss kerbp_tg
xtap1on ga_p1 ba_p vss vddd vdda vss kerbp_tg
xtap1off ga_p1 vcm vddd vss vdda vss kerbp_tg
xtap0on ga_p0 ba_p vss vddd vdda vss kerbp_tg
xtap0off ga_p0 vcm vddd vss vdda vss kerbp_tg
xtan3on ga_n3 ba_n vddd vss vdda vss kerbp_tg
xtan3off ga_n3 vcm vss vddd vdda vss kerbp_tg
xtan2on ga_n2 ba_n vss vddd vdda vss kerbp_tg
xtan2off ga_n2 vcm vddd vss vdda vss kerbp_tg
xtan1on ga_n1 ba_n vss vddd vdda vss kerbp_tg
xtan1off ga_n1 vcm vddd vss vdda vss kerbp_tg
xtan0on ga_n0 ba_n vss vddd vdda vss kerbp_tg
xtan0off ga_n0 vcm vddd vss vdda vss kerbp_tg

* Clear the floating divider nodes
xrkap1 ka_p1 rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrmap ma_p rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrkan1 ka_n1 rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrman ma_n rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrkbp1 kb_p1 rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrmbp mb_p rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrkbn1 kb_n1 rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrmbn mb_n rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Capacitor array
xcaps sa_p ba_p sa_n ba_n sb_p bb_p sb_n bb_n
+ ka_p1 ma_p ga_p3 ga_p2 ga_p1 ga_p0
+ ka_n1 ma_n ga_n3 ga_n2 ga_n1 ga_n0
+ kb_p1 mb_p gb_p3 gb_p2 gb_p1 gb_p0
+ kb_n1 mb_n gb_n3 gb_n2 gb_n1 gb_n0
+ caa_s caa_o cba_s cba_o cab_s cab_o cbb_s cbb_o
+ vcm vss kerbp_res1_caps

* Estimated wire loads outside the drawn array
* The array's own plates and wiring come from its extraction. What is left is
* the summing and output nodes and each plate net's run from the array's edge
* to its switches, at 0.1 fF/um over the lengths of a first floorplan.
cwsp sp vss 15f
cwvsp vs_p vss 10f
cwvsn vs_n vss 10f
cwsn sn vss 15f
cwop outp vss 30f
cwon outn vss 30f
* Sampling and storage plates, 30 um each
cwsap sa_p vss 3f
cwbap ba_p vss 3f
cwsan sa_n vss 3f
cwban ba_n vss 3f
cwsbp sb_p vss 3f
cwbbp bb_p vss 3f
cwsbn sb_n vss 3f
cwbbn bb_n vss 3f
cwcaas caa_s vss 3f
cwcaao caa_o vss 3f
cwcbas cba_s vss 3f
cwcbao cba_o vss 3f
cwcabs cab_s vss 3f
cwcabo cab_o vss 3f
cwcbbs cbb_s vss 3f
cwcbbo cbb_o vss 3f
* Trim groups, 20 um each, and the divider nodes to their reset switches
cwgap3 ga_p3 vss 2f
cwgap2 ga_p2 vss 2f
cwgap1 ga_p1 vss 2f
cwgap0 ga_p0 vss 2f
cwgan3 ga_n3 vss 2f
cwgan2 ga_n2 vss 2f
cwgan1 ga_n1 vss 2f
cwgan0 ga_n0 vss 2f
cwgbp3 gb_p3 vss 2f
cwgbp2 gb_p2 vss 2f
cwgbp1 gb_p1 vss 2f
cwgbp0 gb_p0 vss 2f
cwgbn3 gb_n3 vss 2f
cwgbn2 gb_n2 vss 2f
cwgbn1 gb_n1 vss 2f
cwgbn0 gb_n0 vss 2f
cwkap1 ka_p1 vss 1f
cwmap ma_p vss 1f
cwkan1 ka_n1 vss 1f
cwman ma_n vss 1f
cwkbp1 kb_p1 vss 1f
cwmbp mb_p vss 1f
cwkbn1 kb_n1 vss 1f
cwmbn mb_n vss 1f

.ends kerbp_res1
