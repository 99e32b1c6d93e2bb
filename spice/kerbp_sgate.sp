* kerbp summing-side storage phases

.subckt kerbp_sgate p1e p2e p1x1 p1ix1 p2x2 p2ix2
+ p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vddd vss
* The summing-side switches must close no later than the DAC enables, one
* gate after p1 or p2, and open before the output side. The nfet line
* therefore takes its storage phase through a pass gate and the pfet line is
* one NAND, with the early phase on their gates directly.

* invert p1e for the pass gates and clamps
* 2/6 um for two 16 um pass pfets and two 8 um clamps, about 60 fF
xp1e_in p1e_b p1e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1e_ip p1e_b p1e vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pass p1x1 to p1x1s while p1e is high, clamp it low otherwise
* 8/16 um pass the edge into 166 fF in about 60 ps at tt
xp1x1_tn p1x1 p1e p1x1s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1x1_tp p1x1 p1e_b p1x1s vddd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
* 8 um clamp, line low about 0.15 ns after p1e falls at tt
xp1x1_cl p1x1s p1e_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p1x1sb = NAND(p1x1, p1e)
* 12 um stack, 276 fF low about 0.1 ns after p1x1 rises at tt
xp1x1_na p1x1sb p1x1 p1x1_m vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xp1x1_nb p1x1_m p1e vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* 12 um pull-up, line high about 0.17 ns after p1e falls at tt
xp1x1_pa p1x1sb p1e vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* 2 um keeper, holds the line only until p1x1 rises
xp1x1_pb p1x1sb p1x1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass p1ix1 to p1ix1s while p1e is high, clamp it low otherwise
* 8/16 um pass the edge into 166 fF in about 60 ps at tt
xp1ix1_tn p1ix1 p1e p1ix1s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1ix1_tp p1ix1 p1e_b p1ix1s vddd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
* 8 um clamp, line low about 0.15 ns after p1e falls at tt
xp1ix1_cl p1ix1s p1e_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p1ix1sb = NAND(p1ix1, p1e)
* 12 um stack, 276 fF low about 0.1 ns after p1ix1 rises at tt
xp1ix1_na p1ix1sb p1ix1 p1ix1_m vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xp1ix1_nb p1ix1_m p1e vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* 12 um pull-up, line high about 0.17 ns after p1e falls at tt
xp1ix1_pa p1ix1sb p1e vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* 2 um keeper, holds the line only until p1ix1 rises
xp1ix1_pb p1ix1sb p1ix1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* invert p2e for the pass gates and clamps
* 2/6 um for two 16 um pass pfets and two 8 um clamps, about 60 fF
xp2e_in p2e_b p2e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2e_ip p2e_b p2e vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pass p2x2 to p2x2s while p2e is high, clamp it low otherwise
* 8/16 um pass the edge into 166 fF in about 60 ps at tt
xp2x2_tn p2x2 p2e p2x2s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2x2_tp p2x2 p2e_b p2x2s vddd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
* 8 um clamp, line low about 0.15 ns after p2e falls at tt
xp2x2_cl p2x2s p2e_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p2x2sb = NAND(p2x2, p2e)
* 12 um stack, 276 fF low about 0.1 ns after p2x2 rises at tt
xp2x2_na p2x2sb p2x2 p2x2_m vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xp2x2_nb p2x2_m p2e vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* 12 um pull-up, line high about 0.17 ns after p2e falls at tt
xp2x2_pa p2x2sb p2e vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* 2 um keeper, holds the line only until p2x2 rises
xp2x2_pb p2x2sb p2x2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass p2ix2 to p2ix2s while p2e is high, clamp it low otherwise
* 8/16 um pass the edge into 166 fF in about 60 ps at tt
xp2ix2_tn p2ix2 p2e p2ix2s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2ix2_tp p2ix2 p2e_b p2ix2s vddd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
* 8 um clamp, line low about 0.15 ns after p2e falls at tt
xp2ix2_cl p2ix2s p2e_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p2ix2sb = NAND(p2ix2, p2e)
* 12 um stack, 276 fF low about 0.1 ns after p2ix2 rises at tt
xp2ix2_na p2ix2sb p2ix2 p2ix2_m vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xp2ix2_nb p2ix2_m p2e vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* 12 um pull-up, line high about 0.17 ns after p2e falls at tt
xp2ix2_pa p2ix2sb p2e vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* 2 um keeper, holds the line only until p2ix2 rises
xp2ix2_pb p2ix2sb p2ix2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kerbp_sgate
