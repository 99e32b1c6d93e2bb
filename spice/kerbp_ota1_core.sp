* kerbp ota1 core

.subckt kerbp_ota1_core inp inn outp outn vcm vcmi p1 p1b p2 p2b ibn vdda vss
+ xnp xnn gnp gnn xpp xpn gpp gpn vrn vrp vbp vbpc cmsense cmctrl

* reference diode for the ibn current, 5 uA/um like every NMOS mirror
xbn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS bias diode and its feed, 10 uA at 2.5 uA/um like the PMOS sources
xbpfeed vbp ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode reference, a diode at the sinks' own current density (7.2 uA
* per square at 1 um), 10 uA from the PMOS bias. The ibn diode sits about
* 0.2 V lower, so the common-mode loop would hold the outputs 0.2 V high.
xcmfeed vcmref vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmdiode vcmref vcmref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* booster reference for the NMOS cascode sources
* vrn is the VDS of the triode device in a self-cascode, so it follows the
* sink VDSAT over process and temperature, not the poly sheet resistance
xvrnsrc vrng vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode, 0.8 uA/um, near weak inversion
xvrntop vrng vrng vrn vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32
* triode, long for vrn 0.29 V at ss_cold and -40 C to 0.41 V at 85 C, 95 to 145 mV above the sink VDSAT
xvrnbot vrn vrng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* booster reference for the PMOS cascode sources and the booster cascode bias
* The same self-cascode in lvt puts vrp 0.23 to 0.31 V below vdda, 75 to
* 110 mV above the source VDSAT, and vbpc one diode VGS below vrp.
* diode, 10 uA/um, narrow so the booster folding sources keep 170 mV of margin
xvrpdiode vbpc vbpc vrp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* triode, lvt because its gate sits only one lvt VGS below vrp
xvrpbot vrp vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvrpsink vbpc ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 500 uA at 5 uA/um, gm/ID 12.6 and 128 mV VDSAT, 146 mV margin at ss_cold
xtail tail ibn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=14.5 ps=19.08

* input pair, 250 uA each at 3.1 uA/um, gm/ID 16 at tt, wide so that the
* sources and sinks add less noise against its gm
xinp xpn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=91.6 ps=91.6
xinn xpp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=91.6 ps=91.6

* PMOS current sources, about 480 uA each at 2 uA/um, gm/ID 10.4 and 170 mV VDSAT.
* A 1 um length cut their noise by less than 0.1 dB at ff_hot and starved the
* PMOS booster of headroom at ss_cold and 85 C, so they stay short.
xsrcp xpp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.96 pd=17.4 ps=25.98
xsrcn xpn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=60 ad=34.8 as=35.96 pd=17.4 ps=25.98

* PMOS cascodes, about 230 uA at 1.9 uA/um, lvt for headroom at the upper swing end
xcpp outp gpp xpp vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06
xcpn outn gpn xpn vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06

* NMOS cascodes, about 230 uA at 3.8 uA/um, gm/ID 16.8, short L for a high second pole
xcnp outp gnp xnp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
xcnn outn gnn xnn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32

* NMOS sinks, set by the common-mode loop, about 230 uA at 7.2 uA/um and L of
* 1 um, gm/ID 6.3 at tt for low noise, 96 mV margin at ss_cold
xsnkp xnp cmctrl vss vss sky130_fd_pr__nfet_01v8 w=32 l=1.0 nf=16 ad=4.64 as=4.64 pd=36.64 ps=36.64
xsnkn xnn cmctrl vss vss sky130_fd_pr__nfet_01v8 w=32 l=1.0 nf=16 ad=4.64 as=4.64 pd=36.64 ps=36.64

* common-mode capacitors, pair a sensing in p1 and pair b in p2; about 29 fF each, small enough for 75 deg of common-mode margin at ss_cold
xccap tap cas sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xccan tan can sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xccbp tbp cbs sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xccbn tbn cbn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* sense through pair a in p1, refresh it in p2; minimum lvt gates, since they
* only pass the common mode into a few tens of fF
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
xrfas cas p2 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfasn can p2 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xrfbs cbs p1 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfbsn cbn p1 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kerbp_ota1_core
