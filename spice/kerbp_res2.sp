* kerbp second resonator

.subckt kerbp_res2 inp inn outp outn da dab db dbb vrefp vrefn vcm vcmi ibn
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb
+ c1 c1b c2 c2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vdda vddd vss

* Amplifier
* its CMFB runs on c1/c2, which keep clocking in reset (kerbp_cmclk)
xota sp sn outp outn vcm vcmi c1 c1b c2 c2b ibn vdda vss kerbp_ota2

* Sample the first resonator, path A in p1 and path B in p2
* Inputs cross here: the + side capacitor samples inn, so that y2 gains
* +g2 (inp - inn) and, with bp on the + side, +g2 (bp - bn) as v.
xsiap inn ba_p p1 p1b vdda vss kerbp_tg
xsian inp ba_n p1 p1b vdda vss kerbp_tg
xstap sa_p vcmi p1e p1eb vdda vss kerbp_tg
xstan sa_n vcmi p1e p1eb vdda vss kerbp_tg
xsibp inn bb_p p2 p2b vdda vss kerbp_tg
xsibn inp bb_n p2 p2b vdda vss kerbp_tg
xstbp sb_p vcmi p2e p2eb vdda vss kerbp_tg
xstbn sb_n vcmi p2e p2eb vdda vss kerbp_tg

* Transfer into the summing nodes
xtrap sa_p sp p2 p2b vdda vss kerbp_tg
xtran sa_n sn p2 p2b vdda vss kerbp_tg
xtrbp sb_p sp p1 p1b vdda vss kerbp_tg
xtrbn sb_n sn p1 p1b vdda vss kerbp_tg

* Feed back the decisions
xdaca da dab p2 p2b vrefp vrefn ba_p ba_n vdda vss kerbp_dac
xdacb db dbb p1 p1b vrefp vrefn bb_p bb_n vdda vss kerbp_dac

* Connect the storage pairs, X then IX. The summing-side switches run on the
* summing-side phases (kerbp_sgate), which open before the output side.
* Wide gates here, because two of them sit in series with Ch inside the
* amplifier's loop and the output side passes mid-rail.
xhxa1 caa_s sn p2x2s p2x2sb vdda vss kerbp_tg_wide
xhxa2 caa_o outp p2x2 p2x2b vdda vss kerbp_tg_wide
xhxa3 cba_s sp p2x2s p2x2sb vdda vss kerbp_tg_wide
xhxa4 cba_o outn p2x2 p2x2b vdda vss kerbp_tg_wide
xhia1 caa_s sp p2ix2s p2ix2sb vdda vss kerbp_tg_wide
xhia2 caa_o outn p2ix2 p2ix2b vdda vss kerbp_tg_wide
xhia3 cba_s sn p2ix2s p2ix2sb vdda vss kerbp_tg_wide
xhia4 cba_o outp p2ix2 p2ix2b vdda vss kerbp_tg_wide
xhxb1 cab_s sn p1x1s p1x1sb vdda vss kerbp_tg_wide
xhxb2 cab_o outp p1x1 p1x1b vdda vss kerbp_tg_wide
xhxb3 cbb_s sp p1x1s p1x1sb vdda vss kerbp_tg_wide
xhxb4 cbb_o outn p1x1 p1x1b vdda vss kerbp_tg_wide
xhib1 cab_s sp p1ix1s p1ix1sb vdda vss kerbp_tg_wide
xhib2 cab_o outn p1ix1 p1ix1b vdda vss kerbp_tg_wide
xhib3 cbb_s sn p1ix1s p1ix1sb vdda vss kerbp_tg_wide
xhib4 cbb_o outp p1ix1 p1ix1b vdda vss kerbp_tg_wide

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

* Capacitor array
xcaps sa_p ba_p sa_n ba_n sb_p bb_p sb_n bb_n
+ caa_s caa_o cba_s cba_o cab_s cab_o cbb_s cbb_o vss kerbp_res2_caps

* Estimated wire loads and MIM bottom plates
* Bottom plate (met3) to substrate is taken as 1.2 fF a unit, from the Magic
* extraction values of sky130A (12.4 aF/um2, 41 aF/um on a 5.1 um plate).
* Wires are taken at 0.1 fF/um over the lengths of a first floorplan.
cwsp sp vss 15f
cwsn sn vss 15f
cwop outp vss 30f
cwon outn vss 30f
cwsap sa_p vss 3f
cwbap ba_p vss 17f
cwsan sa_n vss 3f
cwban ba_n vss 17f
cwsbp sb_p vss 3f
cwbbp bb_p vss 17f
cwsbn sb_n vss 3f
cwbbn bb_n vss 17f
cwcaas caa_s vss 3f
cwcaao caa_o vss 53f
cwcbas cba_s vss 3f
cwcbao cba_o vss 53f
cwcabs cab_s vss 3f
cwcabo cab_o vss 53f
cwcbbs cbb_s vss 3f
cwcbbo cbb_o vss 53f

.ends kerbp_res2
