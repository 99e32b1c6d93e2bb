* kerbp second resonator sampling network as a load

.subckt next_stage inp inn vcmi vrefp vrefn p1 p1b p2 p2b p1e p1eb p2e p2eb vdda vss
xsap inn bap p1 p1b vdda vss kerbp_tg
xsan inp ban p1 p1b vdda vss kerbp_tg
xtap sap vcmi p1e p1eb vdda vss kerbp_tg
xtan san vcmi p1e p1eb vdda vss kerbp_tg
xuap sap vcmi p2 p2b vdda vss kerbp_tg
xuan san vcmi p2 p2b vdda vss kerbp_tg
xrap bap vrefp p2 p2b vdda vss kerbp_tg
xran ban vrefn p2 p2b vdda vss kerbp_tg
xcap sap bap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcan san ban sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsbp inn bbp p2 p2b vdda vss kerbp_tg
xsbn inp bbn p2 p2b vdda vss kerbp_tg
xtbp sbp vcmi p2e p2eb vdda vss kerbp_tg
xtbn sbn vcmi p2e p2eb vdda vss kerbp_tg
xubp sbp vcmi p1 p1b vdda vss kerbp_tg
xubn sbn vcmi p1 p1b vdda vss kerbp_tg
xrbp bbp vrefp p1 p1b vdda vss kerbp_tg
xrbn bbn vrefn p1 p1b vdda vss kerbp_tg
xcbp sbp bbp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcbn sbn bbn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbap bap vss 17f
cban ban vss 17f
cbbp bbp vss 17f
cbbn bbn vss 17f
.ends next_stage
