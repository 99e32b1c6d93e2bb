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
     - Stage three: the trim known-answer test with injected mismatch of 2.5 sigma, the trim bench over 40 seeds, and a RES1 run that compares per-path gain and delay with the model. ``kerbp.spectrum.image_ratio`` already separates a gain image from a skew image (``tests/test_spectrum.py``).
   * - R2
     - high
     - One shared X can change only inside the non-overlap gap, and the divider flip-flop's clock-to-Q puts its edge inside p2, so a storage pair is reversed at the end of its own transfer.
     - Two orientation copies: x1/ix1 gates the p1 storage switches and toggles in the middle of p2, x2/ix2 gates the p2 storage switches and toggles in the middle of p1.
     - The ``phasegen`` bench at every corner (storage phases against their pairs, gaps open). The encoder's self-checking bench comes in stage three.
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
     - The ``phasegen`` bench's systematic skew figure now; the phase generator Monte Carlo and the trim known-answer test in stages two and three.
   * - R8
     - low
     - OTA noise adds 1.3 to 2 dB to kT/C, and the ideal loop's SQNR is about 73 dB at -6 dBFS and 75 to 79 dB at its peak, which leaves about 1.5 dB for the 74 dB stretch.
     - The noise budget states the SQNR and allows 2 dB for OTA noise.
     - Stage three: the model's noise from .noise and the ``peak_sndr`` rows.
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
     - Stage two. Until then the drawn array and the layout fault stand in ``signoff/pending``.

Changes to the plan since the review
------------------------------------

Two blocks were added to the plan while the first stage was built, each to
fix a failure that a run showed (doc/failures.rst). Neither has had the
independent review that the plan had; each is covered by the runs named.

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
