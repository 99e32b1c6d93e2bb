* kerbp bias

.subckt kerbp_bias ibias ibn1 ibn2 vcmi vdda vss
* input diode for the IBIAS current, 5 uA/um as in the OTA mirrors
xin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS mirror, L 1 for output resistance; 10 uA a branch at 2.5 uA/um
xpfeed pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout1 ibn1 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout2 ibn2 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input-pair replica near the OTA1 input density (10 uA/um against 12.5), with
* 24 um of poly below it for the quarter-volt of tail headroom
xrsrc replica pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdiode replica replica rtail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrres rtail vss vss sky130_fd_pr__res_high_po w=0.35 l=24

* unity-gain buffer for VCMI
* In reset VCMI holds every summing-side plate of both resonators, about 22 pF
* with the decoupling, so the tail sets the start-up slew: 80 uA (8 x IBIAS)
* gives 3.6 V/us; VCMI settles about 0.35 us after the supply ramp (startup, tt).
xbtail btail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9
* pair and mirror at 40 uA a side, 4 um fingers (tables/gmid_nfet_01v8_lvt.csv)
xbina bmirror replica btail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xbinb vcmi vcmi btail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xbla bmirror bmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xblb vcmi bmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* VCMI decoupling, bottom plates on vss; 2.5 pF holds VCMI against the
* charge of the sampling tops at each phase edge
xdec1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends kerbp_bias
