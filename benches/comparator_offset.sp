* kerbp comparator offset

.csparam vh={vddd/2}

vdd vddd 0 {vddd}

* comparator clock, 10 ns, the input moving only while it is low
vck cks 0 pulse(0 {vddd} 10n 100p 100p 4.9n 10n)
rck cks clk 50

* search: each decision steps the input against itself, 11 mV shrinking by 0.78
vgate gate 0 pulse(0 1 15.5n 100p 100p 2.3n 10n)
bstep 0 off i=-4.583333e-06*exp(-(time-15.5e-9)/4.024771e-08)*tanh(40*(v(q)-v(qb)))*v(gate)
cstep off 0 1p
rhold off 0 1e12

* input at 0.8 V common mode behind the resonator's load
binp ins 0 v=0.8+v(off)/2
binn inr 0 v=0.8-v(off)/2
rinp ins inp 1k
rinn inr inn 1k
cinp inp 0 0.5p
cinn inn 0 0.5p

xcmp inp inn clk q qb vddd 0 kerbp_comparator
cq q 0 10f
cqb qb 0 10f

.options method=gear reltol=0.0001 klu
.control
set num_threads=1
save clk q qb off
tran 20p 251n 0 50p

* trip point, the input level before the last four decisions
meas tran o20 find v(off) at=209.85n
meas tran o21 find v(off) at=219.85n
meas tran o22 find v(off) at=229.85n
meas tran o23 find v(off) at=239.85n

* sign changes over the last eight decisions
meas tran d16 find v(q) at=173.05n
meas tran d17 find v(q) at=183.05n
meas tran d18 find v(q) at=193.05n
meas tran d19 find v(q) at=203.05n
meas tran d20 find v(q) at=213.05n
meas tran d21 find v(q) at=223.05n
meas tran d22 find v(q) at=233.05n
meas tran d23 find v(q) at=243.05n
let search_flips = abs((d17 gt $&vh) - (d16 gt $&vh)) + abs((d18 gt $&vh) - (d17 gt $&vh))
let search_flips = search_flips + abs((d19 gt $&vh) - (d18 gt $&vh)) + abs((d20 gt $&vh) - (d19 gt $&vh))
let search_flips = search_flips + abs((d21 gt $&vh) - (d20 gt $&vh)) + abs((d22 gt $&vh) - (d21 gt $&vh))
let search_flips = search_flips + abs((d23 gt $&vh) - (d22 gt $&vh))
print search_flips

* print the offset only once the search has settled
if search_flips > 1
  let offset_mv = 1e3 * (o20 + o21 + o22 + o23) / 4
  print offset_mv
else
  echo "comparator_offset: the search did not settle, so the offset lies beyond 50 mV"
end
.endc
.end
