* kerbp p-cascode booster

.subckt kerbp_boost_p inp inn out vbn vbp vbpc vdda vss
* tail, 20 uA from ibn at 5 uA/um
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
* input pair near the upper rail, 10 uA each at 2.5 uA/um (gm/ID 15.7)
xina folda inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinb foldb inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* folding sources, 20 uA each at 2.5 uA/um, leaving 10 uA for each cascode
xsrca folda vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsrcb foldb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* folded cascodes let the output reach down to a PMOS gate level; lvt and
* short, because they only carry 10 uA at a small VDS
xcasa mirror vbpc folda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasb out vbpc foldb vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load, L 1 for output resistance, 10 uA at 5 uA/um
xlda mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kerbp_boost_p
