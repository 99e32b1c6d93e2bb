* kerbp wide transmission gate

.subckt kerbp_tg_wide a b en enb vdda vss
* lvt pair, 40/80 um for the first resonator's sampling network, about 210 ohm
* at 0.8 V at ss_cold (tables/tg_ron.csv), to keep the A and B tracking time
* constants within a few ps of each other
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
xp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=12.32 as=12.32 pd=89.93 ps=89.93
.ends kerbp_tg_wide
