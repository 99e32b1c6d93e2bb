Corners and mismatch
====================

The signed-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and
capacitors low), and the benches that name temperatures run at -40, 27 and
85 C at each of them. Their figures are printed by ``signoff run
signoff/kerbp.toml`` and are collected in the README. This note covers what
those corners do not reach: the crossings of the supply, temperature and
process ranges, and the mismatch between path A and path B.

Crossings
---------

Each block's shortest bench was run once at five crossings on 2026-12-23,
with schematic transistors and the drawn array's extraction, by ``make
crossings`` (``benches/crossings.py``). The supply and temperature crossings
use ``signoff sim signoff/kerbp.toml BENCH --corner C --at ...``. The passive
crossings pair a corner's transistors with the other extreme of the resistor
and capacitor models, which no signed-off corner does. The script runs the
corner through ``signoff sim``, swaps the passive model files in each
generated deck and runs ngspice again in the same folder. Rows with
mismatch samples are left out there. The figures are in
``build/crossings/figures.csv``. Each value is the worst over both OTAs and,
for the passive crossings, over -40, 27 and 85 C.

The phase generator's figures come from a second run of its bench alone
(``benches/crossings.py --benches phasegen``), after its step bound was cut
from 50 to 20 ps, and the comparator's from a third (``benches/crossings.py
--benches comparator``), after its input pair was widened for offset
(doc/failures.rst). The RES1 benches ran on the array before its storage
capacitors were moved to rows of their own (doc/failures.rst). That change
left ``res1_settle`` at ss_cold unchanged (17.02 ns at 85 C before and
after).

.. list-table::
   :header-rows: 1

   * - Figure (row bound)
     - ff, 1.62 V, 85 C
     - ff, 1.98 V, -40 C
     - ss, 1.98 V, 85 C
     - ff, passives high
     - ss, passives low
   * - comparator decision_ns (at most 1)
     - 0.374
     - 0.285
     - 0.425
     - 0.296
     - 0.615
   * - phasegen gap_p1p2_ns, least (0.5 to 1)
     - 0.652
     - 0.594
     - 0.809
     - 0.819
     - 0.685
   * - phasegen gap_max_ns, most (0.5 to 1)
     - 0.719
     - 0.637
     - 0.874
     - 0.874
     - 0.756
   * - phasegen early_lead_ns (0.2 to 0.5)
     - 0.302
     - 0.268
     - 0.371
     - 0.374
     - 0.305
   * - phasegen skew_ps (within 2)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - phasegen sample_lead_ns (at least 0.05)
     - 0.181
     - 0.129
     - 0.191
     - 0.131
     - 0.278
   * - phasegen sample_hold_ns (at least 0.1)
     - 0.247
     - 0.339
     - 0.424
     - 0.516
     - 0.160
   * - phasegen storage_overlap_ns (at most 0)
     - -0.663
     - -0.617
     - -0.817
     - -0.825
     - -0.710
   * - phasegen summing_lead_ns (at least 0.05)
     - 0.264
     - 0.246
     - 0.338
     - 0.344
     - 0.237
   * - ota_ac dc_gain_db (at least 75)
     - 83.2
     - 90.7
     - 86.7
     - 85.8
     - 84.1
   * - ota_ac phase_margin_deg (at least 60)
     - 80.6
     - 83.0
     - 82.5
     - 82.3
     - 77.9
   * - ota_ac cm_phase_margin_deg (at least 45)
     - 92.5
     - 90.9
     - 91.7
     - 90.4
     - 85.0
   * - ota_ac booster_phase_margin_deg (at least 45)
     - 58.0
     - 55.6
     - 56.0
     - 55.6
     - 56.8
   * - res1_settle settle_ns (at most 18)
     - 16.45
     - 12.72
     - 16.18
     - 16.01
     - 16.43
   * - res2_settle settle_ns (at most 18)
     - 12.28
     - 8.67
     - 12.19
     - 11.99
     - 12.38
   * - startup settle_ns (at most 748)
     - 443.9
     - 420.5
     - 560.7
     - 537.3
     - 490.6

Every row holds at every crossing. Three blocks had to be mended on the way
(doc/failures.rst). The non-overlap gap read 0.452 ns at ff, 1.98 V and
-40 C while it was a chain of gate delays, and it is now set by poly RC
delays (doc/timing.rst). The OTA gain read 72.5 dB (OTA1) and 73.6 dB (OTA2)
at ss with the passives low and 85 C while the booster references were poly
resistors, and they now come from self-cascode devices (doc/ota.rst). The
phase generator bench read a systematic skew of 3.2 ps at ss with the
passives low, against 0.00 ps at every other crossing. Single edge crossings
moved by up to 3 ps from one slot to the next under the 50 ps step bound,
and with a 20 ps bound every slot's delay agrees within 0.01 ps.

Mismatch
--------

The bench ``res1_paths`` (``benches/res1_paths.py``) runs the first
resonator with the real encoder, phase generator, CMFB clocks and bias on one
mismatch draw of the kit's models, and the two comparators beside it. A
transient gives the sampling instants and the comparator offsets. The
tracking and sharing ac runs and the capacitance read-back then run in a
second ngspice deck with the same blocks in the same order, so on the same
draw, and each ac run starts from its own operating point rather than from
the transient's last point. The bench prints path B against path A at
10.76 MHz:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - samp_skew_ps, early_skew_ps
     - the fall of ``samp`` at the end of a p1 slot against the end of a p2
       slot, and the fall of p1e against p2e, each from its slot end, from a
       transient
   * - share_a, share_b
     - the part of the floating node's capacitance that each path's early gate
       takes away when it opens, from two ac runs with the shared gate off
       (the plate against the bottom plate with the early gate on and off)
   * - skew_ps
     - the sampling instants against each other, the fall of ``samp`` plus
       the share times the early gate's later fall
   * - tracking_diff_ps
     - delay of each path's input network in its tracking state, from an ac run
   * - delay_diff_ps
     - the two together, the input-only error as a delay
   * - gain_diff_pct, cs_ratio_pct
     - Cs1B at mid-code against Cs1A with its replica, from the capacitances of
       the draw
   * - mismatch_trim_ps, mismatch_trim_lsb
     - the path mismatch projected on the trim's direction, d (1 - STF) plus
       the delay, in ps of delay and in trim steps
   * - trim_lsb_ps, span_low_ps, span_high_ps
     - the trim step and the reach of codes 0000b and 1111b, in ps of delay
   * - image_before_dbc
     - the image at 10.64 MHz that the mismatch predicts at mid-code
   * - offset_a_mv, offset_b_mv
     - each comparator's input offset, from a search on two instances

No row of CI reads this bench. Its path figures come from the same
measurements (``benches/blocksim.py``, whose netlist reading and deck of
tracking and sharing runs ``res1_paths`` imports), with the sampling
instants taken from a shorter run of the phase blocks on their design loads,
in the ``trim`` bench, on that bench's own 40 draws at each corner, where
the rows ``res1_trim_reach`` and ``res1_trim_span`` and the stretch row
``res1_image_before`` read them. The comparator's offset is held on each of
100 draws at every corner by the ``comparator_offset`` bench, in the rows
``comparator_offset_each`` and ``comparator_offset_spread``. The
``phasegen`` bench's row ``sampling_skew_spread`` holds the spread of the
fall of ``samp`` alone on ten samples at ss_cold and ff_hot. ``make
mismatch`` runs 100 samples of ``res1_paths`` at each corner.

``make mismatch`` ran 100 samples at each corner (seeds 1 to 100 of ``signoff
sim``) on commit 0fd4706, on 2026-12-23, with the drawn array's extraction.
Every sample gave its figures, and the tables below are read from
``build/mismatch/summary.csv`` and the corner files beside it. The
comparators of that run still had their first input pair (8/0.15), so its
offsets are of that pair. Since that run, OTA1 has been resized and the
summing-side storage switches of RES1 made smaller (doc/ota.rst). The
trim bench's 40 draws at each corner in CI measure the path figures on
the present circuit.
In that run the ac runs followed the transient in the same ngspice run.
On seeds 1 and 2 at tt, the bench with its own deck for the ac runs (commit
3446ae7, ``signoff sim signoff/kerbp.toml res1_paths --corner tt --samples
2``, 2026-12-23) printed every figure except ``cpu_minutes`` exactly as the
earlier order did on commit 7ca8496 (share_a 0.3862 and skew_ps -2.8971 ps
on seed 1). The 100-sample run has not been repeated with the new order.

.. list-table:: path B against path A, mean and sigma over 100 samples
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - skew_ps (ps)
     - -0.12, 2.10
     - -0.20, 2.58
     - -0.21, 0.86
   * - samp_skew_ps (ps)
     - +0.13, 0.05
     - +0.17, 0.10
     - -0.11, 0.06
   * - early_skew_ps (ps)
     - -0.52, 5.42
     - -1.27, 9.35
     - -0.53, 3.61
   * - share_a
     - +0.386, 0.000
     - +0.260, 0.001
     - +0.237, 0.000
   * - share_b
     - +0.386, 0.000
     - +0.260, 0.001
     - +0.237, 0.000
   * - tracking_diff_ps (ps)
     - -0.01, 0.45
     - -0.24, 2.65
     - -0.01, 0.08
   * - delay_diff_ps (ps)
     - +0.11, 2.09
     - -0.03, 3.61
     - +0.20, 0.85
   * - gain_diff_pct (%)
     - -0.000, 0.031
     - -0.000, 0.031
     - -0.000, 0.032
   * - cs_ratio_pct (%)
     - -0.000, 0.031
     - -0.000, 0.031
     - -0.000, 0.032
   * - mismatch_trim_ps (ps)
     - +0.11, 2.15
     - -0.03, 3.62
     - +0.20, 0.95
   * - mismatch_trim_lsb
     - +0.04, 0.87
     - -0.01, 1.42
     - +0.09, 0.41
   * - offset_a_mv (mV)
     - +0.7, 6.4
     - +0.9, 6.5
     - +0.6, 6.4
   * - offset_b_mv (mV)
     - +1.3, 7.4
     - +1.3, 7.4
     - +1.4, 7.4

The shared sampling gate has removed most of the skew. The fall of ``samp``
differs between the paths by 0.05 to 0.10 ps (sigma), and what is left comes
from the early edges through the share of the floating node (0.39 at tt,
0.26 at ss_cold, 0.24 at ff_hot). The early edges spread by 5.4 ps at
tt, 9.4 ps at ss_cold and 3.6 ps at ff_hot, so the sampling skew's
standard deviation is 2.1 ps at tt, 2.6 ps at ss_cold and 0.86 ps at
ff_hot. It was 5.5 and 9.8 ps while the early edges were the sampling
instants, and it is still above the 1.5 ps of the plan (design review, U1).
The tracking time constants differ by 0.45 ps at tt, 2.65 ps at ss_cold and
0.08 ps at ff_hot, the most at ss_cold, where the switches are weakest. The
capacitor ratio spreads by 0.031%, which is about 0.4 ps along the trim's
direction.

The comparator offsets of this run spread by 6.4 to 7.4 mV, and 3 of the
200 at tt, 3 at ss_cold and 3 at ff_hot lay beyond the 20 mV of the rows
``comparator_offset_a`` and ``comparator_offset_b`` (up to 22.2 mV), which
CI's six samples had not shown. The input pair is now 16/0.25
(doc/failures.rst). The bench ``comparator_offset`` runs the same search on
one comparator a draw, and its row ``comparator_offset_spread`` holds the
3 sigma within 20 mV on 100 draws at each corner in CI. Before and after the
change, on the same seeds (``signoff sim signoff/kerbp.toml comparator_offset
--corner C --samples 100``, 2026-12-23):

.. list-table:: comparator offset on 100 draws (mV)
   :header-rows: 1

   * - Corner
     - 8/0.15, mean and sigma
     - 8/0.15, worse end of mean and 3 sigma, and range
     - 16/0.25, mean and sigma
     - 16/0.25, worse end of mean and 3 sigma, and range
   * - tt
     - +0.40, 6.60
     - 20.2, -15.9 to +14.5
     - +0.21, 3.78
     - 11.6, -9.2 to +8.3
   * - ss_cold
     - +0.43, 6.66
     - 20.4, -15.5 to +15.2
     - +0.22, 3.78
     - 11.6, -9.1 to +8.1
   * - ff_hot
     - +0.36, 6.56
     - 20.0, -16.4 to +14.7
     - +0.21, 3.73
     - 11.4, -9.3 to +8.3

Trim span
---------

The trim step along its own direction and the reach of codes 0000b and 1111b
come from the same runs, on each draw's capacitances. They are set against
the mean and standard deviation of the path mismatch along that direction.

.. list-table:: trim span against the mismatch along the trim
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trim step, mean (ps / % of Cs)
     - 2.46 / 0.188
     - 2.55 / 0.195
     - 2.35 / 0.179
   * - mismatch along the trim, mean and sigma (ps)
     - +0.11, 2.15
     - -0.03, 3.62
     - +0.20, 0.95
   * - code 0000b and 1111b, mean (ps)
     - -20.45 to +16.42
     - -21.11 to +17.21
     - -19.68 to +15.50
   * - span in sigma, 0000b and 1111b
     - 9.6 and 7.6
     - 5.8 and 4.8
     - 20.9 and 16.1
   * - samples outside the span
     - 0
     - 0
     - 0
   * - largest mismatch (LSB)
     - 2.44
     - 3.58
     - 1.23
   * - image before trim, median and worst (dBc)
     - -86.8, -73.8
     - -81.3, -70.2
     - -93.8, -80.2

The span covers the specification's 3 sigma at both ends at every corner,
with 4.8 sigma at the shorter end (code 1111b at ss_cold), and every
sample lies inside it, the largest at 3.58 steps from mid-code. The
span is off-centre, because codes 0000b and 1111b reach -8.32 and +6.68
average steps on the drawn array at tt. The rows ``res1_trim_reach`` and
``res1_trim_span`` hold every draw, and the mean and 3 sigma, as a part of the
draw's own reach of the end code on its side (-1 to +1), on the trim bench's
40 draws at each corner in CI.

The image at 10.64 MHz that the mismatch predicts before trim has a median
of -86.8 dBc at tt, -81.3 dBc at ss_cold and -93.8 dBc at ff_hot, and
its worst sample reads -73.8, -70.2 and -80.2 dBc. This is the linear
figure of the two paths alone, not the modulator's output spectrum. The
image that the model reads before and after trim on 40 seeds at each corner
is in the datasheet.
