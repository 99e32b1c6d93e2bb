* kerbp second resonator settling

.include $ROOT/spice/kerbp_res2.sp

.param tclk=23.36n
.csparam vhalf={vddd/2}
.csparam vtop={0.95*vddd}

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp0 vrefp0 0 1.1
rrefp vrefp0 vrefp 10
vrefn0 vrefn0 0 0.5
rrefn vrefn0 vrefn 10
vcm0 vcm0 0 0.8
rcm vcm0 vcm 10
ibias vdda ibias 10u
xbias ibias ibn1 ibn2 vcmi vdda 0 kerbp_bias
rbias1 ibn1 0 60k

* Clock and reset through 50 ohm with 100 ps edges
vclk clks 0 pulse(0 {vddd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 0 5n 0 5.1n {vddd})
rrst rsts rst_n 50

* Phases
xenc clk rst_n ga gb x1 ix1 x2 ix2 run vddd 0 kerbp_encoder
xphase clk rst_n ga gb x1 ix1 x2 ix2 run
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb
+ ca cb clkout samp sampb vddd 0 kerbp_phasegen
xcmclk clk rst rstb p1 p2 c1 c1b c2 c2b vddd 0 kerbp_cmclk
xsgate p1e p2e p1x1 p1ix1 p2x2 p2ix2 p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vddd 0 kerbp_sgate

* Drive the input slot by slot
* The reset is left 55 ns after RST_N rises and p1 comes first. The differential
* input is -0.12, -0.12, 0 and 0 V in the first four slots, and the decisions
* are B +1, A -1, B -1, A +1. The resonator then steps from -0.33 to +0.33 V
* in the fourth slot, its largest step.
vinp0 vinp0 0 pwl(0 0.74 107.2n 0.74 108.2n 0.8)
vinn0 vinn0 0 pwl(0 0.86 107.2n 0.86 108.2n 0.8)
rinp vinp0 inp 50
rinn vinn0 inn 50

* Drive the latched decisions between their transfers
vda da0 0 pwl(0 0 118n 0 118.2n {vddd})
vdab dab0 0 pwl(0 {vddd} 118n {vddd} 118.2n 0)
vdb db0 0 pwl(0 {vddd} 94n {vddd} 94.2n 0)
vdbb dbb0 0 pwl(0 0 94n 0 94.2n {vddd})
rda da0 da 100
rdab dab0 dab 100
rdb db0 db 100
rdbb dbb0 dbb 100

* Resonator
xres2 inp inn outp outn da dab db dbb vrefp vrefn vcm vcmi ibn2
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb
+ c1 c1b c2 c2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vdda vddd 0 kerbp_res2

* Load with both comparators
xcmpa outp outn ca qa qab vddd 0 kerbp_comparator
xcmpb outp outn cb qb qbb vddd 0 kerbp_comparator
cqa qa 0 10f
cqab qab 0 10f
cqb qb 0 10f
cqbb qbb 0 10f

.control
set num_threads=1
save v(outp) v(outn) v(p1e) v(p2) v(p2e)
tran 0.2n 154n

* Time the transfer of path A in the fourth slot
let y = v(outp) - v(outn)
meas tran tedge when v(p2)=$&vhalf rise=2
meas tran tprev when v(p1e)=$&vtop fall=1 td=100n
meas tran tfinal when v(p2e)=$&vtop fall=1 td=$&tedge
let tend = tfinal - 0.1e-9
meas tran ystart find y at=tprev
meas tran yfinal find y at=tend

* Find the last exit from the 0.1 % band
let step_v = yfinal - ystart
let band = 0.001*abs(step_v)
let err = abs(y - yfinal)
meas tran tlast when err=band cross=last from=$&tedge to=$&tend
let settle_ns = (tlast - tedge)*1e9
print step_v settle_ns
.endc
.end
