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
booster cells.

The booster references vrn and vrp set the VDS of the NMOS sinks and the PMOS
sources. Each one is a self-cascode on a 10 uA feed, a diode stacked on a
device of the same type that works in triode with its gate on the diode's
gate. The reference is the VDS of the triode device, which scales with the
overdrive of a device at a fixed current density, so it follows the VDSAT of
the sinks and sources over process and temperature. vrn runs from 0.2 V at
-40 C to 0.27 V at 85 C, and vrp sits 0.23 to 0.31 V below vdda. At every
corner and both passive crossings this leaves 75 to 95 mV of margin on the
sinks and 75 to 110 mV on the sources. The vrp reference is built in lvt,
because the gate of its triode device sits only one lvt VGS below vrp, and
its diode also gives vbpc, the gate bias of the booster cascodes. Poly
resistors are avoided here, because their sheet resistance does not follow
VDSAT. With the resistors at their low corner, ss transistors, 1.62 V and
85 C, a reference of 10 uA in 24 um of res_high_po left the PMOS sources 8 mV
from triode, and the gain fell to 72.5 dB.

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
     - 80/0.5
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
     - 32/1.0
     - 32/0.5
     - output branch
   * - Common-mode capacitors, cap_mim_m3_1
     - 3.5 x 3.5
     - 3 x 3
     - 
   * - vrn reference, nfet_01v8 diode over triode device
     - 12/0.5 over 1/2.6
     - 12/0.5 over 1/1.2
     - 10 / 10
   * - Common-mode reference diode, nfet_01v8
     - 2/1.44
     - none (ibn)
     - 10 / 0
   * - vrp reference, pfet_01v8_lvt diode over triode device
     - 1/0.35 over 1/0.6
     - 1/0.35 over 1/0.6
     - 10 / 10

Mirror devices use equal finger widths (2 um NMOS, 4 um PMOS), because the
kit bins the models by finger width.

OTA1 is sized for noise as well as speed. Its sinks run at gm/ID 6.3 and its
input pair at 16 (tt), so the sinks' current noise counts for less against
the input pair's gm. Because the sinks then need about 0.2 V more gate
voltage than the ibn diode gives, the common-mode capacitors of OTA1 are
refreshed to a diode at the sinks' own current density (vcmref), and vrn
comes from a longer triode device. The PMOS sources keep their length,
because 1 um cost the PMOS booster its headroom at ss_cold and 85 C
(doc/failures.rst).

Figures
-------

The table below is from schematic transistors, run with ``signoff sim
signoff/kerbp.toml ota_ac`` at each corner and at -40, 27 and 85 C on
2026-12-22, before the bench carried each resonator's own load and before
OTA1 was resized for noise, so it is superseded. In the CI run of commit
7067416 the worst values over both OTAs, the three corners and the three
temperatures are a DC gain of 85.5 dB (ss_cold, 85 C), a differential phase
margin of 70.4 deg and a common-mode margin of 61.9 deg (ss_cold, -40 C), and
a booster margin of 55.6 deg (ff_hot, -40 C). The older runs below were made
that way. The two crossings keep the transistors and supply of ss_cold and
ff_hot and move the resistors and capacitors to the opposite extreme
(``python3 benches/crossings.py --only ss_rc_low ff_rc_high --benches
ota_ac``). Each range covers both OTAs and the three temperatures. The supply
currents are the ``supply current`` line of the ota_ac log at 27 C. At tt
they stay within the budget of 1.2 mA (OTA1) and 0.8 mA (OTA2).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss, passives low
     - ff, passives high
   * - DC gain (dB)
     - 85.5 to 91.3
     - 84.3 to 90.4
     - 85.6 to 91.7
     - 84.1 to 90.2
     - 85.8 to 91.8
   * - Differential phase margin (deg)
     - 81.7 to 83.8
     - 79.9 to 82.3
     - 81.7 to 83.7
     - 77.9 to 81.2
     - 82.3 to 84.1
   * - Common-mode phase margin (deg)
     - 91.4 to 95.2
     - 78.4 to 92.5
     - 90.9 to 95.3
     - 85.0 to 97.7
     - 90.4 to 93.8
   * - Booster phase margin (deg)
     - 56.1 to 64.9
     - 56.7 to 65.8
     - 55.6 to 64.6
     - 56.8 to 65.6
     - 55.6 to 64.7
   * - Supply current at 27 C, OTA1 / OTA2 (mA)
     - 1.19 / 0.78
     - 1.11 / 0.73
     - 1.25 / 0.83
     - 1.11 / 0.73
     - 1.25 / 0.83

The differential loop crosses unity near 100 MHz (OTA1) and 120 MHz (OTA2)
at tt, as the unity-gain lines of the ota_ac log show. The swing sweep
(benches/ota_swing.sp, which the ``modulator`` bench runs before its record)
gives a 60 dB swing of 524 mV (OTA1) and 533 mV (OTA2) per side at ss_cold
and -40 C. The same sweep at 85 C gives 424 mV and 436 mV, and 421 mV and
434 mV with the passives low.

Note that the per-side slew current equals the output branch current (about
240 uA in OTA1 and 150 uA in OTA2), which gives roughly 150 V/us. This is
short of the 200 V/us target within the current budget, so the resonator
settling benches must show that the slewing still fits the 18 ns slot.

Noise
-----

The storage pair keeps part of the amplifier's noise at the end of every
transfer, and that part enters the resonator's state like an input sample.
The block simulations measure it directly: ``.noise`` of the ``ota_ac``
circuit (each resonator's own networks in mid-p1, default solver) at the
differential voltage across the connected storage pair, output plate less
summing plate. The summing node's noise is measured the same way, and the
part that its own capacitance Cp carries into the next transfer is that
noise times Cp/Ch, with Cp/Ch = 1/beta - 1 - Cs/Ch from the capacitive
feedback factor beta of the same circuit. Each figure drops its flicker
part, the density below fs/4 above its value at fs/4, which stays near DC
and never reaches the channel. ngspice has no periodic noise analysis, so
these are estimates of the clocked circuit from a static small-signal
analysis. The bench ``res1_noise`` checks the mechanism with a seeded source
on transistors (doc/resonator.rst).

.. list-table:: OTA1 in RES1, white part, uV rms differential (block simulations of the ``model`` bench, CI run of commit 7067416)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Output
     - 205
     - 276
     - 222
   * - Kept by the storage pair
     - 70.7
     - 55.9
     - 88.2
   * - Carried by the summing node
     - 45.0
     - 35.1
     - 53.0
   * - Feedback factor beta
     - 0.656
     - 0.677
     - 0.637

The flicker part of the held noise, left out above, is 17.5 uV at tt,
12.8 uV at ss_cold and 22.4 uV at ff_hot. The ten largest devices in the held
noise (uV rms, the same runs) are:

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
   * - Input pair, each (xinp, xinn)
     - 24.6
     - 18.9
   * - NMOS sinks, each (xsnkp, xsnkn)
     - 23.8, 23.5
     - 18.5, 18.1
   * - PMOS sources, each (xsrcp, xsrcn)
     - 22.6, 22.1
     - 17.5, 16.9
   * - PMOS booster input pair (xbpp, xbpn, xina and xinb)
     - 10.3, 10.1, 10.0, 9.8
     - 8.4, 8.2 and below
   * - Summing-side storage switches of path A, pfet (xhxa1, xhxa3)
     - below 9.8
     - 8.7, 8.7

Before the resize the sinks led with 45 uV each at tt, ahead of the sources
(30 uV) and the input pair (26 uV), and OTA1 kept 90 uV and carried 69 uV
(ngspice on the block simulations' own ``ota_ac`` deck at tt with the
earlier OTA1 and wide summing-side switches, schematic transistors and the
extracted array, 2026-12-23).

Headroom at ss_cold
-------------------

Operating points of OTA1 at ss, 1.62 V, -40 C with the outputs held 0.3 V
above and below vcm (the servo of benches/ota_swing.sp, schematic). The
margin is VDS minus VDSAT, in mV, for the worse of the two output levels and
of the two sides. The last column repeats the margin at 85 C with the
resistors and capacitors at their low corner.

.. list-table::
   :header-rows: 1

   * - Device
     - VDS (mV)
     - VDSAT (mV)
     - Margin (mV)
     - Margin at 85 C, passives low (mV)
   * - Tail
     - 249
     - 103
     - 146
     - 56
   * - Input
     - 1138
     - 138
     - 1000
     - 913
   * - PMOS source
     - 230
     - 152
     - 78
     - 86
   * - PMOS cascode
     - 283
     - 144
     - 139
     - -18
   * - NMOS cascode
     - 310
     - 75
     - 235
     - 121
   * - NMOS sink
     - 194
     - 108
     - 85
     - 92
   * - boost_n tail
     - 252
     - 152
     - 100
     - 180
   * - boost_n input
     - 462
     - 62
     - 401
     - 213
   * - boost_n load
     - 803
     - 132
     - 671
     - 572
   * - boost_p tail
     - 530
     - 102
     - 428
     - 384
   * - boost_p input
     - 746
     - 79
     - 667
     - 550
   * - boost_p source
     - 325
     - 152
     - 173
     - 200
   * - boost_p cascode
     - 500
     - 152
     - 349
     - 207
   * - boost_p load
     - 540
     - 125
     - 415
     - 438

The triode devices of the two references are left out, because they work in
triode by design. With the passives low at 85 C, the PMOS cascode of the
upper output is 18 mV short of the model's VDSAT at 0.3 V of swing, but the
OTA still holds 60 dB of gain out to 421 mV. The tail margin depends on VCMI
from ``kerbp_bias`` and falls to 56 mV with the passives low at 85 C.

Testbenches
-----------

benches/ota_ac.sp assembles each OTA from its core and boosters in the
transfer phase of its resonator, with kit MIM capacitors, kerbp_tg switches
in the on state and 15% bottom-plate estimates. Every loop is opened with
Middlebrook's double injection (a zero-volt source and a current source at
the same point). DC servos through 1 TH inductors hold the summing nodes and
the common-mode control at their operating points. tests/faults/ota_booster_swap.patch
swaps the inputs of ``kerbp_boost_n``, and ota_ac then reads a negative gain.
