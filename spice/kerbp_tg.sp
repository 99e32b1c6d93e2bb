* kerbp transmission gate

.subckt kerbp_tg a b en enb vdda vss
* lvt pair, 20/40 um, 85 to 150 ohm from 0.8 to 1.0 V at tt (tables/tg_ron.csv)
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
.ends kerbp_tg
