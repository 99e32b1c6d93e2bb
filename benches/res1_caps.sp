* kerbp first resonator capacitor array, trim centre and span

* The array alone, one copy for each path. The path's two summing plates are
* driven in antiphase and every other plate is held at 0 V, so each sensing
* source carries the charge that its plate passes to the summing pair
* (reciprocity). The divider's chain and middle nodes float, as they do
* between resets.
* Drive both sides together, never one alone: each side's middle node and
* bottom plates couple to the other side's summing plate, and a side driven
* alone with the other held at 0 V misses that share of the step.

.param freq=1e6
.csparam freq={freq}

* Unused supply, which the corners move
vsupply vdd 0 {vdd}
rsupply vdd 0 1meg

* Path A driven, its bottom plates and trim groups sensed
xdut_a sa_p_a ba_p_a sa_n_a ba_n_a 0 0 0 0 ka_p1_a ma_p_a ga_p3_a ga_p2_a ga_p1_a ga_p0_a
+ ka_n1_a ma_n_a ga_n3_a ga_n2_a ga_n1_a ga_n0_a 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 kerbp_res1_caps
vdrive_ap sa_p_a 0 dc 0 ac 1
vdrive_an sa_n_a 0 dc 0 ac 1 180
vsense_ba_p ba_p_a 0 dc 0
vsense_ga_p3 ga_p3_a 0 dc 0
vsense_ga_p2 ga_p2_a 0 dc 0
vsense_ga_p1 ga_p1_a 0 dc 0
vsense_ga_p0 ga_p0_a 0 dc 0
vsense_ba_n ba_n_a 0 dc 0
vsense_ga_n3 ga_n3_a 0 dc 0
vsense_ga_n2 ga_n2_a 0 dc 0
vsense_ga_n1 ga_n1_a 0 dc 0
vsense_ga_n0 ga_n0_a 0 dc 0
rleak_ka_p1 ka_p1_a 0 1e12
rleak_ma_p ma_p_a 0 1e12
rleak_ka_n1 ka_n1_a 0 1e12
rleak_ma_n ma_n_a 0 1e12

* Path B driven
xdut_b 0 0 0 0 sb_p_b bb_p_b sb_n_b bb_n_b 0 0 0 0 0 0 0 0 0 0 0 0
+ kb_p1_b mb_p_b gb_p3_b gb_p2_b gb_p1_b gb_p0_b kb_n1_b mb_n_b gb_n3_b gb_n2_b gb_n1_b gb_n0_b
+ 0 0 0 0 0 0 0 0 0 0 kerbp_res1_caps
vdrive_bp sb_p_b 0 dc 0 ac 1
vdrive_bn sb_n_b 0 dc 0 ac 1 180
vsense_bb_p bb_p_b 0 dc 0
vsense_gb_p3 gb_p3_b 0 dc 0
vsense_gb_p2 gb_p2_b 0 dc 0
vsense_gb_p1 gb_p1_b 0 dc 0
vsense_gb_p0 gb_p0_b 0 dc 0
vsense_bb_n bb_n_b 0 dc 0
vsense_gb_n3 gb_n3_b 0 dc 0
vsense_gb_n2 gb_n2_b 0 dc 0
vsense_gb_n1 gb_n1_b 0 dc 0
vsense_gb_n0 gb_n0_b 0 dc 0
rleak_kb_p1 kb_p1_b 0 1e12
rleak_mb_p mb_p_b 0 1e12
rleak_kb_n1 kb_n1_b 0 1e12
rleak_mb_n mb_n_b 0 1e12

.control
set num_threads=1
ac lin 1 $&freq $&freq

* Charge that each plate passes to the summing pair, in fF for 1 V on the plate,
* with the - side's plates taken at the sign of their drive
let scale = 1e15 / (2 * pi * $&freq)
let bap = scale * imag(i(vsense_ba_p))
let ban = -scale * imag(i(vsense_ba_n))
let bbp = scale * imag(i(vsense_bb_p))
let bbn = -scale * imag(i(vsense_bb_n))
let a3p = scale * imag(i(vsense_ga_p3))
let a3n = -scale * imag(i(vsense_ga_n3))
let gbp = scale * imag(i(vsense_gb_p3) + i(vsense_gb_p2) + i(vsense_gb_p1) + i(vsense_gb_p0))
let gbn = -scale * imag(i(vsense_gb_n3) + i(vsense_gb_n2) + i(vsense_gb_n1) + i(vsense_gb_n0))
let b3p = scale * imag(i(vsense_gb_p3))
let b3n = -scale * imag(i(vsense_gb_n3))

* Each side with path A's replica and path B at 1000b, and each side's step
let cap_a_p_ff = real(bap + a3p)
let cap_a_n_ff = real(ban + a3n)
let cap_b_p_ff = real(bbp + b3p)
let cap_b_n_ff = real(bbn + b3n)
let lsb_p_ff = real(gbp) / 15
let lsb_n_ff = real(gbn) / 15

* Differential capacitance of each path, and path B at 0000b and 1111b
let cap_a_ff = (cap_a_p_ff + cap_a_n_ff) / 2
let cap_b_ff = (cap_b_p_ff + cap_b_n_ff) / 2
let low = real(bbp + bbn) / 2
let high = low + 15 * (lsb_p_ff + lsb_n_ff) / 2
let lsb_ff = (lsb_p_ff + lsb_n_ff) / 2
let lsb_pct = 100 * lsb_ff / cap_a_ff

* A capacitance or step that is not positive means a broken array or bench
let broken = (cap_a_p_ff le 0) + (cap_a_n_ff le 0) + (lsb_p_ff le 0) + (lsb_n_ff le 0)
if broken > 0
  echo "error: a capacitance or trim step is not positive"
  quit 1
end

* Mid-code error of each side in its own steps, and the worse one with its sign
let error_p = (cap_b_p_ff - cap_a_p_ff) / lsb_p_ff
let error_n = (cap_b_n_ff - cap_a_n_ff) / lsb_n_ff
let mid_code_error_lsb = error_p
if abs(error_n) > abs(error_p)
  let mid_code_error_lsb = error_n
end

* Span ends against path A, in steps and in parts of path A
let span_low_lsb = (low - cap_a_ff) / lsb_ff
let span_high_lsb = (high - cap_a_ff) / lsb_ff
let span_low_pct = 100 * (low - cap_a_ff) / cap_a_ff
let span_high_pct = 100 * (high - cap_a_ff) / cap_a_ff

print mid_code_error_lsb error_p error_n
print cap_a_ff cap_b_ff cap_a_p_ff cap_a_n_ff cap_b_p_ff cap_b_n_ff
print lsb_ff lsb_pct lsb_p_ff lsb_n_ff
print span_low_lsb span_high_lsb span_low_pct span_high_pct
.endc

.end
