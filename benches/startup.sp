kerbp start-up from a supply ramp with RST_N low
.include $ROOT/spice/kerbp_res1.sp
.include $ROOT/spice/kerbp_res2.sp
.include $ROOT/spice/kerbp.sp

* supplies ramp in 100 ns, references are up from the start
vsupa vdda_s 0 pwl(0 0 100n {vdd})
rsupa vdda_s vdda 0.5
vsupd vddd_s 0 pwl(0 0 100n {vddd})
rsupd vddd_s vddd 0.5
vsrefp vrefp_s 0 1.10
rsrefp vrefp_s vrefp 10
vsrefn vrefn_s 0 0.50
rsrefn vrefn_s vrefn 10
vscm vcm_s 0 0.80
rscm vcm_s vcm 10
* 10 uA into the IBIAS pin from a high-impedance source
ibias vdda_s ibias 10u
rbias vdda_s ibias 10meg

* clock runs, reset held low
vclk clk_s 0 pulse(0 {vddd} 11.68n 100p 100p 11.58n 23.364486n)
rclk clk_s clk 50
vrst rst_s 0 0
rrst rst_s rst_n 50
vinp vinp_s 0 0.8
rinp vinp_s vinp 100
vinn vinn_s 0 0.8
rinn vinn_s vinn 100
vt3 trim3 0 {vddd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut vdda vddd 0 clk rst_n vinp vinn vrefp vrefn vcm ibias trim3 trim2 trim1 trim0 douta doutb clkout kerbp
cdouta douta 0 20f
cdoutb doutb 0 20f
cclkout clkout 0 20f

.options method=gear reltol=1e-3 klu
.tran 0.2n 1.5u

.control
set num_threads=1
save v(xdut.vcmi) v(xdut.xres1.sp) v(xdut.xres1.sn) v(xdut.r1p) v(xdut.r1n) v(xdut.xres2.sp) v(xdut.xres2.sn) v(xdut.r2p) v(xdut.r2n)
run
* common modes of both OTAs and the bias
let cm_in1 = (v(xdut.xres1.sp) + v(xdut.xres1.sn)) / 2
let cm_out1 = (v(xdut.r1p) + v(xdut.r1n)) / 2
let cm_in2 = (v(xdut.xres2.sp) + v(xdut.xres2.sn)) / 2
let cm_out2 = (v(xdut.r2p) + v(xdut.r2n)) / 2
let bias = v(xdut.vcmi)
* targets: the output common modes go to VCM, the input common modes to VCMI,
* and VCMI to its final value, which must lie in its design window
let vcmi_end = bias[length(bias) - 1]
let target_bias = vcmi_end
let target_cm_in1 = vcmi_end
let target_cm_in2 = vcmi_end
let target_cm_out1 = 0.8
let target_cm_out2 = 0.8
* last time any of them lies 10 mV or more from its target
let last = 0
foreach name bias cm_in1 cm_out1 cm_in2 cm_out2
  let wave = $name
  let target = target_$name
  let away = abs(wave - target) ge 0.01
  let stamp = away * time
  if vecmax(stamp) gt last
    let last = vecmax(stamp)
  end
  let final = wave[length(wave) - 1]
  echo "$name ends at $&final V, target $&target V"
end
* a VCMI outside its window never counts as settled
if vcmi_end lt 0.85 or vcmi_end gt 1.15
  echo "VCMI ends at $&vcmi_end V, outside 0.85 to 1.15 V"
  let last = time[length(time) - 1]
end
let settle_ns = last * 1e9
print settle_ns
.endc
.end
