* kerbp n-cascode booster

.subckt kerbp_boost_n inp inn out vbp vdda vss
* tail, 20 uA at 2.5 uA/um, the OTA current-source density
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* input pair, pfet_01v8 for its high threshold so the output can sit a VGS above the inputs
* 10 uA each at 0.25 uA/um, near weak inversion: gm/ID about 16 at tt
* (tables/gmid_pfet_01v8.csv, L 0.5), for loop gain at a low current
xina mirror inp tail vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
xinb out inn tail vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
* mirror load, L 1 for output resistance, 10 uA at 5 uA/um
xlda mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kerbp_boost_n
