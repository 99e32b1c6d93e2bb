* kerbp phase generator bench

.param tclk=23.36n
.csparam vh={vddd/2}
.csparam vlow={0.1*vddd}
.csparam vhigh={0.9*vddd}

* supplies, logic and phases apart
vpg vddd 0 {vddd}
vlog vdde 0 {vddd}

* clock and reset through 50 ohm with 100 ps edges
vclk clks 0 pulse(0 {vddd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 0 40n 0 40.1n {vddd})
rrst rsts rst_n 50

xenc clk rst_n ga gb x1 ix1 x2 ix2 run vdde 0 kerbp_encoder
xpg clk rst_n ga gb x1 ix1 x2 ix2 run
+ p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb
+ ca cb clkout samp sampb vddd 0 kerbp_phasegen

* Load each line as the design does: the switch gates of both resonators
* (Resonators, Phase-line loads), the other blocks' gates and 20 fF of
* wire (kerbp.sp). kerbp_cmclk and kerbp_sgate are instances here, so their
* input gates are not counted again.
* p1, p2: 200 + 90 fF of switches, 3 fF of decision-copy latch, wire
cp1 p1 0 313f
cp2 p2 0 313f
* p1b, p2b: 340 + 150 fF, wire
cp1b p1b 0 510f
cp2b p2b 0 510f
* p1e, p2e: 75 + 35 fF, wire
cp1e p1e 0 130f
cp2e p2e 0 130f
* p1eb, p2eb: 125 + 65 fF, wire
cp1eb p1eb 0 210f
cp2eb p2eb 0 210f
* storage lines, output side only: two wide gates a resonator, 73 + 73 fF on
* the nfet lines and 128 + 128 fF on the pfet lines, wire
cp1x1 p1x1 0 166f
cp1ix1 p1ix1 0 166f
cp2x2 p2x2 0 166f
cp2ix2 p2ix2 0 166f
cp1x1b p1x1b 0 276f
cp1ix1b p1ix1b 0 276f
cp2x2b p2x2b 0 276f
cp2ix2b p2ix2b 0 276f
* samp, sampb: the first resonator's two shared sampling gates and their
* dummy, wire
csamp samp 0 150f
csampb sampb 0 175f
* rst: 40 + 30 fF, wire
crst rst 0 90f
* rstb: 60 + 60 fF, wire
crstb rstb 0 140f

* The other blocks that the phase lines drive, each on a supply of its own
vcx vddc 0 {vddd}
vsx vdds 0 {vddd}
xcmclk clk rst rstb p1 p2 c1 c1b c2 c2b vddc 0 kerbp_cmclk
xsgate p1e p2e p1x1 p1ix1 p2x2 p2ix2 p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vdds 0 kerbp_sgate

* CMFB clocks: 8 nfet and 4 pfet switch gates of 1 um in each OTA (14 and
* 7 fF for both), 13 fF of wire
cc1 c1 0 27f
cc2 c2 0 27f
cc1b c1b 0 20f
cc2b c2b 0 20f

* summing-side lines: two plain gates in the first resonator and two wide
* gates in the second, 37 + 73 fF on the nfet lines and 64 + 128 fF on the
* pfet lines, wire
cs1 p1x1s 0 130f
cs2 p1ix1s 0 130f
cs3 p2x2s 0 130f
cs4 p2ix2s 0 130f
cs1b p1x1sb 0 212f
cs2b p1ix1sb 0 212f
cs3b p2x2sb 0 212f
cs4b p2ix2sb 0 212f

* comparator clocks: 13 fF of clock gates, 8 fF of wire
cca ca 0 21f
ccb cb 0 21f
* capture clock: one buf_2 input, 10 fF of wire
cclkout clkout 0 11f

.control
set num_threads=1
save clk rst_n run samp sampb p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1ix1 p2x2 p2ix2 ca cb clkout rst rstb i(vpg) i(vlog)
+ p1x1b p1ix1b p2x2b p2ix2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb
+ c1 c2 xcmclk.ka xcmclk.kb xcmclk.ck xcmclk.ckb i(vcx)
* A 50 ps step bound moved single edge crossings by up to 3 ps (ss, passives
* low), which the skew rows cannot tell from skew, so the bound is 20 ps.
tran 20p 205n 0 20p

* reset holds every phase low
meas tran reset_phase_max_v max v(p1) from=20n to=40n
meas tran reset_p2_max_v max v(p2) from=20n to=40n
meas tran reset_p1x1_max_v max v(p1x1) from=20n to=40n
meas tran reset_p2x2_max_v max v(p2x2) from=20n to=40n
let reset_phase_max_v = vecmax(reset_phase_max_v) + 0
if reset_p2_max_v > reset_phase_max_v
  let reset_phase_max_v = reset_p2_max_v
end
if reset_p1x1_max_v > reset_phase_max_v
  let reset_phase_max_v = reset_p1x1_max_v
end
if reset_p2x2_max_v > reset_phase_max_v
  let reset_phase_max_v = reset_p2x2_max_v
end
print reset_phase_max_v

* edges after the release, two path cycles
let gaps = vector(16)
let leads = vector(4)
let n = 0
let m = 0
foreach k 1 2
  meas tran f1 when v(p1)=$&vh fall=$k td=100n
  meas tran r1b when v(p1b)=$&vh rise=$k td=100n
  meas tran f1e when v(p1e)=$&vh fall=$k td=100n
  meas tran r2 when v(p2)=$&vh rise=$k td=100n
  meas tran f2b when v(p2b)=$&vh fall=$k td=100n
  meas tran r2e when v(p2e)=$&vh rise=$k td=100n
  meas tran f2eb when v(p2eb)=$&vh fall=$k td=100n
  meas tran f2 when v(p2)=$&vh fall=$k td=100n
  meas tran r2b when v(p2b)=$&vh rise=$k td=100n
  meas tran f2e when v(p2e)=$&vh fall=$k td=100n
  meas tran r1 when v(p1)=$&vh rise=$k td=125n
  meas tran f1b when v(p1b)=$&vh fall=$k td=125n
  meas tran r1e when v(p1e)=$&vh rise=$k td=125n
  meas tran f1eb when v(p1eb)=$&vh fall=$k td=125n
  let gaps[n] = r2 - f1
  let gaps[n+1] = f2b - r1b
  let gaps[n+2] = r2e - f1
  let gaps[n+3] = f2eb - r1b
  let gaps[n+4] = r1 - f2
  let gaps[n+5] = f1b - r2b
  let gaps[n+6] = r1e - f2
  let gaps[n+7] = f1eb - r2b
  let n = n + 8
  let leads[m] = f1 - f1e
  let leads[m+1] = f2 - f2e
  let m = m + 2
end
let gap_p1p2_ns = 1e9 * vecmin(gaps[0,3])
let gap_p2p1_ns = 1e9 * vecmin(gaps[4,7])
if 1e9 * vecmin(gaps[8,11]) < gap_p1p2_ns
  let gap_p1p2_ns = 1e9 * vecmin(gaps[8,11])
end
if 1e9 * vecmin(gaps[12,15]) < gap_p2p1_ns
  let gap_p2p1_ns = 1e9 * vecmin(gaps[12,15])
end
let gap_max_ns = 1e9 * vecmax(gaps)
let early_lead_ns = 1e9 * vecmin(leads)
let early_lead_max_ns = 1e9 * vecmax(leads)
print gap_p1p2_ns gap_p2p1_ns gap_max_ns early_lead_ns early_lead_max_ns

* sampling instants against the clock edges that end their slots
* samp falls at every slot end, path B's in odd and path A's in even slots
meas tran da1 trig v(clk) val=$&vh fall=1 td=100n targ v(samp) val=$&vh fall=1 td=100n
meas tran da2 trig v(clk) val=$&vh fall=3 td=100n targ v(samp) val=$&vh fall=3 td=100n
meas tran db1 trig v(clk) val=$&vh fall=2 td=100n targ v(samp) val=$&vh fall=2 td=100n
meas tran db2 trig v(clk) val=$&vh fall=4 td=100n targ v(samp) val=$&vh fall=4 td=100n
let sample_delay_ns = 1e9 * (da1 + da2 + db1 + db2) / 4
let skew_ps = 1e12 * ((da1 + da2) - (db1 + db2)) / 2
meas tran ea1 trig v(clk) val=$&vh fall=1 td=100n targ v(p1e) val=$&vh fall=1 td=100n
meas tran ea2 trig v(clk) val=$&vh fall=3 td=100n targ v(p1e) val=$&vh fall=2 td=100n
meas tran eb1 trig v(clk) val=$&vh fall=2 td=100n targ v(p2e) val=$&vh fall=1 td=100n
meas tran eb2 trig v(clk) val=$&vh fall=4 td=100n targ v(p2e) val=$&vh fall=2 td=100n
let early_skew_ps = 1e12 * ((ea1 + ea2) - (eb1 + eb2)) / 2
print sample_delay_ns skew_ps early_skew_ps

* the shared sampling gate is off before either early gate starts to open,
* and stays off until that gate is fully open
let sgaps = vector(16)
let n = 0
foreach k 1 2
  let odd = 2 * $k - 1
  let even = 2 * $k
  meas tran sf1 when v(samp)=$&vlow fall=$&odd td=100n
  meas tran sr1 when v(sampb)=$&vhigh rise=$&odd td=100n
  meas tran sf2 when v(samp)=$&vlow fall=$&even td=100n
  meas tran sr2 when v(sampb)=$&vhigh rise=$&even td=100n
  meas tran sh1 when v(samp)=$&vlow rise=$&odd td=100n
  meas tran sl1 when v(sampb)=$&vhigh fall=$&odd td=100n
  meas tran sh2 when v(samp)=$&vlow rise=$&even td=100n
  meas tran sl2 when v(sampb)=$&vhigh fall=$&even td=100n
  meas tran pf1 when v(p1e)=$&vhigh fall=$k td=100n
  meas tran pr1 when v(p1eb)=$&vlow rise=$k td=100n
  meas tran pf2 when v(p2e)=$&vhigh fall=$k td=100n
  meas tran pr2 when v(p2eb)=$&vlow rise=$k td=100n
  meas tran qf1 when v(p1e)=$&vlow fall=$k td=100n
  meas tran qr1 when v(p1eb)=$&vhigh rise=$k td=100n
  meas tran qf2 when v(p2e)=$&vlow fall=$k td=100n
  meas tran qr2 when v(p2eb)=$&vhigh rise=$k td=100n
  let sgaps[n] = pf1 - sf1
  let sgaps[n+1] = pr1 - sr1
  let sgaps[n+2] = pf2 - sf2
  let sgaps[n+3] = pr2 - sr2
  let sgaps[n+4] = sh1 - qf1
  let sgaps[n+5] = sl1 - qr1
  let sgaps[n+6] = sh2 - qf2
  let sgaps[n+7] = sl2 - qr2
  let n = n + 8
end
let sample_lead_ns = 1e9 * vecmin(sgaps[0,3])
if 1e9 * vecmin(sgaps[8,11]) < sample_lead_ns
  let sample_lead_ns = 1e9 * vecmin(sgaps[8,11])
end
let sample_hold_ns = 1e9 * vecmin(sgaps[4,7])
if 1e9 * vecmin(sgaps[12,15]) < sample_hold_ns
  let sample_hold_ns = 1e9 * vecmin(sgaps[12,15])
end
meas tran pair_f when v(samp)=$&vh fall=1 td=100n
meas tran pair_r when v(sampb)=$&vh rise=1 td=100n
let sample_pair_ps = 1e12 * (pair_r - pair_f)
print sample_lead_ns sample_hold_ns sample_pair_ps

* comparator clocks, rising after their sampling edge
meas tran ta when v(ca)=$&vh rise=1 td=125n
meas tran tb when v(cb)=$&vh rise=1 td=100n
meas tran sa when v(p2e)=$&vh fall=1 td=125n
meas tran sb when v(p1e)=$&vh fall=1 td=100n
meas tran na when v(p1)=$&vh rise=1 td=125n
meas tran nb when v(p2)=$&vh rise=1 td=100n
meas tran ua when v(ca)=$&vh fall=1 td=100n
meas tran ub when v(p2e)=$&vh rise=1 td=100n
let ca_after_p2e_ns = 1e9 * (ta - sa)
let cb_after_p1e_ns = 1e9 * (tb - sb)
let ca_fall_after_p2e_ns = 1e9 * (ua - ub)
let comparator_budget_ns = 1e9 * (na - ta) + 1
if 1e9 * (nb - tb) + 1 < comparator_budget_ns
  let comparator_budget_ns = 1e9 * (nb - tb) + 1
end
print ca_after_p2e_ns cb_after_p1e_ns ca_fall_after_p2e_ns comparator_budget_ns

* clkout rises in the middle of p2
meas tran co when v(clkout)=$&vh rise=1 td=100n
meas tran cor when v(p2)=$&vh rise=1 td=100n
let clkout_after_p2_ns = 1e9 * (co - cor)
print clkout_after_p2_ns

* storage phases, overlap of any two (negative means the closest approach)
let s1 = (v(p1x1) + v(p1ix1) + abs(v(p1x1) - v(p1ix1))) / 2
let s2 = (v(p2x2) + v(p2ix2) + abs(v(p2x2) - v(p2ix2))) / 2
let on1 = v(p1x1) gt $&vh
let on1i = v(p1ix1) gt $&vh
let on2 = v(p2x2) gt $&vh
let on2i = v(p2ix2) gt $&vh
let both = on1 * on1i + on2 * on2i + (on1 + on1i) * (on2 + on2i)
let overlap = integ(both)
let overlap_ns = 1e9 * vecmax(overlap)
meas tran g1 when s1=$&vh fall=1 td=100n
meas tran g2 when s2=$&vh rise=1 td=100n
meas tran g3 when s2=$&vh fall=1 td=125n
meas tran g4 when s1=$&vh rise=1 td=125n
let storage_overlap_ns = -1e9 * (g2 - g1)
if -1e9 * (g4 - g3) > storage_overlap_ns
  let storage_overlap_ns = -1e9 * (g4 - g3)
end
if overlap_ns > 0
  let storage_overlap_ns = overlap_ns
end
print storage_overlap_ns

* summing-side storage phases open before their output-side lines: how early
* the nfet lines fall and the pfet lines rise
let z1 = (v(p1x1s) + v(p1ix1s) + abs(v(p1x1s) - v(p1ix1s))) / 2
let z2 = (v(p2x2s) + v(p2ix2s) + abs(v(p2x2s) - v(p2ix2s))) / 2
let b1 = (v(p1x1b) + v(p1ix1b) - abs(v(p1x1b) - v(p1ix1b))) / 2
let b2 = (v(p2x2b) + v(p2ix2b) - abs(v(p2x2b) - v(p2ix2b))) / 2
let zb1 = (v(p1x1sb) + v(p1ix1sb) - abs(v(p1x1sb) - v(p1ix1sb))) / 2
let zb2 = (v(p2x2sb) + v(p2ix2sb) - abs(v(p2x2sb) - v(p2ix2sb))) / 2
meas tran h1 when s1=$&vh fall=1 td=100n
meas tran k1 when z1=$&vh fall=1 td=100n
meas tran h2 when s2=$&vh fall=1 td=100n
meas tran k2 when z2=$&vh fall=1 td=100n
meas tran h3 when b1=$&vh rise=1 td=100n
meas tran k3 when zb1=$&vh rise=1 td=100n
meas tran h4 when b2=$&vh rise=1 td=100n
meas tran k4 when zb2=$&vh rise=1 td=100n
let sleads = vector(4)
let sleads[0] = h1 - k1
let sleads[1] = h2 - k2
let sleads[2] = h3 - k3
let sleads[3] = h4 - k4
let summing_lead_ns = 1e9 * vecmin(sleads)
print summing_lead_ns

* summing side opening after the early phase falls
meas tran e1 when v(p1e)=$&vh fall=1 td=100n
meas tran e2 when v(p2e)=$&vh fall=1 td=100n
let slags = vector(4)
let slags[0] = k1 - e1
let slags[1] = k2 - e2
let slags[2] = k3 - e1
let slags[3] = k4 - e2
let summing_open_ns = 1e9 * vecmax(slags)
print summing_open_ns

* slowest 10-90% edge on the loaded phase lines
let edges = vector(16)
let n = 0
foreach line p1 p1b p1e p1eb p1x1 p2ix2 samp sampb
  meas tran er trig v($line) val=$&vlow rise=1 td=100n targ v($line) val=$&vhigh rise=1 td=100n
  meas tran ef trig v($line) val=$&vhigh fall=1 td=100n targ v($line) val=$&vlow fall=1 td=100n
  let edges[n] = er
  let edges[n+1] = ef
  let n = n + 2
end
let edge_max_ps = 1e12 * vecmax(edges)
print edge_max_ps

* CMFB clocks after their phases, rising and falling
meas tran a1r when v(p1)=$&vh rise=1 td=125n
meas tran c1r when v(c1)=$&vh rise=1 td=125n
meas tran a1f when v(p1)=$&vh fall=1 td=100n
meas tran c1f when v(c1)=$&vh fall=1 td=100n
meas tran a2r when v(p2)=$&vh rise=1 td=100n
meas tran c2r when v(c2)=$&vh rise=1 td=100n
meas tran a2f when v(p2)=$&vh fall=1 td=125n
meas tran c2f when v(c2)=$&vh fall=1 td=125n
let c1_rise_ps = 1e12 * (c1r - a1r)
let c1_fall_ps = 1e12 * (c1f - a1f)
let c2_rise_ps = 1e12 * (c2r - a2r)
let c2_fall_ps = 1e12 * (c2f - a2f)
let cmclk_skew_ps = abs(c1_rise_ps - c2_rise_ps)
if abs(c1_fall_ps - c2_fall_ps) > cmclk_skew_ps
  let cmclk_skew_ps = abs(c1_fall_ps - c2_fall_ps)
end
print c1_rise_ps c2_rise_ps c1_fall_ps c2_fall_ps cmclk_skew_ps

* reset-mode clocking of kerbp_cmclk, idle while running
let idle = vector(4)
let n = 0
foreach node xcmclk.ka xcmclk.kb xcmclk.ck xcmclk.ckb
  meas tran hi max v($node) from=100n to=205n
  meas tran lo min v($node) from=100n to=205n
  let idle[n] = hi - lo
  let n = n + 1
end
let cmclk_idle_v = vecmax(idle)
print cmclk_idle_v

* supply over two path cycles, phases and logic apart
meas tran ipg avg i(vpg) from=106n to=152.72n
meas tran ilog avg i(vlog) from=106n to=152.72n
let supply_uw = -1e6 * (ipg + ilog) * $&vh * 2
let logic_uw = -1e6 * ilog * $&vh * 2
meas tran icm avg i(vcx) from=106n to=152.72n
let cmclk_uw = -1e6 * icm * $&vh * 2
print supply_uw logic_uw cmclk_uw
.endc
.end
