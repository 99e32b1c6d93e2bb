* kerbp small transmission gate

.subckt kerbp_tg_small a b en enb vdda vss
* lvt pair, 2/4 um, a few kohm at mid-rail at ss_cold (tables/tg_ron.csv)
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kerbp_tg_small
