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

Comparator offset beyond 20 mV on 100 samples
  Seen: the 100-sample runs of ``res1_paths`` (doc/corners.rst) put 3 of 200
  comparator offsets at each corner beyond the row's 20 mV, up to 22.2 mV,
  while the six samples of CI stayed inside. The bench ``comparator_offset`` on 100 draws
  gave a sigma of 6.6 mV and 3 sigma of 20.0 to 20.4 mV at the three corners.
  Cause: the input pair (8/0.15 lvt) is small. The kit's threshold mismatch
  for it is about 7 mV differential, as much as the whole offset. Fix: an
  input pair of 16/0.25, four times the gate area. The 3 sigma is now 11.4 to
  11.6 mV, the ss_cold decision is faster (0.62 against 0.77 ns), and the
  kickback rises (4.1 against 1.7 mV differential at ff_hot).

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

Sampling skew from the phase generator
  Seen: in 100 mismatch samples at tt (``make mismatch``, 2026-12-22) the
  falls of p1e and p2e, which were the sampling instants of RES1's two
  paths, differed with a sigma of 5.5 ps, and 9.8 ps at ss_cold (27
  samples), against the 1.5 ps that the trim was sized for. Cause: each edge
  passes about eight gates of its own path, and a run with a 10 mV threshold
  shift on each device in turn showed about equal shares from every stage,
  so upsizing would have needed 20 to 40 times the area. Fix: both paths of
  RES1 now sample on one shared gate a side, on ``samp`` from the phase
  generator, which falls ahead of either early phase on the same devices at
  every slot end (doc/timing.rst). The fall of ``samp`` itself now differs
  between the paths by 0.8 ps sigma at ss_cold (20 samples, ``phasegen``).
  The early gates still take about a quarter of the sampled charge, so the
  skew that ``res1_paths`` reports is a quarter of the early edges' spread
  (doc/corners.rst).

Shared sampling gate kicking VCMI
  Seen: ``res1_settle`` at ss_cold and 85 C read 21.7 ns with the first shared
  gate, against 13.1 ns for the same circuit with the early gates to VCMI
  (both on the schematic array).
  Cause: when ``samp`` falls, the two shared gates release their channel
  charge into VCMI and kick it by 18 mV, 0.45 ns before RES2 samples on p2e,
  and the output moved by 0.8 mV with it. Fix: a dummy pair on VCMI, switched
  the other way, takes back the charge, and VCMI now moves by 3 mV. The
  same run reads 12.6 ns.

Sampling pulse and its inverse apart
  Seen: ``res1_settle`` at ff_hot and -40 C read 22.3 ns with the dummies in
  place. Cause: ``sampb`` rose 35 ps after ``samp`` fell, so the shared gates
  and their dummies switched at different times and left a glitch of about
  1 mV on the output 0.15 ns before RES2 samples. Fix: ``sampb``'s first two
  stages doubled and ``samp``'s first stage shrunk, so the two edges cross
  within 0.3 to 7.3 ps at the three corners (``sample_pair_ps``). The same
  run reads 10.6 ns on the schematic array.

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
  which ``patience = 2`` doubles. The record still took 22 to 25 CPU minutes
  a corner, until trapezoidal integration halved it (design review, T5).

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

Phase generator bench loads, second pass
  Seen: the storage lines of the ``phasegen`` bench carried 0.3 pF against
  about 0.17 pF in the design, and the early lines 0.3 pF against 0.13 pF.
  Cause: rounded loads that counted both sides of each storage pair on each
  line. Fix: each line is loaded from the gates on it (design review, T2).

Summing-side phases late against the DAC
  Seen: at ss_cold, -40 C, the summing-side storage lines closed 0.35 to
  0.42 ns after the transfer phase, the DAC enable 0.18 ns after it. Cause:
  a NAND and two or three inverters behind the storage phase. Fix: a pass
  gate on the nfet line and a single NAND on the pfet line (design review,
  T1). The summing-node peak of about 0.5 V at the start of a transfer stayed,
  because it comes from the storage pair swapping onto the output and the OTA
  slewing.

Non-overlap gap short at ff and -40 C
  Seen: ``phasegen --corner ff_hot --at temp=-40`` read a gap of 0.452 ns
  against the 0.5 ns floor, with 0.917 ns at ss, 1.98 V and 85 C. Cause: the
  gap is a chain of gate delays, which spreads about 2:1 over the crossings.

Simulator settings of the modulator record
  Seen: looser abstol, vntol and chgtol, with or without a trtol of 20,
  changed comparator decisions within the first samples of the record.
  Cause: the comparator inputs sit a few millivolts apart at some decisions.
  Fix: none of them is used; trapezoidal integration is (design review, T5).

Capacitor array: floating vss lanes
  Seen: the first drawn array read a trim centre error of 1.09 LSB while LVS
  matched. Cause: the two vss lanes between the paths were joined to the vss
  buses on their own side only, so the right-hand buses and half the dummies
  floated, and LVS drops shorted dummies. Fix: every vss lane is joined at
  every vss bus on both sides. Note that LVS alone does not see such a slip.

Capacitor array: symmetry broken by a dummy tie
  Seen: a geometry check of the half-turn symmetry failed at one corner
  dummy. Cause: its tie to vss was placed by a rule that did not turn with
  the array. Fix: the rule places ties in turned pairs.

Capacitor array: summing plates against vss
  Seen: with a vss lane in every gap, each Cs top plate carried 91 fF, 41 fF
  of it to vss. Without the lanes the paths coupled (42 fF between storage
  summing plates of A and B, 8.7 fF between Cs top plates). Fix: vss lanes
  between the paths only, and vss beside the sensitive and storage-summing
  buses.

Capacitor array: trim step smaller than drawn for
  Seen: the first placements spread each divider chain over five rows and
  gave an LSB of 0.34 to 0.39 fF. Cause: the chain nodes' wiring loads the
  series divider. Fix: placement cost terms that keep the chain units
  together; the LSB is 0.44 fF at tt, against 0.725 fF for the schematic
  without wiring (doc/layout.rst).

Capacitor array: tone image of -29 dBc after extraction
  Seen: the first drawn array read the 10.867 MHz tone's image at -29 dBc
  and stf_error_db at -0.54 dB in the tt modulator record, against -54 dBc
  and -0.33 dB with the schematic array. Runs of the same record with parts
  of the extraction removed showed that the storage plates' parasitics do it:
  with the coupling capacitors turned into capacitors to vss the image stayed
  at -30 dBc; with only the storage summing plates' or only the storage output
  plates' parasitics kept it was -54 and -53 dBc; with both it was -30 dBc.
  The exact mechanism was not isolated. That array alternated path A and
  path B every column, so each storage plate carried 254 to 466 fF, and the
  paths coupled by 713 fF in all. Fix: each row holds one path, with vss
  shields where an A row meets a B row. The storage plates now carry 196 to
  350 fF, nothing couples A to B, and the image reads -51.9 dBc (stf_error_db
  -0.33 dB) at tt.

Capacitor array: two figures for the trim step
  Seen: the ``res1_caps`` bench gave a step of 0.12% and 0.15% of Cs on the
  two sides of the first drawn array, while ``res1_paths`` gave 0.078%.
  Cause: ``res1_caps`` drove one side of a path at a time with the other side
  at 0 V. In the resonator the two sides move in antiphase, and each side's
  trim groups couple a few fF into the other side's summing plate, which
  the single-sided drive counted as step. Fix: the bench now drives both
  sides of a path in antiphase, and it agrees with ``res1_paths`` within 1%
  on the two-unit divider (doc/layout.rst).

Tone image at ff_hot on the shielded array
  Seen: the CI run of 2026-12-22 read the 10.867 MHz tone's image at
  -29.8 dBc and stf_error_db at -0.54 dB at ff_hot, against -51.9 and
  -53.4 dBc at tt and ss_cold. The ff_hot record of 2026-12-23 on the
  schematic array and the shared sampling gate reads -29.4 dBc and -0.53 dB.
  Cause: none in the circuit. The ideal 1-bit loop (``benches/loop_image.py``)
  gives an image bin of -29.0 dBc at its worst and -56.9 dBc at the median
  over 360 starting phases of the same tone and record, and above -40 dBc for
  13% of them, with stf_error_db from -0.59 to -0.03 dB. A fit of each path's
  resonator coefficients on the ff_hot record (``benches/path_fit.py``) finds
  the two paths alike within the storage orientation (next entry), and the
  captured bits equal the decisions. The image
  of a 256-sample record therefore says nothing about path mismatch, which
  ``res1_paths`` measures. Note that the same applies to the -29 dBc of the
  first drawn array above, so the runs with parts of its extraction removed
  may have moved the tone's effective phase rather than an asymmetry. The row
  ``tone_side`` (at most -20 dBc) keeps 9 dB over the ideal loop's worst.
  The CI run of 2026-12-23 (commit a046f5c), with the comparator's wider
  input pair, reads -30.0 dBc at tt, -55.8 dBc at ss_cold and -30.4 dBc at
  ff_hot, and the slot-class fit on those records again finds no split by
  path (README).

Capacitor array: storage plates coupled to the trim and sampling nets
  Seen: ``benches/path_fit.py`` on the ff_hot modulator record of 2026-12-23
  (extracted array) found RES1's coefficients changing with the orientation
  of the storage pair, not with the path: pole -1.014 and -0.988, input gain
  -0.188 and -0.216, DAC 0.1227 and 0.1201 V in the two orientations. RES2
  and the schematic array showed no such change. The behavioural loop with a
  DAC coefficient that alternates by 0.9% in that pattern loses about 20 dB
  of in-band SNDR, because the swap at every path cycle folds the shaped
  noise near DC and fs/2 into the band. Cause: each storage plate of RES1
  coupled to nets that move while it holds, up to 13.4 fF from the summing
  plate of CA to the trim node m of the same side, 15.7 and 19.4 fF from the
  output plates to trim groups, and 14.8 against 20.8 fF between each
  summing plate and the other capacitor's output plate. With those couplings
  turned into capacitance to vss in the same record, the four slot classes
  agree within 0.1%. Fix: the storage capacitors of each path take six rows
  of their own, CA and CB in a checkerboard, with vss shields in every wide
  gap, their buses outside the vcm bus beyond a vss bus, and substrate taps
  that tie the substrate to vss (doc/layout.rst). Each storage plate now
  couples only to its own capacitor, its partner's plate of the same kind
  and vss, with 0.14 fF or less to anything else, and the two cross
  couplings are equal (23.55 and 23.54 fF). The ff_hot record on the new
  extraction gives poles of -1.0003 to -1.0020, input gains of -0.1993 to
  -0.2011 and DAC coefficients of 0.1208 to 0.1210 V over the four slot
  classes (``signoff sim signoff/kerbp.toml modulator --corner ff_hot``, then
  ``benches/path_fit.py``, 2026-12-23).

Model, trim and measurements
----------------------------

Amplifier noise put on the resonator's state in full
  Found by working the charge on the storage pair through the model's
  equations, before the model had its simulated parameters: the first cut
  added the amplifier's whole output noise to the stored sample, which
  enters the loop like an input sample divided by g1. Cause: the storage pair holds the output less the summing node, and beta
  of the output noise sits on the summing node. Fix: the stored sample keeps
  (1 - beta) of it, and the sample that RES2 and the comparator take keeps
  all of it (doc/model.rst).

Model crash in Icarus Verilog
  Seen: vvp stopped with a segmentation fault in the first model run. Cause:
  Icarus 13 crashes on a call of a real function inside the conditional
  operator. Fix: no such call in the model; noted beside the noise function.

A tone's leakage read as noise in long records
  Seen: ``kerbp.spectrum.sndr_db`` read 33 to 49 dB on 65536-sample records
  of the ideal loop, where the channel SNDR is about 76 dB. Cause: its Hann
  window and its two bins a side let a tone that is not on a bin leak into
  the band. It is meant for coherent records and is left so. Fix: every long
  record is measured by ``kerbp.decimate`` (Kaiser window, seven bins a side).

Slope of a slow amplifier read as a broken deck
  Seen: with OTA1 at a fifth of its current (the planted fault
  ``ota1_reference_wide``), the block simulation stopped at every corner,
  because the step had covered 0.6 V of its 1.06 V in the 20 ns window at
  tt, and at ss_cold the output hardly moved (-0.05 V). A stopped bench gives
  no figure, so signoff took the fault as an error, not as a failed row.
  Cause: the check on the step's size held the amplifier to finishing it.
  Fix: an unfinished step keeps its slope as the slew rate, an amplifier
  that does not follow the step gets the most it moved over the window, and
  only a step larger than the drive stops the run. With the fault, the model
  then reads a peak SNDR of 62.3 dB at tt, 51.2 dB at ss_cold and 61.5 dB
  at ff_hot (the fault's runs in the CI run of commit 3edf5d1).

Storage load of the amplifier bench
  Found while the block simulations were written: ``benches/ota_ac.sp``
  placed storage capacitors of 1.30 pF (RES1) and 1.04 pF (RES2) a side, where
  the drawn array has 2.56 pF at tt and the RES2 schematic 2.0 pF, so the
  amplifier rows and the model's amplifier parameters came from a lighter
  load than the design's. Fix: the bench now places each resonator's own
  networks in mid-p1 (design review, V1).

Summing node heavier than planned
  Found with the corrected amplifier bench: the capacitive feedback factor of
  OTA1 is 0.615 at tt, where the review had estimated about 0.71. The
  summing node carries 1.07 pF besides Cs and Ch, most of it the channels of
  the wide storage switches on the summing side. The storage pair keeps
  0.385 of the amplifier's output noise, and the summing node carries
  another 0.26 of it into the next transfer (doc/model.rst). Fix: the
  summing-side storage switches of RES1 pass only vcmi and are now plain
  ``kerbp_tg`` gates, which gives 0.656, and OTA1's sinks and input pair
  were resized for noise (doc/ota.rst).

OTA1 gain at ss_cold and 85 C with long PMOS sources
  A first noise resize also gave the PMOS sources of OTA1 a length of 1 um
  (gm/ID 7.3). ``ota_ac`` then read 73.9 dB at ss_cold and 85 C, under the
  75 dB of ``ota_gain``, because the lower vrp left the PMOS booster's output
  near its floor and its loop gain fell from 39 to 20 dB. The longer sources
  had cut the noise at ff_hot by only 0.1 dB. Fix: the sources stay at
  0.5 um, and the gain is 85.5 dB there.

Sharing runs after the transient in ``res1_paths``
  Found the same way: the sharing ac runs of ``res1_paths`` took their
  operating point after the transient, where it can settle elsewhere. At
  reltol 1e-5 with a 2 ps bound, share_a moved from 0.3862 to 0.3746 and
  skew_ps by 0.49 ps on seed 1 at tt. Fix: they run as their own deck
  (design review, V3).

Open
----

Mismatch tables from the old order
  ``make mismatch`` was not run again after the fix of the sharing runs,
  because a sample of ``res1_paths`` now costs about 3.9 CPU minutes, 20 CPU
  hours for 100 samples at each corner. The tables of doc/corners.rst come
  from the run of commit 0fd4706.

Wrong operating point of the amplifier bench on three draws
  In the CI run of commit 7067416, 3 of the trim bench's 120 draws (tt
  samples 25 and 33, ss_cold sample 4) stopped in their block simulation:
  the ``ota_ac`` circuit's operating point put OTA1's summing nodes at
  0.37 V and -0.38 V (tt sample 25), outside what its DC servos allow, and
  the amplifier's gain at 41 dB, so no loop crossing was found. A
  ``.nodeset`` of the summing nodes at vcmi gave the right point in a deck
  that ran the operating point alone, but not in the bench's own deck, so it
  was not kept. The rows that read those draws are listed in
  ``signoff/pending`` with their figures on the other 117 draws. Not
  corrected yet.

Held noise against its prediction
  The seeded transistor run of ``res1_noise`` at tt holds 2.4 dB less noise
  than the transfer-phase prediction (doc/resonator.rst). The cause is not
  found yet. Its transients take 27 CPU minutes or more each, so it is not a
  CI row.
