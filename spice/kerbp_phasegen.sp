* kerbp phase generator
.subckt kerbp_phasegen clk rst_n ga gb x1 ix1 x2 ix2 run
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb
+ ca cb clkout samp sampb vddd vss

* buffer the clock
* unit inverter, then 2/4 um for the four slot-end inputs, about 25 fF
xckinn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckinp ckb clk vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckbufn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckbufp ck ckb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slot-end pulses, the clock arriving last
* ga and gb change mid-slot, so only the falling clock edge moves ka or kb
* unit NOR2 with 4 um series pfets, so both edges match a unit inverter
xendana ka gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xendanb ka ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xendapa enda_m gb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xendapb ka ck enda_m vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xendbna kb ga vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xendbnb kb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xendbpa endb_m ga vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xendbpb kb ck endb_m vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release the reset at a slot boundary
* unit NAND2, static once running
xholdna hold_m rst_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdnb rsti run hold_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdpa rsti rst_n vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdpb rsti run vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled core
* 2/8 um NOR2 for the stage inputs and the delay resistor on a and b
xcoreana a ka vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcoreanb a fbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcoreapa corea_m ka vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xcoreapb a fbb corea_m vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xcorebna b kb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcorebnb b fba vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcorebpa coreb_m kb vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xcorebpb b fba coreb_m vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* unit inverter for the feedback resets and the rst stages
xrs1n rs1 rsti vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs1p rs1 rsti vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay a for the late fall of p1
* The delay is an RC of poly resistor and nfet gate capacitor. Their process
* corners partly cancel and neither moves with supply, so the delay spreads
* about 1.4:1 over the corners where a gate chain spreads 2:1. The node falls
* through the delay, which keeps the gate capacitor in inversion.
* 0.69/27 um high_po, about 13 kOhm, into a 2/1 um gate, about 17 fF
xdlyar a dla1 vss sky130_fd_pr__res_high_po w=0.69 l=27
xdlca1 vss dla1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A standard-threshold detector has little overdrive on the slow ramp at ss,
* 1.62 V and -40 C, and lags by about 0.3 ns there. lvt devices keep the lag
* below 0.1 ns, and 0.84/3 um (l=0.35) holds the threshold at 0.50 to 0.55 of VDDD.
xdlya2n dla2 dla1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdlya2p dla2 dla1 vddd vddd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1/2 um into the late NOR2
xdlya3n dla3 dla2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlya3p dla3 dla2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* early and late stages of p1
* The early stage copies the late NOR2 with its second input grounded, so both rise together.
* 2/6 um NOR2 for the 1/4 and 1.3/5.5 um first stages of two drivers
xearan nea a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearand nea vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearapa eara_m a vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xearapb nea vss eara_m vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xlatana nla a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatanb nla dla3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatapa lata_m a vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xlatapb nla dla3 lata_m vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* drive p1e and p1eb
* Lines carry 0.13 to 0.51 pF (Resonators, Phase-line loads). A taper of about
* 3.5 to final stages of 12/48 um keeps edges within about 220 ps at ss_cold
* (tables/delay_ss_cold.csv, 200 fF rows scaled by width). The inverse line has
* one stage less, so its 1.3/5.5 um first stage drives the 12/48 um stage.
xea1n ea1 nea vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea1p ea1 nea vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xea2n ea2 ea1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xea2p ea2 ea1 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xea3n p1e ea2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xea3p p1e ea2 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xea4n ea4 nea vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xea4p ea4 nea vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
* dummy gates match the two storage NAND inputs on la1 (lb1), so the early
* and late lines rise together
xeadn0 vss ea1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeadp0 vddd ea1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xeadn1 vss ea1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeadp1 vddd ea1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xea5n p1eb ea4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xea5p p1eb ea4 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* drive p1 and p1b
xla1n la1 nla vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla1p la1 nla vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla2n la2 la1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla2p la2 la1 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xla3n p1 la2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xla3p p1 la2 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xla4n la4 nla vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xla4p la4 nla vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xla5n p1b la4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xla5p p1b la4 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* drive p1x1 and p1x1b
* 2/3 um NAND2 on la1, then the p1 taper
xsp1x1na sp1x1_m x1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1x1nb np1x1 la1 sp1x1_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1x1pa np1x1 x1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp1x1pb np1x1 la1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1x11n p1x11 np1x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1x11p p1x11 np1x1 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1x12n p1x12 p1x11 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1x12p p1x12 p1x11 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1x13n p1x1 p1x12 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1x13p p1x1 p1x12 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xp1x14n p1x14 np1x1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp1x14p p1x14 np1x1 vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xp1x15n p1x1b p1x14 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1x15p p1x1b p1x14 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* drive p1ix1 and p1ix1b, as p1x1
xsp1ix1na sp1ix1_m ix1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1ix1nb np1ix1 la1 sp1ix1_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1ix1pa np1ix1 ix1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp1ix1pb np1ix1 la1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1ix11n p1ix11 np1ix1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1ix11p p1ix11 np1ix1 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1ix12n p1ix12 p1ix11 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1ix12p p1ix12 p1ix11 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1ix13n p1ix1 p1ix12 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1ix13p p1ix1 p1ix12 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xp1ix14n p1ix14 np1ix1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp1ix14p p1ix14 np1ix1 vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xp1ix15n p1ix1b p1ix14 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp1ix15p p1ix1b p1ix14 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* feed p1 back to the other side
* The feedback starts at nla, the input of the p1 driver, so the p1 and p2
* driver delays cancel and the gap is this delay plus 0.02 to 0.07 ns. Note
* that the gap therefore assumes the designed line loads. 10% more load on the
* p1 lines shortens it by about 5 ps at tt.
* 2/1 um inverter, whose on-resistance is small beside the resistor
xfba0n fba0 nla vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfba0p fba0 nla vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.69/42 um high_po, about 20 kOhm, into a 3/1.3 um gate, about 30 fF
xfbar fba0 fba1 vss sky130_fd_pr__res_high_po w=0.69 l=42
xfbca1 vss fba1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* lvt detector as delay a
xfba2n fba2 fba1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfba2p fba2 fba1 vddd vddd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1.68/1 um NAND2 with rs1, which holds fba high in reset
xfbarna fbar_m rs1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfbarnb fba fba2 fbar_m vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfbarpa fba rs1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbarpb fba fba2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator clock cb, high while p1e is low
* 1/3 then 2/6 um for 21 fF of comparator clock and wire
xcb1n cbi ea2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1p cbi ea2 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcb2n cb cbi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2p cb cbi vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* delay b for the late fall of p2, as delay a
xdlybr b dlb1 vss sky130_fd_pr__res_high_po w=0.69 l=27
xdlcb1 vss dlb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlyb2n dlb2 dlb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdlyb2p dlb2 dlb1 vddd vddd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdlyb3n dlb3 dlb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyb3p dlb3 dlb2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* early and late stages of p2, as p1
xearbn neb b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearbnd neb vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearbpa earb_m b vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xearbpb neb vss earb_m vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xlatbna nlb b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatbnb nlb dlb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatbpa latb_m b vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xlatbpb nlb dlb3 latb_m vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* drive p2e and p2eb, as p1e
xeb1n eb1 neb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeb1p eb1 neb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeb2n eb2 eb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeb2p eb2 eb1 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xeb3n p2e eb2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xeb3p p2e eb2 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xeb4n eb4 neb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xeb4p eb4 neb vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
* dummy gates match the two storage NAND inputs on la1 (lb1), so the early
* and late lines rise together
xebdn0 vss eb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xebdp0 vddd eb1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xebdn1 vss eb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xebdp1 vddd eb1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xeb5n p2eb eb4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xeb5p p2eb eb4 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* drive p2 and p2b, as p1
xlb1n lb1 nlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb1p lb1 nlb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb2n lb2 lb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb2p lb2 lb1 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xlb3n p2 lb2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xlb3p p2 lb2 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xlb4n lb4 nlb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xlb4p lb4 nlb vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xlb5n p2b lb4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xlb5p p2b lb4 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* drive p2x2 and p2x2b, as p1x1
xsp2x2na sp2x2_m x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2x2nb np2x2 lb1 sp2x2_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2x2pa np2x2 x2 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp2x2pb np2x2 lb1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2x21n p2x21 np2x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2x21p p2x21 np2x2 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2x22n p2x22 p2x21 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2x22p p2x22 p2x21 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2x23n p2x2 p2x22 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2x23p p2x2 p2x22 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xp2x24n p2x24 np2x2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp2x24p p2x24 np2x2 vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xp2x25n p2x2b p2x24 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2x25p p2x2b p2x24 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* drive p2ix2 and p2ix2b, as p1x1
xsp2ix2na sp2ix2_m ix2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2ix2nb np2ix2 lb1 sp2ix2_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2ix2pa np2ix2 ix2 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp2ix2pb np2ix2 lb1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2ix21n p2ix21 np2ix2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2ix21p p2ix21 np2ix2 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2ix22n p2ix22 p2ix21 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2ix22p p2ix22 p2ix21 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2ix23n p2ix2 p2ix22 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2ix23p p2ix2 p2ix22 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xp2ix24n p2ix24 np2ix2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp2ix24p p2ix24 np2ix2 vddd vddd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.6 ps=11.6
xp2ix25n p2ix2b p2ix24 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xp2ix25p p2ix2b p2ix24 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* feed p2 back to the other side, as p1
xfbb0n fbb0 nlb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbb0p fbb0 nlb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbbr fbb0 fbb1 vss sky130_fd_pr__res_high_po w=0.69 l=42
xfbcb1 vss fbb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfbb2n fbb2 fbb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfbb2p fbb2 fbb1 vddd vddd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfbbrna fbbr_m rs1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfbbrnb fbb fbb2 fbbr_m vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfbbrpa fbb rs1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbbrpb fbb fbb2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator clock ca, high while p2e is low, as cb
xca1n cai eb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca1p cai eb2 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xca2n ca cai vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca2p ca cai vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* drive rst and rstb
* 3/9 um, then final stages of 12/48 um as the phase drivers
* rst moves only at the release, so the unit rs1 may drive its 12/48 um stage slowly
xrs2n rs2 rs1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrs2p rs2 rs1 vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.3 as=2.61 pd=0.58 ps=10.2
xrs3n rstb rs2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xrs3p rstb rs2 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xrs4n rst rs1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xrs4p rst rs1 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* sampling pulse, low for a while after every falling clock edge
* Both paths sample when samp falls, on these devices alone, so the A to B
* skew does not depend on the p1e and p2e drivers. samp must be fully low
* before p1e or p2e starts to fall, which takes four stages here against
* eight there, and must stay low until they are fully low.
* 2/1 um inverter, whose on-resistance is small beside the resistor
xsd0n sd0 ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd0p sd0 ckb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.69/42 um high_po, about 20 kOhm, into a 3/1.3 um gate, about 30 fF
xsdr sd0 sd1 vss sky130_fd_pr__res_high_po w=0.69 l=42
xsdc1 vss sd1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* lvt detector as delay a, then a unit inverter
xsd2n sd2 sd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsd2p sd2 sd1 vddd vddd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd3n sd3 sd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd3p sd3 sd2 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/4 um NAND2, low from the clock edge until sd3 falls
xsqna sq_m ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsqnb sq sd3 sq_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsqpa sq ckb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsqpb sq sd3 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* samp in two stages, sampb in three, for 150 and 175 fF
* sampb's first stages are twice the p1eb taper's, so that it rises with the
* fall of samp and the dummies in RES1 cancel the shared gates' charge at once
xsa1n sa1 sq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa1p sa1 sq vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsa2n samp sa1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xsa2p samp sa1 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xsb1n sb1 sq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb1p sb1 sq vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsb2n sb2 sb1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
xsb2p sb2 sb1 vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.7
xsb3n sampb sb2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
xsb3p sampb sb2 vddd vddd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9

* drive clkout, rising in the middle of p2
* 1/3 then 4/12 um, fast into the buf_2 input and wire
xco1n co1 gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xco1p co1 gb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xco2n clkout co1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xco2p clkout co1 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.2
.ends
