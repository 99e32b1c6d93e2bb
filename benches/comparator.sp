* kerbp comparator bench

.param tpath=46.72n
.param dv=1m
.csparam vh={vddd/2}
.csparam tpathc={tpath}

vdd vddd 0 {vddd}

* clock at the path rate through 50 ohm, 100 ps edges
vclk clks 0 pulse(0 {vddd} 10n 100p 100p {tpath/2-100p} {tpath})
rclk clks clk 50

* input of alternating sign, changed while the clock is low, behind 1 kohm and the resonator load
vinp ins 0 pwl(0 {0.8+dv/2} 40n {0.8+dv/2} 40.1n {0.8-dv/2} 86.7n {0.8-dv/2} 86.8n {0.8+dv/2}
+ 133.4n {0.8+dv/2} 133.5n {0.8-dv/2})
vinn inr 0 pwl(0 {0.8-dv/2} 40n {0.8-dv/2} 40.1n {0.8+dv/2} 86.7n {0.8+dv/2} 86.8n {0.8-dv/2}
+ 133.4n {0.8-dv/2} 133.5n {0.8+dv/2})
rinp ins inp 1k
rinn inr inn 1k
cinp inp 0 0.5p
cinn inn 0 0.5p

xcmp inp inn clk q qb vddd 0 kerbp_comparator

* DAC logic and copy latch on each output
cq q 0 10f
cqb qb 0 10f

.control
set num_threads=1
save clk q qb inp inn i(vdd)
tran 20p 190n

* decisions at the second to fourth clock edges, signs -, +, -
meas tran d2 trig v(clk) val=$&vh rise=2 targ v(q) val=$&vh fall=1 td=55n
meas tran d3 trig v(clk) val=$&vh rise=3 targ v(q) val=$&vh rise=1 td=102n
meas tran d4 trig v(clk) val=$&vh rise=4 targ v(qb) val=$&vh rise=1 td=149n
let decision_ns = d2
if d3 > decision_ns
  let decision_ns = d3
end
if d4 > decision_ns
  let decision_ns = d4
end
let decision_ns = 1e9 * decision_ns
print decision_ns

* count wrong decisions just before each clock falls
meas tran q1 find v(q) at=32n
meas tran q2 find v(q) at=78n
meas tran q3 find v(q) at=125n
meas tran q4 find v(q) at=172n
let wrong_decisions = (q1 lt $&vh) + (q2 gt $&vh) + (q3 lt $&vh) + (q4 gt $&vh)
print wrong_decisions

* kickback on the inputs while the latch regenerates
let vdiff = v(inp) - v(inn)
let vcm = (v(inp) + v(inn)) / 2
meas tran kdmax max vdiff from=103n to=108n
meas tran kdmin min vdiff from=103n to=108n
meas tran kcmin min vcm from=103n to=108n
meas tran kcmax max vcm from=103n to=108n
let kickback_diff_mv = 1e3 * (kdmax - kdmin)
let kickback_cm_mv = 1e3 * (kcmax - kcmin)
print kickback_diff_mv kickback_cm_mv

* supply over two path cycles
meas tran idd avg i(vdd) from=56.72n to=150.16n
let comparator_uw = -1e6 * idd * $&vh * 2
print comparator_uw
.endc
.end
