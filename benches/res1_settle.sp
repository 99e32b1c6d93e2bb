* kerbp first resonator settling

.include $ROOT/spice/kerbp_res1.sp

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
rbias2 ibn2 0 60k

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
* The reset is left 55 ns after RST_N rises and p1 comes first. The sixth slot
* is the worst transfer that the loop allows: path B takes a full-scale input
* (-0.6 V differential) against the decision +1 from -0.46 V, while the output
* holds path A at -0.35 V, so it steps by +1.05 V to +0.70 V. The states come
* from the behavioural loop (kerbp/loop.py) at full scale near 10.87 MHz.
* Differential input by slot: -0.6, +0.05, +0.5, 0, -0.6, 0 V.
* Decisions: A -1, B +1, A +1, B -1, A -1, B +1.
vinp0 vinp0 0 pwl(0 0.5 83.8n 0.5 84.8n 0.825 107.2n 0.825 108.2n 1.05
+ 130.5n 1.05 131.5n 0.8 153.9n 0.8 154.9n 0.5 177.2n 0.5 178.2n 0.8)
vinn0 vinn0 0 pwl(0 1.1 83.8n 1.1 84.8n 0.775 107.2n 0.775 108.2n 0.55
+ 130.5n 0.55 131.5n 0.8 153.9n 0.8 154.9n 1.1 177.2n 1.1 178.2n 0.8)
rinp vinp0 vinp 50
rinn vinn0 vinn 50

* Drive the decisions between their transfers
vda da0 0 pwl(0 0 94n 0 94.2n {vddd} 141n {vddd} 141.2n 0)
vdab dab0 0 pwl(0 {vddd} 94n {vddd} 94.2n 0 141n 0 141.2n {vddd})
vdb db0 0 pwl(0 {vddd} 118n {vddd} 118.2n 0 164.5n 0 164.7n {vddd})
vdbb dbb0 0 pwl(0 0 118n 0 118.2n {vddd} 164.5n {vddd} 164.7n 0)
rda da0 da 100
rdab dab0 dab 100
rdb db0 db 100
rdbb dbb0 dbb 100

* Force 20 ps steps over the sixth transfer's first nanoseconds, to catch
* the summing-node peak without slowing the whole run
vstep tstep 0 pwl(177.00n 0 177.02n 1 177.04n 0 177.06n 1 177.08n 0 177.10n 1 177.12n 0
+ 177.14n 1 177.16n 0 177.18n 1 177.20n 0 177.22n 1 177.24n 0 177.26n 1 177.28n 0
+ 177.30n 1 177.32n 0 177.34n 1 177.36n 0 177.38n 1 177.40n 0 177.42n 1 177.44n 0
+ 177.46n 1 177.48n 0 177.50n 1 177.52n 0 177.54n 1 177.56n 0 177.58n 1 177.60n 0
+ 177.62n 1 177.64n 0 177.66n 1 177.68n 0 177.70n 1 177.72n 0 177.74n 1 177.76n 0
+ 177.78n 1 177.80n 0 177.82n 1 177.84n 0 177.86n 1 177.88n 0 177.90n 1 177.92n 0
+ 177.94n 1 177.96n 0 177.98n 1 178.00n 0 178.02n 1 178.04n 0 178.06n 1 178.08n 0
+ 178.10n 1 178.12n 0 178.14n 1 178.16n 0 178.18n 1 178.20n 0 178.22n 1 178.24n 0
+ 178.26n 1 178.28n 0 178.30n 1 178.32n 0 178.34n 1 178.36n 0 178.38n 1 178.40n 0
+ 178.42n 1 178.44n 0 178.46n 1 178.48n 0 178.50n 1 178.52n 0 178.54n 1 178.56n 0
+ 178.58n 1 178.60n 0 178.62n 1 178.64n 0 178.66n 1 178.68n 0 178.70n 1 178.72n 0
+ 178.74n 1 178.76n 0 178.78n 1 178.80n 0 178.82n 1 178.84n 0 178.86n 1 178.88n 0
+ 178.90n 1 178.92n 0 178.94n 1 178.96n 0 178.98n 1 179.00n 0 179.02n 1 179.04n 0
+ 179.06n 1 179.08n 0 179.10n 1 179.12n 0 179.14n 1 179.16n 0 179.18n 1 179.20n 0
+ 179.22n 1 179.24n 0 179.26n 1 179.28n 0 179.30n 1 179.32n 0 179.34n 1 179.36n 0
+ 179.38n 1 179.40n 0 179.42n 1 179.44n 0 179.46n 1 179.48n 0 179.50n 1 179.52n 0
+ 179.54n 1 179.56n 0 179.58n 1 179.60n 0 179.62n 1 179.64n 0 179.66n 1 179.68n 0
+ 179.70n 1 179.72n 0 179.74n 1 179.76n 0 179.78n 1 179.80n 0 179.82n 1 179.84n 0
+ 179.86n 1 179.88n 0 179.90n 1 179.92n 0 179.94n 1 179.96n 0 179.98n 1 180.00n 0)
rstep tstep 0 1k

* Resonator at mid-code
xres1 vinp vinn outp outn da dab db dbb vddd 0 0 0 vrefp vrefn vcm vcmi ibn1
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb samp sampb
+ c1 c1b c2 c2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vdda vddd 0 kerbp_res1

* Load with the second resonator's sampling network
* Its bottom plates return from the reference that gives the largest kick,
* and its top plates see vcmi in place of the second amplifier's inputs.
.include $ROOT/benches/next_stage.sp
xload outp outn vcmi vrefp vrefn p1 p1b p2 p2b p1e p1eb p2e p2eb vdda 0 next_stage

.control
set num_threads=1
save v(outp) v(outn) v(p1e) v(p2) v(p2e) v(xres1.sp) v(xres1.sn)
tran 0.2n 201n

* Time the transfer of path B in the sixth slot
let y = v(outp) - v(outn)
meas tran tedge when v(p2)=$&vhalf rise=3
let tlook = tedge - 3e-9
meas tran tprev when v(p1e)=$&vtop fall=1 td=$&tlook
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

* Peak on the summing nodes in the first nanosecond
* Stop if that nanosecond has left the window of vstep.
let vsum = abs(v(xres1.sp) - v(xres1.sn))
let tpeak = tedge + 1e-9
if (tedge < 177e-9) | (tpeak > 180e-9)
  echo Error: the sixth transfer left the 20 ps window of vstep
  quit 1
end
meas tran speak max vsum from=$&tedge to=$&tpeak
let summing_peak_mv = speak*1e3
print step_v settle_ns summing_peak_mv
.endc
.end
