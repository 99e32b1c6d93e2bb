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
save v(clk) v(xdut.vcmi) v(xdut.xres1.sp) v(xdut.xres1.sn) v(xdut.r1p) v(xdut.r1n) v(xdut.xres2.sp) v(xdut.xres2.sn) v(xdut.r2p) v(xdut.r2n)
run
* benches/startup_post.py reads the levels just before each falling CLK edge
* and prints settle_ns
set filetype=binary
write startup.raw v(clk) v(xdut.vcmi) v(xdut.xres1.sp) v(xdut.xres1.sn) v(xdut.r1p) v(xdut.r1n) v(xdut.xres2.sp) v(xdut.xres2.sn) v(xdut.r2p) v(xdut.r2n)
.endc
.end
