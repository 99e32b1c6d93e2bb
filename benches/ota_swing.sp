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

* differential input around vcmi, swept in DC
vdif1 dif1 0 0
vdif2 dif2 0 0
binp1 ip1 0 v=v(vcmi)+0.5*v(dif1)
binn1 in1 0 v=v(vcmi)-0.5*v(dif1)
binp2 ip2 0 v=v(vcmi)+0.5*v(dif2)
binn2 in2 0 v=v(vcmi)-0.5*v(dif2)

* common-mode servo through 1 TH, in place of the switched-capacitor refresh
bsvc1 svc1 0 v=max(0.3,min(1.3,v(ibn1)+2*(0.5*(v(outp1)+v(outn1))-0.8)))
bsvc2 svc2 0 v=max(0.3,min(1.3,v(ibn2)+2*(0.5*(v(outp2)+v(outn2))-0.8)))
lsvc1 svc1 cm1 1t
lsvc2 svc2 cm2 1t
.nodeset v(cm1)=0.75 v(ibn1)=0.75 v(cm2)=0.75 v(ibn2)=0.75

.control
set num_threads=1
option klu
* tight tolerances, because the gain comes from the slope of the DC transfer
option reltol=1e-6 vntol=1e-10 abstol=1e-15

* keep the loop state in the constants plot, ahead of every analysis
let crossing = 0
let centre = 0
let k = 0
let side = 0
let swing1_mv = 0
let swing2_mv = 0

foreach ota 1 2
  * find the input offset with a coarse sweep
  dc vdif$ota -10m 10m 20u
  let out = v(outp$ota) - v(outn$ota)
  let dif = v(dif$ota)
  let k = 0
  while k < length(out) - 1
    if out[k] < 0
      if out[k+1] >= 0
        let crossing = dif[k] - out[k] * (dif[k+1] - dif[k]) / (out[k+1] - out[k])
      end
    end
    let k = k + 1
  end
  echo OTA$ota input offset $&crossing V

  * sweep finely around it and take the slope
  let lo = crossing - 0.5m
  let hi = crossing + 0.5m
  dc vdif$ota $&lo $&hi 0.25u
  let out = v(outp$ota) - v(outn$ota)
  let gain = db(abs(deriv(out) / deriv(v(dif$ota))))

  * walk out from the centre on each side while the gain holds 60 dB
  let centre = 0
  let k = 0
  while k < length(out) - 1
    if out[k] < 0
      if out[k+1] >= 0
        let centre = k
      end
    end
    let k = k + 1
  end
  let k = centre
  while k < length(out) - 1
    if gain[k+1] < 60
      break
    end
    let k = k + 1
  end
  let upper = 0.5 * out[k]
  let k = centre
  while k > 0
    if gain[k-1] < 60
      break
    end
    let k = k - 1
  end
  let lower = -0.5 * out[k]
  echo OTA$ota 60 dB swing: $&upper V above vcm, $&lower V below, gain at centre $&gain[$&centre] dB
  let side = upper
  if lower < upper
    let side = lower
  end
  if $ota = 1
    let swing1_mv = 1000 * side
  else
    let swing2_mv = 1000 * side
  end
end

print swing1_mv
print swing2_mv
.endc

.end
