* kerbp n-cascode booster

.subckt kerbp_boost_n inp inn out vbp vdda vss
* tail, same density as the OTA current sources
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* input pair, pfet_01v8 for its high threshold so the output can sit a VGS above the inputs
* gm/ID about 19 at ss_cold, L 0.3 (tables/gmid_pfet_01v8.csv)
xina mirror inp tail vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
xinb out inn tail vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
* mirror load, long for output resistance
xlda mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kerbp_boost_n
