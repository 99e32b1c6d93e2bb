* kerbp summing-side storage phases

.subckt kerbp_sgate p1e p2e p1x1 p1ix1 p2x2 p2ix2
+ p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vddd vss
* Each storage capacitor's summing-side switch runs on its storage phase AND
* the early phase, so it opens before the output-side switch, as a top plate
* does in bottom-plate sampling. Opened together, the output-side switch and
* the OTA's open-loop step in the non-overlap gap left about -0.17 y on the
* summing nodes' parasitic capacitance, which the next transfer took into the
* other path (doc/failures.rst). It also closes a few gates after the
* output-side switch, once that plate already follows the output.

* p1x1s = p1x1 AND p1e: NAND, then two stages to p1x1sb and three to p1x1s
xp1x1_na p1x1_nd p1x1 p1x1_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1x1_nb p1x1_nm p1e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1x1_pa p1x1_nd p1x1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1x1_pb p1x1_nd p1e vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1x1_an p1x1_a p1x1_nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1x1_ap p1x1_a p1x1_nd vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* drivers: the summing-side switches of both resonators and wire, about
* 0.17 pF on the nfet line and 0.28 pF on the pfet line (half the storage-line
* loads of doc/resonator.rst), sized as the phase generator's own
xp1x1_bn p1x1sb p1x1_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1x1_bp p1x1sb p1x1_a vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xp1x1_cn p1x1_ab p1x1_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1x1_cp p1x1_ab p1x1_a vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1x1_dn p1x1s p1x1_ab vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1x1_dp p1x1s p1x1_ab vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* p1ix1s = p1ix1 AND p1e: NAND, then two stages to p1ix1sb and three to p1ix1s
xp1ix1_na p1ix1_nd p1ix1 p1ix1_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1ix1_nb p1ix1_nm p1e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1ix1_pa p1ix1_nd p1ix1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1ix1_pb p1ix1_nd p1e vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1ix1_an p1ix1_a p1ix1_nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1ix1_ap p1ix1_a p1ix1_nd vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* drivers: the summing-side switches of both resonators and wire, about
* 0.17 pF on the nfet line and 0.28 pF on the pfet line (half the storage-line
* loads of doc/resonator.rst), sized as the phase generator's own
xp1ix1_bn p1ix1sb p1ix1_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1ix1_bp p1ix1sb p1ix1_a vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xp1ix1_cn p1ix1_ab p1ix1_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1ix1_cp p1ix1_ab p1ix1_a vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1ix1_dn p1ix1s p1ix1_ab vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1ix1_dp p1ix1s p1ix1_ab vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* p2x2s = p2x2 AND p2e: NAND, then two stages to p2x2sb and three to p2x2s
xp2x2_na p2x2_nd p2x2 p2x2_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2x2_nb p2x2_nm p2e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2x2_pa p2x2_nd p2x2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2x2_pb p2x2_nd p2e vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2x2_an p2x2_a p2x2_nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2x2_ap p2x2_a p2x2_nd vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* drivers: the summing-side switches of both resonators and wire, about
* 0.17 pF on the nfet line and 0.28 pF on the pfet line (half the storage-line
* loads of doc/resonator.rst), sized as the phase generator's own
xp2x2_bn p2x2sb p2x2_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2x2_bp p2x2sb p2x2_a vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xp2x2_cn p2x2_ab p2x2_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2x2_cp p2x2_ab p2x2_a vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2x2_dn p2x2s p2x2_ab vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2x2_dp p2x2s p2x2_ab vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* p2ix2s = p2ix2 AND p2e: NAND, then two stages to p2ix2sb and three to p2ix2s
xp2ix2_na p2ix2_nd p2ix2 p2ix2_nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2ix2_nb p2ix2_nm p2e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2ix2_pa p2ix2_nd p2ix2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2ix2_pb p2ix2_nd p2e vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2ix2_an p2ix2_a p2ix2_nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2ix2_ap p2ix2_a p2ix2_nd vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* drivers: the summing-side switches of both resonators and wire, about
* 0.17 pF on the nfet line and 0.28 pF on the pfet line (half the storage-line
* loads of doc/resonator.rst), sized as the phase generator's own
xp2ix2_bn p2ix2sb p2ix2_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2ix2_bp p2ix2sb p2ix2_a vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xp2ix2_cn p2ix2_ab p2ix2_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2ix2_cp p2ix2_ab p2ix2_a vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2ix2_dn p2ix2s p2ix2_ab vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2ix2_dp p2ix2s p2ix2_ab vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

.ends kerbp_sgate
