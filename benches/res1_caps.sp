* kerbp first resonator capacitor array, trim centre and span

* The array alone, one copy for each sampling capacitor. Its summing plate is
* driven and every other plate is held at 0 V, so each sensing source carries
* the charge that its plate passes to the summing side (reciprocity). The
* divider's chain and middle nodes float, as they do between resets.

.param freq=1e6
.csparam freq={freq}

* Unused supply, which the corners move
vsupply vdd 0 {vdd}
rsupply vdd 0 1meg

* sa_p driven, its sampling bottom plate and trim groups sensed
xdut_ap sa_p_ap ba_p_ap 0 0 0 0 0 0 ka_p1_ap ka_p2_ap ka_p3_ap ma_p_ap ga_p3_ap ga_p2_ap ga_p1_ap
+ ga_p0_ap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 kerbp_res1_caps
vdrive_ap sa_p_ap 0 dc 0 ac 1
vsense_ba_p ba_p_ap 0 dc 0
vsense_ga_p3 ga_p3_ap 0 dc 0
vsense_ga_p2 ga_p2_ap 0 dc 0
vsense_ga_p1 ga_p1_ap 0 dc 0
vsense_ga_p0 ga_p0_ap 0 dc 0
rleak_ka_p1 ka_p1_ap 0 1e12
rleak_ka_p2 ka_p2_ap 0 1e12
rleak_ka_p3 ka_p3_ap 0 1e12
rleak_ma_p ma_p_ap 0 1e12

* sa_n driven
xdut_an 0 0 sa_n_an ba_n_an 0 0 0 0 0 0 0 0 0 0 0 0 ka_n1_an ka_n2_an ka_n3_an ma_n_an ga_n3_an
+ ga_n2_an ga_n1_an ga_n0_an 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 kerbp_res1_caps
vdrive_an sa_n_an 0 dc 0 ac 1
vsense_ba_n ba_n_an 0 dc 0
vsense_ga_n3 ga_n3_an 0 dc 0
vsense_ga_n2 ga_n2_an 0 dc 0
vsense_ga_n1 ga_n1_an 0 dc 0
vsense_ga_n0 ga_n0_an 0 dc 0
rleak_ka_n1 ka_n1_an 0 1e12
rleak_ka_n2 ka_n2_an 0 1e12
rleak_ka_n3 ka_n3_an 0 1e12
rleak_ma_n ma_n_an 0 1e12

* sb_p driven
xdut_bp 0 0 0 0 sb_p_bp bb_p_bp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 kb_p1_bp kb_p2_bp kb_p3_bp
+ mb_p_bp gb_p3_bp gb_p2_bp gb_p1_bp gb_p0_bp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 kerbp_res1_caps
vdrive_bp sb_p_bp 0 dc 0 ac 1
vsense_bb_p bb_p_bp 0 dc 0
vsense_gb_p3 gb_p3_bp 0 dc 0
vsense_gb_p2 gb_p2_bp 0 dc 0
vsense_gb_p1 gb_p1_bp 0 dc 0
vsense_gb_p0 gb_p0_bp 0 dc 0
rleak_kb_p1 kb_p1_bp 0 1e12
rleak_kb_p2 kb_p2_bp 0 1e12
rleak_kb_p3 kb_p3_bp 0 1e12
rleak_mb_p mb_p_bp 0 1e12

* sb_n driven
xdut_bn 0 0 0 0 0 0 sb_n_bn bb_n_bn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 kb_n1_bn
+ kb_n2_bn kb_n3_bn mb_n_bn gb_n3_bn gb_n2_bn gb_n1_bn gb_n0_bn 0 0 0 0 0 0 0 0 0 0 kerbp_res1_caps
vdrive_bn sb_n_bn 0 dc 0 ac 1
vsense_bb_n bb_n_bn 0 dc 0
vsense_gb_n3 gb_n3_bn 0 dc 0
vsense_gb_n2 gb_n2_bn 0 dc 0
vsense_gb_n1 gb_n1_bn 0 dc 0
vsense_gb_n0 gb_n0_bn 0 dc 0
rleak_kb_n1 kb_n1_bn 0 1e12
rleak_kb_n2 kb_n2_bn 0 1e12
rleak_kb_n3 kb_n3_bn 0 1e12
rleak_mb_n mb_n_bn 0 1e12

.control
set num_threads=1
ac lin 1 $&freq $&freq

* Charge passed to each summing plate, in fF for 1 V
let scale = 1e15 / (2 * pi * $&freq)
let bap = scale * imag(i(vsense_ba_p))
let ban = scale * imag(i(vsense_ba_n))
let bbp = scale * imag(i(vsense_bb_p))
let bbn = scale * imag(i(vsense_bb_n))
let a3p = scale * imag(i(vsense_ga_p3))
let a3n = scale * imag(i(vsense_ga_n3))
let b3p = scale * imag(i(vsense_gb_p3))
let b2p = scale * imag(i(vsense_gb_p2))
let b1p = scale * imag(i(vsense_gb_p1))
let b0p = scale * imag(i(vsense_gb_p0))
let b3n = scale * imag(i(vsense_gb_n3))
let b2n = scale * imag(i(vsense_gb_n2))
let b1n = scale * imag(i(vsense_gb_n1))
let b0n = scale * imag(i(vsense_gb_n0))

* Path A with its replica at 1000b, path B at 0000b, 1000b and 1111b
let cap_a_p_ff = real(bap + a3p)
let cap_a_n_ff = real(ban + a3n)
let cap_b_p_ff = real(bbp + b3p)
let cap_b_n_ff = real(bbn + b3n)
let low_p = real(bbp)
let low_n = real(bbn)
let high_p = real(bbp + b3p + b2p + b1p + b0p)
let high_n = real(bbn + b3n + b2n + b1n + b0n)
let lsb_p_ff = (high_p - low_p) / 15
let lsb_n_ff = (high_n - low_n) / 15

* A capacitance or step that is not positive means a broken array or bench
let broken = (cap_a_p_ff le 0) + (cap_a_n_ff le 0) + (lsb_p_ff le 0) + (lsb_n_ff le 0)
if broken > 0
  echo "error: a capacitance or trim step is not positive"
  quit 1
end

* Mid-code error of each side in steps, and the worse one with its sign
let error_p = (cap_b_p_ff - cap_a_p_ff) / lsb_p_ff
let error_n = (cap_b_n_ff - cap_a_n_ff) / lsb_n_ff
let mid_code_error_lsb = error_p
if abs(error_n) > abs(error_p)
  let mid_code_error_lsb = error_n
end

* Span ends against path A, in steps and in parts of path A
let span_low_p_lsb = (low_p - cap_a_p_ff) / lsb_p_ff
let span_high_p_lsb = (high_p - cap_a_p_ff) / lsb_p_ff
let span_low_n_lsb = (low_n - cap_a_n_ff) / lsb_n_ff
let span_high_n_lsb = (high_n - cap_a_n_ff) / lsb_n_ff
let span_low_p_pct = 100 * (low_p - cap_a_p_ff) / cap_a_p_ff
let span_high_p_pct = 100 * (high_p - cap_a_p_ff) / cap_a_p_ff
let span_low_n_pct = 100 * (low_n - cap_a_n_ff) / cap_a_n_ff
let span_high_n_pct = 100 * (high_n - cap_a_n_ff) / cap_a_n_ff

print mid_code_error_lsb error_p error_n
print cap_a_p_ff cap_a_n_ff cap_b_p_ff cap_b_n_ff lsb_p_ff lsb_n_ff
print span_low_p_lsb span_high_p_lsb span_low_n_lsb span_high_n_lsb
print span_low_p_pct span_high_p_pct span_low_n_pct span_high_n_pct
.endc

.end
