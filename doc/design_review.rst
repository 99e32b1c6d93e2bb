Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic and with the loop equations run as a 1-bit behavioural loop. Each row gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. A row whose cover belongs to a later stage names that stage, and the part stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - Input and DAC share Cs, so a Cs1 ratio error moves a path's gain by only 0.088 of itself at 10.76 MHz. An image budget built on "image = delta/2" promises a trim that the circuit does not have, and the literal in-phase image barely moves over the trim range.
     - The image comes from sampling skew and per-path tracking time constants, which act on the input alone. Path B's Cs1 trim cancels the image along its own direction, which the trim procedure measures from the images at codes 0000b and 1111b. Input and DAC stay on one Cs per path in the model.
     - The trim known-answer tests on the loop equations (``tests/test_trim.py``) and on the model (``tests/test_trim_model.py``): path B late by 2.5 and 5.5 trim steps ends on the best code, 10 steps beyond either end on that end code, and the planted searches fail. The ``trim`` bench, whose every draw takes its per-path capacitors, sampling instants and tracking time constants from its own transistor simulations of RES1 and the phase blocks (``benches/blocksim.py``) and runs the search on the model: in the CI run of commit 3edf5d1 the image after trim is -78.6 dBc at its worst over 120 draws, against -72.4 dBc before.
   * - R2
     - high
     - One shared X can change only inside the non-overlap gap, and the divider flip-flop's clock-to-Q puts its edge inside p2, so a storage pair is reversed at the end of its own transfer.
     - Two orientation copies: x1/ix1 gates the p1 storage switches and toggles in the middle of p2, x2/ix2 gates the p2 storage switches and toggles in the middle of p1.
     - The ``phasegen`` bench at every corner (storage phases against their pairs, gaps open). The encoder's self-checking bench (``encoder_sim``) checks the x1/x2 sequence against a reference model on the RTL and the gate netlist, 0 failures in the CI run of commit 3edf5d1.
   * - R3
     - high
     - The summing nodes have no DC path, so their common mode settles only by charge sharing, about 1.4 us for a 0.2 V offset, and the start-up row fails.
     - RST_N clears both resonators while the bias and the CMFB come up: summing-node plates to VCMI, output-side plates to VCM.
     - The ``startup`` bench (supply ramp with RST_N low) at every corner. The ``modulator`` bench discards its 32 samples from the release of RST_N.
   * - R4
     - medium
     - The 1-bit loop reads the 10.867 MHz tone 0.29 dB below the linear STF, so an expected -5.92 dBFS would spend 30% of the 1 dB window.
     - The expected reading is -6.21 dBFS; the row's reference stays the linear STF.
     - ``tests/test_spectrum.py`` runs the behavioural loop and checks -6.21 dBFS and the -0.29 dB error. The ``modulator`` bench prints ``stf_error_db`` against the linear STF.
   * - R5
     - high
     - One OTA for both resonators crosses over at 204 to 237 MHz in RES2 with about 51 deg of margin, and a booster above 150 MHz sits inside RES2's loop band.
     - kerbp_ota1 and kerbp_ota2 share a topology and are each sized for their own load, and each booster is placed against its own loop's bandwidth.
     - The ``ota_ac`` bench prints gain, both phase margins and each booster's loop for both OTAs at every corner and at -40, 27 and 85 C.
   * - R6
     - medium
     - The planned run times add to 29 to 38 minutes on 8 cores against a 30-minute aim, with the modulator record near the 30-minute run limit.
     - Modulator record at most 15 minutes a corner with ``minutes`` set on its bench, short benches for faults, and nothing cached or shared between benches.
     - The CPU time of every bench at every corner, in the README's notes, and the whole CI run.
   * - R7
     - medium
     - A skew of 5 ps with sigma 3 ps puts 4 of 40 seeds beyond 9 ps, and the image row also passes with a broken search.
     - Skew at most 2 ps systematic with sigma at most 1.5 ps, tracking time constants matched to sigma 3 ps. The known-answer trim test is what a trim fault must fail.
     - The ``phasegen`` bench's systematic skew; the phase generator's spread in ``make mismatch`` (doc/corners.rst), above 1.5 ps at tt and ss_cold; the trim known-answer tests and their planted faults (``tests/test_trim.py``, ``tests/test_trim_model.py``); the ``trim`` bench's 40 draws a corner in the CI run of commit 3edf5d1.
   * - R8
     - low
     - OTA noise adds 1.3 to 2 dB to kT/C, and the ideal loop's SQNR is about 73 dB at -6 dBFS and 75 to 79 dB at its peak, which leaves about 1.5 dB for the 74 dB stretch.
     - The noise budget states the SQNR and allows 2 dB for OTA noise.
     - The model takes each amplifier's noise from ``.noise`` and kT/C from the drawn capacitors (doc/model.rst). In the CI run of commit 3edf5d1 the peak SNDR is 71.9 to 72.9 dB over the corners, above the 66 dB row and below the 74 dB stretch, which stays printed as missed.
   * - R9
     - low
     - A trim built from small MIM units shrinks to about 2.6 sigma at the cap-low corner, and tau of 1.8 ns gives 12.4 ns, not 12 ns, for 0.1%.
     - The trim divider is built from equal units so that edge growth cancels, with its span sized at cap low, and tau is at most 1.74 ns.
     - ``res1_settle`` and ``res2_settle`` at every corner; the trim range check at every corner comes with the Monte Carlo in stage two.
   * - R10
     - low
     - Plus 7 LSB of a 0.05 fF step is 2.1 sigma, short of 3 sigma at the top code.
     - The span is required at both ends (-8 and +7 LSB), and R1 sets its size.
     - The trim range check in stage two.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - S1
     - high
     - The pairing of DOUTA and DOUTB with CLKOUT was undefined. A capture that takes A one path cycle late multiplies the stream by (-1)^n, which moves a 10.76 MHz tone to 10.64 MHz.
     - CLKOUT rises in the middle of the odd slot, when both outputs are half a slot or more from their last change. Both bits are captured on that rising edge, and the stream is ordered A then B.
     - The ``modulator`` bench captures DOUTA and DOUTB on CLKOUT's rising edges. The row ``tone_side`` of the project's configuration holds the image of the 10.867 MHz tone at least 20 dB below it, which fails if the pairing or order flips.
   * - S2
     - high
     - Once the capacitor array is drawn, a configuration of kind models checks neither DRC nor LVS, so a swapped Cs1A and Cs1B plate would pass every row.
     - The drawn kerbp_res1_caps gets its own configuration of kind analog with its layout and the planted layout fault, and the resonator and modulator benches then take its extracted netlist.
     - ``signoff run signoff/kerbp_res1_caps.toml``: Magic and KLayout DRC, netgen LVS, the row ``trim_centred`` at three corners, and the planted fault ``res1_caps_stub_short`` (every sampling unit's top plate on the vss lane), which LVS catches. In ``signoff/kerbp.toml`` every bench that holds RES1 simulates the array's extraction (doc/layout.rst).

Changes to the plan since the review
------------------------------------

Two blocks were added to the plan while the first stage was built, each to
fix a failure that a run showed (doc/failures.rst). Both were then read in a
review of their own, whose cases follow this table; each is covered by the
runs named.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Change
     - Why
     - Covered by
   * - ``kerbp_cmclk``: the OTAs' CMFB runs on CLK in reset and on p1/p2 once running
     - With p1 and p2 held low in reset, the CMFB never refreshed and the output common modes stayed at 1.75 V.
     - ``startup`` at every corner; ``res1_settle`` and ``res2_settle`` start from the reset state.
   * - ``kerbp_sgate``: each storage capacitor's summing-side switch opens on the early phase, before its output side
     - Opening both sides together left the OTA's gap step on the summing nodes, which the next transfer gave to the other path: a resonator coefficient of -1.02 and a tone read 0.7 to 0.8 dB high.
     - ``modulator`` at every corner (``stf_tone``); ``res1_settle`` and ``res2_settle``.

Review of the blocks added in the first cut
-------------------------------------------

A second review read ``kerbp_cmclk`` and ``kerbp_sgate`` with the resonators,
the phase generator, their benches and the timing notes, by reading and
arithmetic. The kick of T1 was then seen in the tt record of the ``modulator``
bench. The rows below give each case with the run that shows it before and
after the fix. Runs are ``signoff sim signoff/kerbp.toml BENCH --corner C``
on schematic transistors, with the drawn array's extraction where it says so.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - T1
     - medium
     - The summing-side storage phases closed 0.42 ns (nfet line) and 0.35 ns (pfet line) after p2 rose at ss_cold, -40 C, while the DAC enable follows p2 by 0.18 ns. Each transfer's DAC and input step reached the summing nodes with no feedback capacitor. ``res1_settle`` drove a 0.75 V step, not the worst one.
     - ``res1_settle`` now drives the largest transfer of the 1-bit loop at full scale near 10.87 MHz (a step of 1.06 V differential, input against the opposite decision) and prints ``summing_peak_mv``. The nfet line of ``kerbp_sgate`` takes its storage phase through a pass gate held by the early phase, and the pfet line is one NAND, so both close 0.16 to 0.17 ns after p2, ahead of the DAC. The peak stays near 0.5 V, because most of it comes from the storage pair swapping onto the output and the OTA slewing, not from the late phases.
     - ``res1_settle --corner ss_cold --at temp=-40``: settle_ns 12.02 before and 12.05 after, summing_peak_mv 509 before and 503 after (schematic array). On the extracted, shielded array with the final OTA and phase generator, ``res1_settle --corner ss_cold`` reads 13.54, 15.88 and 17.32 ns at -40, 27 and 85 C; CI prints every corner. ``summing_side_first`` 0.230 to 0.457 ns.
   * - T2
     - low
     - The ``phasegen`` bench loaded p1x1, p1ix1, p2x2 and p2ix2 with 0.3 pF against about 0.17 pF in the design.
     - Every line of the bench is loaded from the gates on it in both resonators, the OTAs, ``kerbp_cmclk`` and ``kerbp_sgate``, with 20 fF of wire, each stated beside its capacitor. The early lines got lighter too (p1e 0.13 pF), so the summing-side lead at ff_hot rose with the old ``kerbp_sgate`` from 0.091 to 0.111 ns, not fell. ff at -40 C is among the crossings.
     - ``phasegen --corner ff_hot``: summing_lead_ns 0.245 with the new ``kerbp_sgate``. The crossings in doc/corners.rst.
   * - T3
     - low
     - ``kerbp_cmclk``'s NOR pair toggled on CLK while running, and c2 fell 23 to 69 ps later after p2 than c1 after p1.
     - The clock enters the NOR pair through NAND gates with rst, so the pair stands still once running and both selects see the same pull-up.
     - ``phasegen``: c1 and c2 fall 197/233 ps (tt), 304/373 ps (ss_cold) and 150/173 ps (ff_hot) after p1 and p2 before the fix, and 197/197, 304/304 and 148/148 ps after. The bench prints ``cmclk_skew_ps`` and the row ``cmclk_match`` holds it within 5 ps.
   * - T4
     - style
     - Sized devices in the OTA cores, boosters, bias and phase generation had labels but no reasons.
     - Each sized device now carries its current, density or gm/ID point from tables/, or the delay and load it sets.
     - Read in the sources.
   * - T5
     - budget
     - The modulator record took 18.8 to 22.6 CPU minutes a corner on an idle machine against 15 minutes.
     - Three settings were tried against a reference run (reltol 1e-4, 0.2 ns step bound) over the first 36 sampling instants at tt, and the full record was checked for each one kept. A trtol of 20 cut the CPU time by 42% with errors up to 0.8 mV (RES1) and 2.9 mV (RES2), twice the gear run's. Looser abstol, vntol and chgtol changed decisions within the first samples. Trapezoidal integration cut the CPU time by 45% with errors of 0.13 mV and 0.56 mV, a quarter to a half of gear's, and is kept.
     - The tt record with trapezoidal integration: 12.2 CPU minutes against 24.2 for gear on the same loaded machine, stf_error_db -0.277 against -0.263, peaks 219 and 129 mV against 219 and 134 mV, power 4.339 against 4.334 mW. CI's figures are in the README.

Sampling on a shared gate
-------------------------

The Monte Carlo of the first resonator showed a sampling skew four to six
times the plan's budget (doc/failures.rst). The plan was changed so that both
paths of RES1 sample on one shared gate a side, driven by ``samp`` from the
phase generator, and the trim divider was cut from four series units to two.
The change was reviewed from the requirements, the plan and a description of
the change, by arithmetic and by ngspice runs of one half of the sampling
network on the kit's models at tt, ss at 1.62 V (-40 and 85 C) and ff at
1.98 V (-40 and 85 C). The phase generator, the OTA, reset and the trim model
were not simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - U1
     - medium
     - The plate and the shared node float together between the fall of ``samp`` and the opening of the early gate, which then takes the node's share of the charge. The effective instant moves by 0.20 to 0.26 of the early edge's own move, so the early edges' 10 ps sigma at ss, 1.62 V, -40 C still gives about 2.5 ps of skew, not the 0.8 ps of ``samp`` alone.
     - Measured in the circuit and carried into the figures. ``res1_paths`` finds the share on every draw from two ac runs (plate against bottom plate with the early gate on and off, the shared gate off) and weights the two edges with it. The share is 0.26 at ss_cold and 0.24 at ff_hot. The residual skew sigma stays above the plan's 1.5 ps at ss_cold, and the trim span is sized on it. Smaller early gates would cut the share but raise the tracking mismatch, which they set.
     - ``res1_paths`` (``skew_ps``, ``samp_skew_ps``, ``early_skew_ps``, ``share_a``, ``share_b``), 100 at each corner by ``make mismatch`` (doc/corners.rst). In CI the ``trim`` bench measures the same figures on 40 draws at each corner.
   * - U2
     - medium
     - With VCMI at 0.6 V, at ss, 1.62 V and -40 C, the plate charge depends on the input level and on the early edge (a gain change of 2.5e-3 per 100 ps, a cubic term 100 times the old one).
     - VCMI is 0.95 to 1.02 V in this design, where the same review found the effect 6 to 40 times smaller and the cubic term no worse than with the early gates to VCMI.
     - ``modulator`` at ss_cold (``stf_tone``, ``swing``). The model does not hold this charge (doc/model.rst).
   * - U3
     - low
     - More common-mode charge lands on the Cs plates and moves OTA1's input common mode (31 to 45 mV more at VCMI 0.6 V, 3 to 23 mV at 1.0 V).
     - At VCMI near 1.0 V the shift is within the OTA's input headroom.
     - ``swing`` and ``res1_settling`` at every corner, which run the real sampling network.
   * - U4
     - medium
     - A step of 3.3 to 3.8 ps makes an injected mismatch of 2.5 sigma only 1.6 to 2.3 LSB, so a search stuck at mid-code passes "within 1 LSB of the best".
     - The trim known-answer tests inject mismatch in steps (about 2.5, 5.5 and both end codes), require the best code, and a planted search that holds mid-code must fail them.
     - The trim known-answer tests on the behavioural loop (``tests/test_trim.py``): path B late by about 2.5 and 5.5 steps either way ends on the best code, and 10 steps beyond either end ends on that end code. The planted searches that hold mid-code or decide on the opposite sign (``tests/faults/``) fail all six cases. The same cases on the model (``tests/test_trim_model.py``, path B late by 2.5 and -5.5 steps and 10 steps beyond each end) end on the best code and the end codes.
   * - U5
     - low
     - The reason given for the larger step did not follow from the plan's own conversion, by which the four-unit divider already spanned -15 to +13 ps.
     - The plan's conversion took the schematic step. On the drawn array the four-unit divider gave 0.078% of Cs, about 1.0 ps at ss_cold, because the chain's inner nodes carry parasitics and the other side couples into the summing plates. The two-unit divider gives 0.20% (2.6 ps at ss_cold) on the extracted array.
     - ``res1_caps`` and ``res1_paths`` (``trim_lsb_pct``, ``trim_lsb_ps``, ``span_low_ps``, ``span_high_ps``) at every corner.

Review of the model, the trim and the drawn array
-------------------------------------------------

After the specification was built, two reviewers who had no part in the work
read the model, its block simulations, the trim and decimation code, the
drawn array and the configurations, with single-thread model runs and
``.noise`` probes of the block simulations' own decks at tt. No transistor
transient or Monte Carlo was run in that review. The runs named below are
``signoff sim signoff/kerbp.toml BENCH --corner C`` on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - V1
     - high
     - ``ota_ac`` loaded each OTA with 1.30 pF (RES1) and 1.04 pF (RES2) of storage a side through ``kerbp_tg``, where the design has 2.56 and 2.0 pF through ``kerbp_tg_wide``. The rows ``ota_gain`` to ``booster_stability`` and every amplifier parameter of the model came from that load, and the noise split between the storage pair and the summing node used a feedback factor of 0.555.
     - ``ota_ac`` now places, for each OTA, its resonator's own networks as the design wires them in mid-p1: the drawn array (its extraction in every run), the storage, transfer, DAC, input, trim and reset switches of both paths, the next stage's input network, the comparators on OTA2 and the estimated wire loads. The capacitive feedback factor of OTA1 is then 0.615, not the 0.71 that the review estimated, because the summing node carries 1.07 pF of its own, most of it the gates of the wide summing-side storage switches. Those switches are now plain ``kerbp_tg`` gates (they pass vcmi, not the signal), which raises the factor to 0.656.
     - ``ota_ac`` at tt, ss_cold and ff_hot: gain 85.5 dB or more, loop phase margin 70.4 deg or more, common-mode 62.2 deg, booster 55.6 deg. ``model`` at every corner.
   * - V2
     - medium
     - The model's embedded typical parameters were not those of the block simulations at tt (NOISE1 100 against 329 uV, UNITY1 150 against 96 MHz), so ``make model`` printed 77.5 dB where the transistors gave 72.9 dB, and the trim's known-answer tests ran with three to five times too little noise.
     - ``make typical`` runs the model bench at tt and writes ``kerbp/typical.json`` with the run that made it (``benches/typical.py``). The model, ``make model`` and the tests take their defaults from it, and ``make model`` prints the run.
     - ``make model``; ``tests/test_trim_model.py`` on the generated set.
   * - V3
     - medium
     - ``res1_paths`` ran its sharing runs after its transient, whose last point can hold a different operating point.
     - The tracking and sharing runs and the capacitance read-back run as their own deck from a fresh operating point, the trim bench's block simulation. On seeds 1 and 2 at tt the figures are unchanged at the bench's settings (share_a 0.3862, skew_ps -2.8971). ``make mismatch`` was not run again: a sample now costs 3.9 CPU minutes, 20 CPU hours for 300 samples, so the 100-sample tables in doc/corners.rst still come from the old order, and the CI trim bench's 40 draws a corner carry the same path figures from a fresh operating point.
     - ``res1_paths`` at tt, seeds 1 and 2; ``trim`` at every corner in CI.
   * - V4
     - medium
     - The model ran both comparators at zero offset while each trim draw has two offsets of its own.
     - The trim bench's block simulations run the offset search of ``comparator_offset`` on two comparators of the draw and give the model OFFSET = -trip for each path. The bench prints the offsets and the SNDR at -1 dBFS with them (``sndr_offsets_db``).
     - ``trim`` at every corner; ``tests/test_offsets.py`` checks the sign bit-exact against the loop equations.
   * - V5
     - low
     - The model counted the kT/C of the input sampling only, integrated the amplifier noise with its flicker part from 1 kHz, and left out the summing node's charge carried into the next transfer.
     - The held noise is now measured directly in ``.noise`` across the connected storage pair, with every switch of the transfer in place, so the transfer's own switch noise is in it and only the input sampling adds kT/C. Each noise figure drops its flicker part (the density below fs/4 above its value at fs/4), which stays near DC and never reaches the channel. The summing node's noise times Cp/Ch is carried into the other path's next transfer (CARRY1, 45 uV at tt against 71 uV kept).
     - ``model`` at every corner (``held_v_rms``, ``carried_v_rms`` and the flicker parts in the block simulations); ``res1_noise``.
   * - V6
     - low
     - The modulator bench aligned the model's stimulus to a decision half a slot before the capture edge, where DOUTA holds the one 1.5 slots before, so the model's tone led by about 91 deg.
     - The path A decision instant is the last fall of p2e before each capture edge, taken from the record. On one record at tt the model's tone moved from +93.9 to +1.4 deg against the transistors', and ``agreement_db`` from +0.056 to -0.191 dB.
     - ``modulator`` at every corner (``agreement``); ``tests/test_modulator.py``.
   * - V7
     - low
     - The model moved Cs1B linearly about mid-code while the drawn trim puts 0000b at -8.32 and 1111b at +6.68 average steps.
     - The model takes each trim group's weight (TRIM_W3 to TRIM_W0) from the draw's capacitances. The rows ``res1_trim_reach`` and ``res1_trim_span`` hold the mismatch as a part of the real reach of the end code on its side (``mismatch_trim_reach``, -1 to +1).
     - ``trim`` at every corner; ``tests/test_model.py`` checks each bit against the loop equations.
   * - V8
     - low
     - The timing run kept the fall that ends slot 3, so DELAY_B averaged two slots and DELAY_A one.
     - Falls are kept by their slot index.
     - ``model`` and ``trim`` at every corner.
