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
ibias ibias 0 10u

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
* last time any of them lies 10 mV or more from its final value
let last = 0
foreach name bias cm_in1 cm_out1 cm_in2 cm_out2
  let wave = $name
  let final = wave[length(wave) - 1]
  let away = abs(wave - final) ge 0.01
  let stamp = away * time
  if vecmax(stamp) gt last
    let last = vecmax(stamp)
  end
  let fv = final
  echo "$name final $&fv"
end
let settle_ns = last * 1e9
print settle_ns
.endc
.end
