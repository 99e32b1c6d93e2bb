* kerbp OTA loop gains in the resonator feedback

* supplies, references and static phases (p1 on, p2 off)
vdd vdd 0 {vdd}
vph p1 0 {vddd}
vphb p1b 0 0
vph2 p2 0 0
vph2b p2b 0 {vddd}
vrp vrefp 0 1.1
vrn vrefn 0 0.5
vcm vcm 0 0.8

* 10 uA into IBIAS through a 10 Mohm source
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ibn1 ibn2 vcmi vddb 0 kerbp_bias
vsupb vdd vddb 0

* OTA1 assembled as in kerbp_ota1, with its loops opened by zero-volt sources
xcore1 ip1 in1 outp1 outn1 vcm vcmi p1 p1b p2 p2b ibn1 vdda1 0
+ xnp1 xnn1 gnp1 gnn1 xpp1 xpn1 gpp1 gpn1 vrn1 vrp1 vbp1 vbpc1 cmsense1 cmctrl1 kerbp_ota1_core
xbnp1 vrn1 bnin1 gnp1 vbp1 vdda1 0 kerbp_boost_n
xbnn1 vrn1 xnn1 gnn1 vbp1 vdda1 0 kerbp_boost_n
xbpp1 vrp1 bpin1 gpp1 ibn1 vbp1 vbpc1 vdda1 0 kerbp_boost_p
xbpn1 vrp1 xpn1 gpn1 ibn1 vbp1 vbpc1 vdda1 0 kerbp_boost_p
vsup1 vdd vdda1 0
cwop1 outp1 0 12f
cwon1 outn1 0 12f
cwgnp1 gnp1 0 3f
cwgnn1 gnn1 0 3f
cwgpp1 gpp1 0 3f
cwgpn1 gpn1 0 3f
cwxnp1 xnp1 0 5f
cwxnn1 xnn1 0 5f
cwxpp1 xpp1 0 5f
cwxpn1 xpn1 0 5f

* break points: zero-volt sources for voltage injection, current sources beside them
vzdp1 ip1 sp1 dc 0 ac 0
vzdn1 in1 sn1 dc 0 ac 0
izdp1 0 ip1 dc 0 ac 0
izdn1 0 in1 dc 0 ac 0
vzcm1 cmctrl1 cmsense1 dc 0 ac 0
izcm1 0 cmctrl1 dc 0 ac 0
vzbn1 bnin1 xnp1 dc 0 ac 0
izbn1 0 bnin1 dc 0 ac 0
vzbp1 bpin1 xpp1 dc 0 ac 0
izbp1 0 bpin1 dc 0 ac 0

* resonator 1 in its transfer phase: Cs from the reference, storage pair X, next-stage load
xtrp1 sap1 sp1 vdd 0 vdd 0 kerbp_tg
xtrn1 san1 sn1 vdd 0 vdd 0 kerbp_tg
xcsp1 sap1 bap1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn1 san1 ban1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdacp1 bap1 vrefp vdd 0 vdd 0 kerbp_tg
xdacn1 ban1 vrefn vdd 0 vdd 0 kerbp_tg
xhsa1 cas1 sn1 vdd 0 vdd 0 kerbp_tg
xhoa1 cao1 outp1 vdd 0 vdd 0 kerbp_tg
xhsb1 cbs1 sp1 vdd 0 vdd 0 kerbp_tg
xhob1 cbo1 outn1 vdd 0 vdd 0 kerbp_tg
xcha1_0 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_0 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha1_1 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_1 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha1_2 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_2 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha1_3 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_3 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha1_4 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_4 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha1_5 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_5 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha1_6 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_6 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha1_7 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_7 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha1_8 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_8 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha1_9 cas1 cao1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb1_9 cbs1 cbo1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bottom plates at 15% of the area capacitance, summing-node wiring 30 fF
cbpcs1p bap1 0 75f
cbpcs1n ban1 0 75f
cbpch1a cao1 0 0.375p
cbpch1b cbo1 0 0.375p
cwsp1 sp1 0 30f
cwsn1 sn1 0 30f
* RES2 sampling capacitors on the outputs, summing side at vcmi
xldp1 outp1 ldp1 vdd 0 vdd 0 kerbp_tg
xldn1 outn1 ldn1 vdd 0 vdd 0 kerbp_tg
xclp1 ldp1 lsp1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcln1 ldn1 lsn1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbpl1p ldp1 0 75f
cbpl1n ldn1 0 75f
xlsp1 lsp1 vcmi vdd 0 vdd 0 kerbp_tg
xlsn1 lsn1 vcmi vdd 0 vdd 0 kerbp_tg

* OTA2 assembled as in kerbp_ota2, with its loops opened by zero-volt sources
xcore2 ip2 in2 outp2 outn2 vcm vcmi p1 p1b p2 p2b ibn2 vdda2 0
+ xnp2 xnn2 gnp2 gnn2 xpp2 xpn2 gpp2 gpn2 vrn2 vrp2 vbp2 vbpc2 cmsense2 cmctrl2 kerbp_ota2_core
xbnp2 vrn2 bnin2 gnp2 vbp2 vdda2 0 kerbp_boost_n
xbnn2 vrn2 xnn2 gnn2 vbp2 vdda2 0 kerbp_boost_n
xbpp2 vrp2 bpin2 gpp2 ibn2 vbp2 vbpc2 vdda2 0 kerbp_boost_p
xbpn2 vrp2 xpn2 gpn2 ibn2 vbp2 vbpc2 vdda2 0 kerbp_boost_p
vsup2 vdd vdda2 0
cwop2 outp2 0 10f
cwon2 outn2 0 10f
cwgnp2 gnp2 0 3f
cwgnn2 gnn2 0 3f
cwgpp2 gpp2 0 3f
cwgpn2 gpn2 0 3f
cwxnp2 xnp2 0 5f
cwxnn2 xnn2 0 5f
cwxpp2 xpp2 0 5f
cwxpn2 xpn2 0 5f

* break points: zero-volt sources for voltage injection, current sources beside them
vzdp2 ip2 sp2 dc 0 ac 0
vzdn2 in2 sn2 dc 0 ac 0
izdp2 0 ip2 dc 0 ac 0
izdn2 0 in2 dc 0 ac 0
vzcm2 cmctrl2 cmsense2 dc 0 ac 0
izcm2 0 cmctrl2 dc 0 ac 0
vzbn2 bnin2 xnp2 dc 0 ac 0
izbn2 0 bnin2 dc 0 ac 0
vzbp2 bpin2 xpp2 dc 0 ac 0
izbp2 0 bpin2 dc 0 ac 0

* resonator 2 in its transfer phase: Cs from the reference, storage pair X, next-stage load
xtrp2 sap2 sp2 vdd 0 vdd 0 kerbp_tg
xtrn2 san2 sn2 vdd 0 vdd 0 kerbp_tg
xcsp2 sap2 bap2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn2 san2 ban2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdacp2 bap2 vrefp vdd 0 vdd 0 kerbp_tg
xdacn2 ban2 vrefn vdd 0 vdd 0 kerbp_tg
xhsa2 cas2 sn2 vdd 0 vdd 0 kerbp_tg
xhoa2 cao2 outp2 vdd 0 vdd 0 kerbp_tg
xhsb2 cbs2 sp2 vdd 0 vdd 0 kerbp_tg
xhob2 cbo2 outn2 vdd 0 vdd 0 kerbp_tg
xcha2_0 cas2 cao2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb2_0 cbs2 cbo2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha2_1 cas2 cao2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb2_1 cbs2 cbo2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha2_2 cas2 cao2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb2_2 cbs2 cbo2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha2_3 cas2 cao2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb2_3 cbs2 cbo2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha2_4 cas2 cao2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb2_4 cbs2 cbo2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha2_5 cas2 cao2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb2_5 cbs2 cbo2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha2_6 cas2 cao2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb2_6 cbs2 cbo2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcha2_7 cas2 cao2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchb2_7 cbs2 cbo2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bottom plates at 15% of the area capacitance, summing-node wiring 30 fF
cbpcs2p bap2 0 75f
cbpcs2n ban2 0 75f
cbpch2a cao2 0 0.300p
cbpch2b cbo2 0 0.300p
cwsp2 sp2 0 30f
cwsn2 sn2 0 30f
* comparator inputs and wiring on the outputs
cldp2 outp2 0 40f
cldn2 outn2 0 40f

* DC servos through 1 TH: summing nodes to vcmi less the differential output,
* CMFB control to the level that puts the output common mode on vcm
bsvp1 svp1 0 v=v(vcmi)-0.5*(v(outp1)-v(outn1))
bsvn1 svn1 0 v=v(vcmi)+0.5*(v(outp1)-v(outn1))
lsvp1 svp1 sp1 1t
lsvn1 svn1 sn1 1t
bsvc1 svc1 0 v=max(0.3,min(1.3,v(ibn1)+2*(0.5*(v(outp1)+v(outn1))-0.8)))
lsvc1 svc1 cmctrl1 1t
.nodeset v(outp1)=0.8 v(outn1)=0.8 v(cmctrl1)=0.75 v(ibn1)=0.75

bsvp2 svp2 0 v=v(vcmi)-0.5*(v(outp2)-v(outn2))
bsvn2 svn2 0 v=v(vcmi)+0.5*(v(outp2)-v(outn2))
lsvp2 svp2 sp2 1t
lsvn2 svn2 sn2 1t
bsvc2 svc2 0 v=max(0.3,min(1.3,v(ibn2)+2*(0.5*(v(outp2)+v(outn2))-0.8)))
lsvc2 svc2 cmctrl2 1t
.nodeset v(outp2)=0.8 v(outn2)=0.8 v(cmctrl2)=0.75 v(ibn2)=0.75

.control
set num_threads=1
option klu
op
let info_i1 = i(vsup1)*1e3
let info_i2 = i(vsup2)*1e3
let info_ib = i(vsupb)*1e3
echo supply current: OTA1 $&info_i1 mA, OTA2 $&info_i2 mA, bias $&info_ib mA
let info_vcmi = v(vcmi)
echo vcmi $&info_vcmi V

* dm loop of OTA1: voltage injection
alter vzdp1 acmag=0.5
alter vzdp1 acphase=0
alter vzdn1 acmag=0.5
alter vzdn1 acphase=180
ac dec 12 10 10g
let tv = -(v(sp1)-v(sn1))/(v(ip1)-v(in1))
let a0 = mag((v(outp1)-v(outn1))/(v(ip1)-v(in1)))
let gain_1 = db(a0[0])
let gain_keep1 = gain_1
alter vzdp1 acmag=0
alter vzdn1 acmag=0
* dm loop of OTA1: current injection
alter izdp1 acmag=0.5
alter izdp1 acphase=0
alter izdn1 acmag=0.5
alter izdn1 acphase=180
ac dec 12 10 10g
let iy = (i(vzdp1)-i(vzdn1))
let ti = iy/(1-iy)
let tv = ac1.tv
alter izdp1 acmag=0
alter izdn1 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_dm1 = pm
let fu_dm1 = real(fu)/1e6
let t0_dm1 = db(tm[0])

* cm loop of OTA1: voltage injection
alter vzcm1 acmag=1
alter vzcm1 acphase=0
ac dec 12 10 10g
let tv = -v(cmsense1)/v(cmctrl1)
alter vzcm1 acmag=0
* cm loop of OTA1: current injection
alter izcm1 acmag=1
alter izcm1 acphase=0
ac dec 12 10 10g
let iy = i(vzcm1)
let ti = iy/(1-iy)
let tv = ac3.tv
alter izcm1 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_cm1 = pm
let fu_cm1 = real(fu)/1e6
let t0_cm1 = db(tm[0])

* bn loop of OTA1: voltage injection
alter vzbn1 acmag=1
alter vzbn1 acphase=0
ac dec 12 10 10g
let tv = -v(xnp1)/v(bnin1)
alter vzbn1 acmag=0
* bn loop of OTA1: current injection
alter izbn1 acmag=1
alter izbn1 acphase=0
ac dec 12 10 10g
let iy = i(vzbn1)
let ti = iy/(1-iy)
let tv = ac5.tv
alter izbn1 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_bn1 = pm
let fu_bn1 = real(fu)/1e6
let t0_bn1 = db(tm[0])

* bp loop of OTA1: voltage injection
alter vzbp1 acmag=1
alter vzbp1 acphase=0
ac dec 12 10 10g
let tv = -v(xpp1)/v(bpin1)
alter vzbp1 acmag=0
* bp loop of OTA1: current injection
alter izbp1 acmag=1
alter izbp1 acphase=0
ac dec 12 10 10g
let iy = i(vzbp1)
let ti = iy/(1-iy)
let tv = ac7.tv
alter izbp1 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_bp1 = pm
let fu_bp1 = real(fu)/1e6
let t0_bp1 = db(tm[0])

* dm loop of OTA2: voltage injection
alter vzdp2 acmag=0.5
alter vzdp2 acphase=0
alter vzdn2 acmag=0.5
alter vzdn2 acphase=180
ac dec 12 10 10g
let tv = -(v(sp2)-v(sn2))/(v(ip2)-v(in2))
let a0 = mag((v(outp2)-v(outn2))/(v(ip2)-v(in2)))
let gain_2 = db(a0[0])
let gain_keep2 = gain_2
alter vzdp2 acmag=0
alter vzdn2 acmag=0
* dm loop of OTA2: current injection
alter izdp2 acmag=0.5
alter izdp2 acphase=0
alter izdn2 acmag=0.5
alter izdn2 acphase=180
ac dec 12 10 10g
let iy = (i(vzdp2)-i(vzdn2))
let ti = iy/(1-iy)
let tv = ac9.tv
alter izdp2 acmag=0
alter izdn2 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_dm2 = pm
let fu_dm2 = real(fu)/1e6
let t0_dm2 = db(tm[0])

* cm loop of OTA2: voltage injection
alter vzcm2 acmag=1
alter vzcm2 acphase=0
ac dec 12 10 10g
let tv = -v(cmsense2)/v(cmctrl2)
alter vzcm2 acmag=0
* cm loop of OTA2: current injection
alter izcm2 acmag=1
alter izcm2 acphase=0
ac dec 12 10 10g
let iy = i(vzcm2)
let ti = iy/(1-iy)
let tv = ac11.tv
alter izcm2 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_cm2 = pm
let fu_cm2 = real(fu)/1e6
let t0_cm2 = db(tm[0])

* bn loop of OTA2: voltage injection
alter vzbn2 acmag=1
alter vzbn2 acphase=0
ac dec 12 10 10g
let tv = -v(xnp2)/v(bnin2)
alter vzbn2 acmag=0
* bn loop of OTA2: current injection
alter izbn2 acmag=1
alter izbn2 acphase=0
ac dec 12 10 10g
let iy = i(vzbn2)
let ti = iy/(1-iy)
let tv = ac13.tv
alter izbn2 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_bn2 = pm
let fu_bn2 = real(fu)/1e6
let t0_bn2 = db(tm[0])

* bp loop of OTA2: voltage injection
alter vzbp2 acmag=1
alter vzbp2 acphase=0
ac dec 12 10 10g
let tv = -v(xpp2)/v(bpin2)
alter vzbp2 acmag=0
* bp loop of OTA2: current injection
alter izbp2 acmag=1
alter izbp2 acphase=0
ac dec 12 10 10g
let iy = i(vzbp2)
let ti = iy/(1-iy)
let tv = ac15.tv
alter izbp2 acmag=0
let t = (tv*ti-1)/(tv+ti+2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
let found = 0
let pm = -999
let fu = 0
while k < length(tm) - 1
  if found = 0
    if tm[k] >= 1
      if tm[k+1] < 1
        let found = 1
        let pm = 180 + tp[k+1] + (tp[k]-tp[k+1])*(tm[k+1]-1)/(tm[k+1]-tm[k])
        let fu = frequency[k+1]
      end
    end
  end
  let k = k + 1
end
let pm_bp2 = pm
let fu_bp2 = real(fu)/1e6
let t0_bp2 = db(tm[0])
setplot ac16
let dc_gain_db = ac1.gain_1
let phase_margin_deg = ac2.pm_dm1
let cm_phase_margin_deg = ac4.pm_cm1
print dc_gain_db
print phase_margin_deg
print cm_phase_margin_deg
let booster_phase_margin_deg = ac6.pm_bn1
print booster_phase_margin_deg
let booster_phase_margin_deg = ac8.pm_bp1
print booster_phase_margin_deg
let info_fu = ac2.fu_dm1
let info_t0 = ac2.t0_dm1
let info_pm = ac2.pm_dm1
echo OTA1 dm loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac4.fu_cm1
let info_t0 = ac4.t0_cm1
let info_pm = ac4.pm_cm1
echo OTA1 cm loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac6.fu_bn1
let info_t0 = ac6.t0_bn1
let info_pm = ac6.pm_bn1
echo OTA1 bn loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac8.fu_bp1
let info_t0 = ac8.t0_bp1
let info_pm = ac8.pm_bp1
echo OTA1 bp loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let dc_gain_db = ac9.gain_2
let phase_margin_deg = ac10.pm_dm2
let cm_phase_margin_deg = ac12.pm_cm2
print dc_gain_db
print phase_margin_deg
print cm_phase_margin_deg
let booster_phase_margin_deg = ac14.pm_bn2
print booster_phase_margin_deg
let booster_phase_margin_deg = ac16.pm_bp2
print booster_phase_margin_deg
let info_fu = ac10.fu_dm2
let info_t0 = ac10.t0_dm2
let info_pm = ac10.pm_dm2
echo OTA2 dm loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac12.fu_cm2
let info_t0 = ac12.t0_cm2
let info_pm = ac12.pm_cm2
echo OTA2 cm loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac14.fu_bn2
let info_t0 = ac14.t0_bn2
let info_pm = ac14.pm_bn2
echo OTA2 bn loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
let info_fu = ac16.fu_bp2
let info_t0 = ac16.t0_bp2
let info_pm = ac16.pm_bp2
echo OTA2 bp loop: unity gain at $&info_fu MHz, phase margin $&info_pm deg, low-frequency loop gain $&info_t0 dB
.endc
.end
