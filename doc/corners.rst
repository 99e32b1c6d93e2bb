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

Each block's shortest bench was run once at five crossings on
2026-12-22, with schematic transistors and the drawn array's extraction,
by ``make crossings`` (``benches/crossings.py``). The supply and temperature
crossings use ``signoff sim signoff/kerbp.toml BENCH --corner C --at ...``.
The passive crossings pair a corner's transistors with the other extreme of
the resistor and capacitor models, which no signed-off corner does. The
script runs the corner through ``signoff sim``, swaps the passive model files
in each generated deck and runs ngspice again in the same folder. The
figures are in ``build/crossings/figures.csv``. Each value is the worst over
both OTAs and, for the passive crossings, over -40, 27 and 85 C.

.. list-table::
   :header-rows: 1

   * - Figure (row bound)
     - ff, 1.62 V, 85 C
     - ff, 1.98 V, -40 C
     - ss, 1.98 V, 85 C
     - ff, passives high
     - ss, passives low
   * - comparator decision_ns (at most 1)
     - 0.362
     - 0.269
     - 0.437
     - 0.274
     - 0.772
   * - phasegen gap_p1p2_ns, least (0.5 to 1)
     - 0.653
     - 0.594
     - 0.811
     - 0.828
     - 0.682
   * - phasegen gap_max_ns, most (0.5 to 1)
     - 0.719
     - 0.650
     - 0.876
     - 0.883
     - 0.754
   * - phasegen early_lead_ns (0.2 to 0.5)
     - 0.296
     - 0.266
     - 0.369
     - 0.373
     - 0.298
   * - phasegen skew_ps (within 2)
     - -0.01
     - 0.00
     - 0.18
     - 0.01
     - 0.02
   * - phasegen storage_overlap_ns (at most 0)
     - -0.665
     - -0.620
     - -0.819
     - -0.832
     - -0.710
   * - phasegen summing_lead_ns (at least 0.05)
     - 0.259
     - 0.245
     - 0.338
     - 0.343
     - 0.230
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
     - 16.94
     - 12.75
     - 16.18
     - 16.16
     - 16.76
   * - res2_settle settle_ns (at most 18)
     - 12.27
     - 9.46
     - 12.19
     - 11.99
     - 12.35
   * - startup settle_ns (at most 748)
     - 420.5
     - 397.1
     - 560.7
     - 537.3
     - 490.6

Every row holds at every crossing. Two blocks had to be mended on the way
(doc/failures.rst). The non-overlap gap read 0.452 ns at ff, 1.98 V and
-40 C while it was a chain of gate delays, and it is now set by poly RC
delays (doc/timing.rst). The OTA gain read 72.5 dB (OTA1) and 73.6 dB (OTA2)
at ss with the passives low and 85 C while the booster references were poly
resistors, and they now come from self-cascode devices (doc/ota.rst). The
phasegen figures at ff with the passives high come from a second run after
the row ``cmclk_match`` was added, because the first one stopped on that
row's unit check (the delays matched to 1e-11 ps).

Mismatch
--------

The bench ``res1_paths`` (``benches/res1_paths.py``) runs the first
resonator with the real encoder, phase generator, CMFB clocks and bias on one
mismatch draw of the kit's models, and the two comparators beside it. It
prints path B against path A at 10.76 MHz:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - skew_ps
     - falling edge of p1e against p2e, the sampling instants, from a transient
   * - tracking_diff_ps
     - delay of each path's input network in its tracking state, from an ac run
   * - delay_diff_ps
     - the sum of the two, the input-only error as a delay
   * - gain_diff_pct, cs_ratio_pct
     - Cs1B at mid-code against Cs1A with its replica, from the capacitances of
       the draw
   * - mismatch_trim_ps, mismatch_trim_lsb
     - the path mismatch projected on the trim's direction, d (1 - STF) plus
       the delay, in ps of delay and in trim steps
   * - image_before_dbc
     - the image at 10.64 MHz that the mismatch predicts at mid-code
   * - offset_a_mv, offset_b_mv
     - each comparator's input offset, from a search on two instances

In CI it runs six samples at ss_cold and ff_hot for the rows
``res1_trim_reach``, ``res1_trim_span``, ``comparator_offset_a`` and
``comparator_offset_b``. ``make mismatch`` runs 100 samples at each corner.

That Monte Carlo ran on 2026-12-22 on the circuit of 21:56 UTC that day
(``build/mismatch/circuit.txt`` lists the file hashes): before the phase
generator's RC delays, the OTA references from self-cascodes and the
shielded array. The skew path of the phase generator (the falling edges of
p1e and p2e from CLK) is the same in both. It finished 100 samples at tt and
27 of 100 at ss_cold. The rest of ss_cold and all of ff_hot were not run, and
``signoff/pending`` says so.

.. list-table:: Path B against path A, mean and standard deviation
   :header-rows: 1

   * - Figure
     - tt, 100 samples
     - ss_cold, 27 samples
   * - skew_ps
     - 0.21, 5.54
     - -0.32, 9.81
   * - tracking_diff_ps
     - 0.00, 0.39
     - 0.62, 2.83
   * - delay_diff_ps
     - -0.21, 5.55
     - 0.94, 10.0
   * - gain_diff_pct
     - -0.001, 0.029
     - -0.003, 0.026
   * - mismatch_trim_ps
     - -0.20, 5.53
     - 0.98, 9.95
   * - offset_a_mv
     - 0.29, 7.00
     - 0.19, 7.17
   * - offset_b_mv
     - -0.46, 6.38
     - -2.25, 5.65
   * - image_before_dbc, median and worst
     - -78.5, -66.2
     - -76.4, -62.0

The path mismatch is almost all sampling skew. Its standard deviation of
5.5 ps at tt and 9.8 ps at ss_cold is four to six times the 1.5 ps that the
plan budgets, while the capacitor ratio (0.03%) and the tracking time
constants (0.4 to 2.8 ps) stay inside their budgets.

Trim span
---------

The trim step along its own direction is about 1.0 ps of delay at ss_cold
(``res1_paths`` on the shielded array, 2026-12-22), so codes 0000b to 1111b
reach about -8 to +7 ps. Against a standard deviation of 5.5 ps at tt and
10 ps at ss_cold, that is about -1.5 and +1.3 sigma at tt and -0.8 and
+0.7 sigma at ss_cold, far short of the 3 sigma that the specification asks
at both ends. Resizing the trim alone would need a step of about 2.2 ps at
ss_cold, and a span that wide on a 10 ps sigma would leave the sampling
skew as the real fault. The skew path of the phase generator must come down
to its 1.5 ps budget first, and then the trim is sized again. Both stand in
``signoff/pending``.

Note that two benches disagree on the trim step. The ``res1_caps`` bench
(ac on the extracted array alone) gives 0.63 fF and 0.78 fF on the two sides
at tt, about 0.12% and 0.15% of Cs, while ``res1_paths``, which solves the
array's capacitor network from the extracted netlist, gives 0.078% of Cs at
ss_cold. The two have not been reconciled, and the sigma figures above use
the smaller step.
