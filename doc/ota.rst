OTAs, gain boosters and bias
============================

Design
------

Both resonator amplifiers are fully differential folded cascodes with an NMOS
(lvt) input pair, gain boosting on both cascodes and switched-capacitor
common-mode feedback. ``kerbp_ota1`` and ``kerbp_ota2`` are thin wrappers.
Each one places its core (``kerbp_ota1_core`` or ``kerbp_ota2_core``), four
single-ended boosters and the estimated wiring loads. The core brings its
cascode, booster and common-mode nodes out as ports, so that the testbench
can assemble the same amplifier and open each loop.

The NMOS cascodes are boosted by ``kerbp_boost_n``, a five-transistor
amplifier with a pfet_01v8 input pair. Its high threshold lets the output sit
one VGS above the inputs. The PMOS cascodes are boosted by
``kerbp_boost_p``, an NMOS-input folded cascode, because a plain mirror load
would put its input pair in triode at ss_cold. Both OTAs share the two
booster cells. The booster references are set by a kit poly resistor carrying
10 uA, so the cascode sources sit 0.25 V from their rails.

The common-mode loop drives the whole NMOS sink pair. Capacitor pair a senses
the outputs in p1 and is refreshed between vcm and the ibn diode voltage in
p2, and pair b does the opposite. The OTA's p1/p2 ports are driven by
``kerbp_cmclk``, which runs from CLK while rst is asserted and follows p1 and
p2 once running, so that the output common mode settles during reset.

``kerbp_bias`` mirrors the 10 uA IBIAS current into 10 uA for each OTA's ibn
pin. It also makes VCMI as one input-pair VGS (replica at the same current
density) plus 0.25 V, so the OTA tail keeps its headroom as the threshold
moves. A unity-gain buffer with an 80 uA tail drives VCMI, which is decoupled
inside the cell by 2.5 pF of MIM. In reset VCMI also holds every summing-side
plate of both resonators, about 22 pF in all, so the tail is sized for the
start-up slew: VCMI is within 10 mV of its final value about 0.45 us from the start of the supply ramp at tt
(``startup``). The block has no zero-current state, because every current is
mirrored from the external IBIAS source.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - OTA1 W/L (um)
     - OTA2 W/L (um)
     - Current, OTA1 / OTA2 (uA)
   * - Tail, nfet_01v8
     - 100/0.5
     - 64/0.5
     - 500 / 320
   * - Input pair, nfet_01v8_lvt
     - 20/0.5
     - 14/0.5
     - 250 / 160 each
   * - PMOS sources, pfet_01v8
     - 240/0.5
     - 148/0.5
     - about 480 / 300 each
   * - PMOS cascodes, pfet_01v8_lvt
     - 120/0.5
     - 80/0.5
     - output branch
   * - NMOS cascodes, nfet_01v8_lvt
     - 60/0.3
     - 40/0.3
     - output branch
   * - NMOS sinks, nfet_01v8 (common-mode control)
     - 50/0.5
     - 32/0.5
     - output branch
   * - Common-mode capacitors, cap_mim_m3_1
     - 3.5 x 3.5
     - 3 x 3
     - 

Mirror devices use equal finger widths (2 um NMOS, 4 um PMOS), because the
kit bins the models by finger width.

Figures
-------

The figures below are from schematic transistors, run with ``signoff sim
signoff/kerbp.toml ota_ac`` at each corner and at -40, 27 and 85 C on
2026-12-22. Each range covers both OTAs and the three temperatures. The
supply currents come from the operating-point runs made while the OTAs were
sized, which are not a bench of the project; the ``modulator`` bench's
``power_mw`` holds the whole macro.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DC gain (dB)
     - 82.5 to 91.0
     - 82.7 to 90.9
     - 79.9 to 89.6
   * - Differential phase margin (deg)
     - 80.3 to 83.3
     - 80.0 to 81.9
     - 78.8 to 82.5
   * - Common-mode phase margin (deg)
     - 91.0 to 94.3
     - 77.0 to 91.3
     - 90.6 to 94.6
   * - Booster phase margin (deg)
     - 59.4 to 67.6
     - 60.0 to 68.2
     - 59.0 to 68.2
   * - Supply current at 27 C, OTA1 / OTA2 (mA)
     - 1.17 / 0.78
     - 1.11 / 0.73
     - 1.23 / 0.81

The differential loop crosses unity near 100 MHz (OTA1) and 125 MHz (OTA2)
at tt, from the runs made while the OTAs were sized, which are not a bench of
the project; ota_ac does not print it. The swing sweep of the modulator
bench (benches/ota_swing.sp, run by ``signoff sim signoff/kerbp.toml
modulator`` on 2026-12-22) gives a 60 dB swing of 515 mV (OTA1) and 521 mV
(OTA2) per side at ss_cold.

Note that the per-side slew current equals the output branch current (about
240 uA in OTA1 and 150 uA in OTA2), which gives roughly 150 V/us. This is
short of the 200 V/us target within the current budget, so the resonator
settling benches must show that the slewing still fits the 18 ns slot.

Headroom at ss_cold
-------------------

Operating points of OTA1 at ss, 1.62 V, -40 C with the outputs held 0.3 V
above and below vcm (benches/ota_swing.sp servo, schematic). The table was
made before the last trim of the OTA sizes in this stage and has not been
made again since. The margin is
VDS minus VDSAT, in mV, for the worse of the two output levels.

.. list-table::
   :header-rows: 1

   * - Device
     - VDS (mV)
     - VDSAT (mV)
     - Margin (mV)
   * - Tail
     - 251
     - 103
     - 148
   * - Input
     - 1129
     - 138
     - 991
   * - PMOS source
     - 237
     - 152
     - 85
   * - PMOS cascode
     - 274
     - 151
     - 123
   * - NMOS cascode
     - 277
     - 78
     - 199
   * - NMOS sink
     - 229
     - 112
     - 117
   * - boost_n tail
     - 223
     - 152
     - 71
   * - boost_n input
     - 444
     - 62
     - 382
   * - boost_n load
     - 941
     - 130
     - 810
   * - boost_p tail
     - 525
     - 102
     - 423
   * - boost_p input
     - 862
     - 78
     - 784
   * - boost_p source
     - 229
     - 152
     - 77
   * - boost_p cascode
     - 836
     - 130
     - 706
   * - boost_p load
     - 523
     - 121
     - 401

Testbenches
-----------

benches/ota_ac.sp assembles each OTA from its core and boosters in the
transfer phase of its resonator, with kit MIM capacitors, kerbp_tg switches
in the on state and 15% bottom-plate estimates. Every loop is opened with
Middlebrook's double injection (a zero-volt source and a current source at
the same point). DC servos through 1 TH inductors hold the summing nodes and
the common-mode control at their operating points. tests/faults/ota_booster_swap.patch
swaps the inputs of ``kerbp_boost_n``, and ota_ac then reads a negative gain.
