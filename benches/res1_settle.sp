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
+ ca cb clkout vddd 0 kerbp_phasegen
xcmclk clk rst rstb p1 p2 c1 c1b c2 c2b vddd 0 kerbp_cmclk
xsgate p1e p2e p1x1 p1ix1 p2x2 p2ix2 p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vddd 0 kerbp_sgate

* Drive the input slot by slot
* The reset is left 55 ns after RST_N rises and p1 comes first. The differential
* input is +0.30, +0.45, -0.15 and 0 V in the first four slots, and the
* decisions are A +1, B -1, A -1, B +1. The resonator then steps from -0.33
* to +0.33 V in the fourth slot, its largest step.
vinp0 vinp0 0 pwl(0 0.95 83.8n 0.95 84.8n 1.025 107.2n 1.025 108.2n 0.725 130.5n 0.725 131.5n 0.8)
vinn0 vinn0 0 pwl(0 0.65 83.8n 0.65 84.8n 0.575 107.2n 0.575 108.2n 0.875 130.5n 0.875 131.5n 0.8)
rinp vinp0 vinp 50
rinn vinn0 vinn 50

* Drive the decisions between their transfers
vda da0 0 pwl(0 {vddd} 94n {vddd} 94.2n 0)
vdab dab0 0 pwl(0 0 94n 0 94.2n {vddd})
vdb db0 0 pwl(0 0 118n 0 118.2n {vddd})
vdbb dbb0 0 pwl(0 {vddd} 118n {vddd} 118.2n 0)
rda da0 da 100
rdab dab0 dab 100
rdb db0 db 100
rdbb dbb0 dbb 100

* Resonator at mid-code
xres1 vinp vinn outp outn da dab db dbb vddd 0 0 0 vrefp vrefn vcm vcmi ibn1
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb
+ c1 c1b c2 c2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vdda vddd 0 kerbp_res1

* Load with the second resonator's sampling network
* Its bottom plates return from the reference that gives the largest kick,
* and its top plates see vcmi in place of the second amplifier's inputs.
.subckt next_stage inp inn vcmi vrefp vrefn p1 p1b p2 p2b p1e p1eb p2e p2eb vdda vss
xsap inn bap p1 p1b vdda vss kerbp_tg
xsan inp ban p1 p1b vdda vss kerbp_tg
xtap sap vcmi p1e p1eb vdda vss kerbp_tg
xtan san vcmi p1e p1eb vdda vss kerbp_tg
xuap sap vcmi p2 p2b vdda vss kerbp_tg
xuan san vcmi p2 p2b vdda vss kerbp_tg
xrap bap vrefp p2 p2b vdda vss kerbp_tg
xran ban vrefn p2 p2b vdda vss kerbp_tg
xcap sap bap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcan san ban sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsbp inn bbp p2 p2b vdda vss kerbp_tg
xsbn inp bbn p2 p2b vdda vss kerbp_tg
xtbp sbp vcmi p2e p2eb vdda vss kerbp_tg
xtbn sbn vcmi p2e p2eb vdda vss kerbp_tg
xubp sbp vcmi p1 p1b vdda vss kerbp_tg
xubn sbn vcmi p1 p1b vdda vss kerbp_tg
xrbp bbp vrefp p1 p1b vdda vss kerbp_tg
xrbn bbn vrefn p1 p1b vdda vss kerbp_tg
xcbp sbp bbp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcbn sbn bbn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cbap bap vss 17f
cban ban vss 17f
cbbp bbp vss 17f
cbbn bbn vss 17f
.ends next_stage
xload outp outn vcmi vrefp vrefn p1 p1b p2 p2b p1e p1eb p2e p2eb vdda 0 next_stage

.control
set num_threads=1
save v(outp) v(outn) v(p1e) v(p2) v(p2e)
tran 0.2n 154n

* Time the transfer of path B in the fourth slot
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
