* kerbp ota2 core

.subckt kerbp_ota2_core inp inn outp outn vcm vcmi p1 p1b p2 p2b ibn vdda vss
+ xnp xnn gnp gnn xpp xpn gpp gpn vrn vrp vbp vbpc cmsense cmctrl

* reference diode for the ibn current
xbn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS bias diode and its feed
xbpfeed vbp ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* booster reference for the NMOS cascode sources
xvrnsrc vrn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvrnres vrn vss vss sky130_fd_pr__res_high_po w=0.35 l=24

* booster reference for the PMOS cascode sources and the booster cascode bias
xvrpres vdda vrp vss sky130_fd_pr__res_high_po w=0.35 l=24
xvrpdiode vbpc vbpc vrp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvrpsink vbpc ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
xtail tail ibn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=32 ad=9.28 as=9.86 pd=9.28 ps=13.86

* input pair
xinp xpn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=0.58 ps=15.16
xinn xpp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=0.58 ps=15.16

* PMOS current sources
xsrcp xpp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=148 l=0.5 nf=37 ad=20.88 as=23.2 pd=18.44 ps=19.6
xsrcn xpn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=148 l=0.5 nf=37 ad=20.88 as=23.2 pd=18.44 ps=19.6

* PMOS cascodes
xcpp outp gpp xpp vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
xcpn outn gpn xpn vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9

* NMOS cascodes
xcnp outp gnp xnp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
xcnn outn gnn xnn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74

* NMOS sinks, set by the common-mode loop
xsnkp xnp cmctrl vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xsnkn xnn cmctrl vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22

* common-mode capacitors, pair a sensing in p1 and pair b in p2
xccap tap cas sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xccan tan can sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xccbp tbp cbs sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xccbn tbn cbn sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* sense through pair a in p1, refresh it in p2
xswapn tap p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswapp tap p1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswann tan p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswanp tan p1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswas cas p1 cmsense vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswasn can p1 cmsense vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfapn tap p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfapp tap p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfann tan p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfanp tan p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfas cas p2 ibn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfasn can p2 ibn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense through pair b in p2, refresh it in p1
xswbpn tbp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswbpp tbp p2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswbnn tbn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswbnp tbn p2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswbs cbs p2 cmsense vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswbsn cbn p2 cmsense vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfbpn tbp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfbpp tbp p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfbnn tbn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfbnp tbn p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfbs cbs p1 ibn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfbsn cbn p1 ibn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kerbp_ota2_core
