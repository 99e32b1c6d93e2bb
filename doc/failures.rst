Design failures
===============

Each failure that a run showed, with its cause and the fix that the design or
the bench now carries. Figures are from schematic transistors at tt unless a
corner is named.

OTAs, boosters and bias
-----------------------

Wrong operating point of the folded cascodes
  Seen: the first cut's branch currents missed their design values. Cause:
  mirror references and mirror devices with unequal finger widths, which the
  kit's models bin differently. Fix: every mirror uses one finger width (2 um
  NMOS, 4 um PMOS).

Common-mode loop near instability at ss_cold
  Seen: ``cm_phase_margin_deg`` of 38.5 deg at ss_cold. Fix: smaller CMFB
  capacitors (3.5 um and 3 um squares); the margin is now 75.4 deg or more at
  every corner (doc/ota.rst).

Booster tail out of saturation
  Seen: 44 mV of VDS margin on the ``kerbp_boost_n`` tail at ss, 1.62 V,
  -40 C. Fix: an input pair of twice the width (40/0.5); the margin is now
  71 mV.

Sizing tables and benches on different simulator settings
  Seen: figures from the sizing tables did not match the benches. Cause: the
  tables were swept without ``ngbehavior=hsa``, which signoff's runs set.
  Fix: the table scripts set it too, and every table was swept again with it
  (``make tables``, 2026-12-22): the gm/ID figures moved by about 1% and
  gm/gds by up to 7%, the TG and delay figures by under 1%, so the sizes
  that cite them stand.

Timing
------

Comparator hysteresis
  Seen: the comparator's decision for a 1 mV input depended on its previous
  decision. Fix: inverter buffers between the StrongARM latch and the SR
  stage, and a NOR SR latch.

Non-overlap gap and early lead spread over the corners
  Seen: the gap and the early lead moved out of their windows between ss_cold
  and ff_hot with plain inverter delay chains. Fix: delay stages discharged
  through a single nfet.

Early phases rising before the late ones
  Seen: the early phases rose before the late ones. Fix: the order of the
  driver stacks changed and dummy loads added, so that both rise together.

Common-mode feedback in reset
  Seen: in ``startup`` the output common modes of both OTAs stayed at 1.75 V
  with RST_N low, and ``res1_settle`` and ``res2_settle`` read 19 to 22.5 ns
  at every corner in the first CI run (21.2 ns at tt, 85 C), from a start
  state of -0.12 V in place of -0.33 V. Cause: the OTAs' switched-capacitor
  CMFB was clocked by p1 and p2, which the phase generator holds low in
  reset, so its capacitors were never refreshed and the sinks' gates floated.
  Fix: ``kerbp_cmclk`` clocks the CMFB from CLK itself in reset and from p1
  and p2 once running. The settling benches now read 10.3 to 12.5 ns (RES1)
  and 9.2 to 12.1 ns (RES2) at tt.

Resonator gain above one and the tone read 0.7 to 0.8 dB high
  Seen: the first whole-modulator records read the 10.867 MHz tone +0.70 dB
  (tt), +0.21 dB (ss_cold) and +0.83 dB (ff_hot) from the linear STF, where
  the ideal 1-bit loop reads -0.29 dB. A least-squares fit of each record's
  resonator outputs at the sampling instants (an analysis made by hand on the
  records that the bench wrote) gave y[k] = -1.021 y[k-2]
  - 0.020 y[k-1] + ... for RES1 at tt (-1.024 and -0.023 at ff_hot, -1.009
  and -0.010 at ss_cold), and about -1.017 and -0.015 for RES2, in place of
  -1 and 0; the behavioural loop with the fitted coefficients read the tone
  within 0.05 dB of the transistors. Cause: each storage capacitor's
  summing-side and output-side switches opened together on one phase. In the
  non-overlap gap the OTA, left without feedback, stepped its output, and the
  summing nodes kept about -0.17 times the last output on their parasitic
  capacitance (about 0.3 pF), which the next transfer added to the other
  path. Fix: ``kerbp_sgate`` gates the summing-side switches with the early
  phase, so they open before the output side, as a top plate does in
  bottom-plate sampling. With ideal AND gates in RES1 alone, in a 60-slot
  diagnostic record, the fit gave -0.9993 and +0.0002; with ``kerbp_sgate``
  the bench's records give -0.998 to -1.009 and at most 0.0014, and the tone
  reads -0.26 dB (tt), -0.29 dB (ss_cold) and -0.32 dB (ff_hot) from the
  linear STF.

Output common mode off VCM
  Seen: after the fix above, the output common modes end at 0.823 V (OTA1)
  and 0.817 V (OTA2) in ``startup`` at tt. Cause: the CMFB's refresh level is
  the sink bias ``ibn``, and the sinks need a gate voltage a little above it
  for the current that the PMOS sources give, so the CMFB keeps that
  difference as a static offset. Not fixed: the offset is well inside the
  swing margin, and the start-up bench requires each output common mode to
  end within 50 mV of VCM.

Benches
-------

IBIAS drawn out of the pin
  Seen: a dead bias in ``startup`` and the modulator deck. Cause: the bench's
  current source was written from the pin to the supply. Fix: 10 uA flows
  from the supply into the IBIAS pin, beside a 10 Mohm source resistance.

Start-up reading a dead bias as settled
  Seen: with the bias dead, ``startup`` read a short settling time, because
  every level settled at once to a wrong final value. Fix: VCMI must end
  between 0.85 and 1.15 V and each output common mode within 50 mV of VCM,
  or the figure is the whole run length.

Modulator record past its time-out
  Seen: the first CI run stopped the ``modulator`` bench after 25 minutes at
  every corner, so no row of the whole circuit had a figure. Causes: a step
  bound of 0.2 ns, and no ``.spiceinit`` in the bench's own ngspice runs.
  Fix: a 1 ns step bound (the resonator outputs at the sampling instants
  moved by 60 uV or less against 0.2 ns over a 540 ns check), the same
  ngspice settings as signoff's runs, and a 30-minute bound on the bench,
  which ``patience = 2`` doubles. The record still takes 22 to 25 CPU minutes
  a corner (README, CPU time).

Kit cells missing from the command bench
  Seen: ngspice stopped on an unknown ``sky130_fd_sc_hd__dlxbp_1`` in the
  modulator record. Cause: the decision copies and output drivers sat in the
  top level, which the bench includes, so signoff did not supply their kit
  cells. Fix: they are the leaf cell ``kerbp_outbuf``.

Phase generator bench lighter than the real lines
  Seen: the ``phasegen`` bench loaded every phase line with 0.3 pF, while the
  resonators' switch gates alone put about 0.49 pF on p1b and p2b, and the
  bench did not drive ``kerbp_cmclk`` or ``kerbp_sgate``. Cause: the loads were
  set before the switches were sized. Fix: 0.5 pF on p1b and p2b, and both
  blocks driven from the phase lines with their own loads. With them the
  slowest edges are 170 to 220 ps (aim 150 ps), and every phase row is still
  met; the new row ``summing_side_first`` holds the summing-side lead at
  0.091 ns or more.
