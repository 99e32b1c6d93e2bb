* kerbp OTA gain against output swing

* supplies, references and static phases (p1 on, p2 off)
vdd vdd 0 {vdd}
vph p1 0 {vddd}
vphb p1b 0 0
vph2 p2 0 0
vph2b p2b 0 {vddd}
vcm vcm 0 0.8

* 10 uA into IBIAS through a 10 Mohm source
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ibn1 ibn2 vcmi vdd 0 kerbp_bias

* OTA1 assembled as in kerbp_ota1
xcore1 ip1 in1 outp1 outn1 vcm vcmi p1 p1b p2 p2b ibn1 vdd 0
+ xnp1 xnn1 gnp1 gnn1 xpp1 xpn1 gpp1 gpn1 vrn1 vrp1 vbp1 vbpc1 cm1 cm1 kerbp_ota1_core
xbnp1 vrn1 xnp1 gnp1 vbp1 vdd 0 kerbp_boost_n
xbnn1 vrn1 xnn1 gnn1 vbp1 vdd 0 kerbp_boost_n
xbpp1 vrp1 xpp1 gpp1 ibn1 vbp1 vbpc1 vdd 0 kerbp_boost_p
xbpn1 vrp1 xpn1 gpn1 ibn1 vbp1 vbpc1 vdd 0 kerbp_boost_p
cl1p outp1 0 1.6p
cl1n outn1 0 1.6p

* OTA2 assembled as in kerbp_ota2
xcore2 ip2 in2 outp2 outn2 vcm vcmi p1 p1b p2 p2b ibn2 vdd 0
+ xnp2 xnn2 gnp2 gnn2 xpp2 xpn2 gpp2 gpn2 vrn2 vrp2 vbp2 vbpc2 cm2 cm2 kerbp_ota2_core
xbnp2 vrn2 xnp2 gnp2 vbp2 vdd 0 kerbp_boost_n
xbnn2 vrn2 xnn2 gnn2 vbp2 vdd 0 kerbp_boost_n
xbpp2 vrp2 xpp2 gpp2 ibn2 vbp2 vbpc2 vdd 0 kerbp_boost_p
xbpn2 vrp2 xpn2 gpn2 ibn2 vbp2 vbpc2 vdd 0 kerbp_boost_p
cl2p outp2 0 1.1p
cl2n outn2 0 1.1p

* DC servos through 1 TH: the inputs move until the differential output
* reaches its target, and the common-mode node holds the output common
* mode at vcm. The inductors are open at the 10 Hz measurement point.
vtgt1 tgt1 0 0
vtgt2 tgt2 0 0
bsvp1 svp1 0 v=v(vcmi)+0.5*(v(tgt1)-v(outp1)+v(outn1))
bsvn1 svn1 0 v=v(vcmi)-0.5*(v(tgt1)-v(outp1)+v(outn1))
bsvp2 svp2 0 v=v(vcmi)+0.5*(v(tgt2)-v(outp2)+v(outn2))
bsvn2 svn2 0 v=v(vcmi)-0.5*(v(tgt2)-v(outp2)+v(outn2))
lsvp1 svp1 ip1 1t
lsvn1 svn1 in1 1t
lsvp2 svp2 ip2 1t
lsvn2 svn2 in2 1t
bsvc1 svc1 0 v=max(0.3,min(1.3,v(ibn1)+2*(0.5*(v(outp1)+v(outn1))-0.8)))
bsvc2 svc2 0 v=max(0.3,min(1.3,v(ibn2)+2*(0.5*(v(outp2)+v(outn2))-0.8)))
lsvc1 svc1 cm1 1t
lsvc2 svc2 cm2 1t
.nodeset v(outp1)=0.8 v(outn1)=0.8 v(cm1)=0.75 v(ibn1)=0.75
.nodeset v(outp2)=0.8 v(outn2)=0.8 v(cm2)=0.75 v(ibn2)=0.75

* differential test signal through 1 F
vac1 ac1 0 dc 0 ac 1
vac2 ac2 0 dc 0 ac 1
cinp1 ac1 ip1 1
cinp2 ac2 ip2 1

.control
set num_threads=1
option klu

* output levels per side, coarse inside the expected swing
let levels = vector(8)
let levels[1] = 0.2
let levels[2] = 0.3
let levels[3] = 0.4
let levels[4] = 0.45
let levels[5] = 0.5
let levels[6] = 0.55
let levels[7] = 0.6

* keep the loop state in the constants plot, ahead of every analysis
let sides = vector(2)
let count = 0
let k = 0
let last_good = 0
let last_gain = 0
let done = 0
let target = 0
let level = 0
let swing1_mv = 0
let swing2_mv = 0

foreach ota 1 2
  let count = 0
  foreach sign 1 -1
    let k = 0
    let last_good = 0
    let last_gain = 0
    let done = 0
    while k < length(levels)
      if done = 0
        let level = levels[k]
        let target = 2 * $sign * level
        alter vtgt$ota dc = $&target
        ac lin 1 10 10
        let gain = db(mag((v(outp$ota)-v(outn$ota))/(v(ip$ota)-v(in$ota))))
        echo OTA$ota side $sign level $&level V gain $&gain dB
        if gain >= 60
          let last_good = level
          let last_gain = gain
        else
          * interpolate the 60 dB point between the last two levels
          if k > 0
            let last_good = levels[k-1] + (level-levels[k-1])*(last_gain-60)/(last_gain-gain)
          end
          let done = 1
        end
      end
      let k = k + 1
    end
    let sides[count] = last_good
    let count = count + 1
  end
  if $ota = 1
    let swing1_mv = 1000 * vecmin(sides)
  else
    let swing2_mv = 1000 * vecmin(sides)
  end
  alter vtgt$ota dc = 0
end

print swing1_mv
print swing2_mv
.endc

.end
