kerbp datasheet
===============

kerbp is a fourth-order bandpass sigma-delta modulator for the 10.7 MHz IF of
an FM receiver, a hard macro on SKY130 at 1.8 V. It samples at fs = 42.8 MHz,
centres its noise notch at fs/4 = 10.7 MHz, and digitises a 200 kHz channel
(OSR 107) into two 1-bit streams, DOUTA and DOUTB, which you capture on
CLKOUT. The loop filter is two double-delay switched-capacitor resonators,
each with double sampling: paths A and B share each amplifier and take
alternate slots. A 4-bit trim on path B's first sampling capacitors cancels
the image that the mismatch between the two paths makes at fs/2 minus the
signal, and the trim procedure below sets it on the tester.

Every figure in this datasheet names its source:

- **model**: the real-number model of the loop (``model/kerbp_model.sv``),
  with its parameters from transistor simulations at the same corner;
- **schematic**: hand-written SPICE transistors with junction areas and
  estimated wire loads;
- **extracted array**: schematic transistors with the first resonator's drawn
  capacitor array as extracted by Magic (capacitance only). The second
  resonator's array is not drawn yet.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Type
     - Function
   * - VDDA, VDDD
     - supply
     - Analog and digital supplies, 1.62 to 1.98 V each
   * - VSS
     - ground
     -
   * - CLK
     - in
     - 42.8 MHz clock; slots end on its falling edges
   * - RST_N
     - in
     - Reset, active low. Holds the phases and clears both resonators
   * - VINP, VINN
     - analog in
     - Differential input around 0.8 V; full scale is 0.6 V differential peak
   * - VREFP, VREFN
     - analog in
     - DAC references, 1.10 V and 0.50 V
   * - VCM
     - analog in
     - Output common mode of the resonators, 0.80 V
   * - IBIAS
     - analog in
     - 10 uA into the pin
   * - TRIM[3:0]
     - in
     - Path B trim code; 1000b is mid-code (no correction)
   * - DOUTA, DOUTB
     - out
     - Decisions of paths A and B, 1 for a positive output
   * - CLKOUT
     - out
     - 21.4 MHz capture clock

Operation
---------

Hold RST_N low while the supplies, IBIAS and the references come up. Reset
clears both resonators and lets the bias and the amplifiers' common-mode loops
settle, which takes at most 748 ns from the supply ramp (``startup``: 630.8 ns
at ss_cold, extracted array). The encoder starts the phases at the first slot
boundary after RST_N rises, and the loop starts from zero state. Discard the
first 32 output samples after the release.

Drive VINP and VINN from a source of about 100 ohm a side, as the benches do.
Full scale is a differential sine of 0.6 V peak (VREFP minus VREFN), so
-6 dBFS is 0.3 V differential peak.

Output timing
-------------

DOUTA and DOUTB are captured together on the rising edge of CLKOUT, in the
middle of the odd slot. At the core, both are stable from 10 ns before to
10 ns after that edge at every corner (``phasegen`` and ``modulator`` benches,
schematic, doc/timing.rst). DOUTB changes within 1.5 ns after the
start of the odd slot and DOUTA at its end. Order the output stream A then B:
A's sample of a capture comes first, because it was decided one slot earlier.
If you pair them the other way round, a tone at 10.76 MHz reads at 10.64 MHz.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Output rate
     - 42.8 MS/s of 1 bit, as two 21.4 MS/s streams on CLKOUT
   * - Stream order
     - DOUTA then DOUTB of each CLKOUT rising edge
   * - Channel
     - 10.6 to 10.8 MHz, to be mixed down by fs/4 and decimated by you (``kerbp/decimate.py`` does so by 107 to 400 kS/s)

Electrical characteristics
--------------------------

Limits are the specification's. Each value is the worst over the corners and
temperatures that its row names, from the CI run of commit 7067416 on 2026-12-23.
The trim figures are over 117 of the 120 draws, because 3 draws gave no
figure (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 18 26

   * - Figure
     - Limit
     - Value
     - Corner
     - Source
   * - Peak SNDR in the 200 kHz channel
     - at least 66 dB (74 dB stretch)
     - 74.87 dB
     - ff_hot
     - model
   * - Peak SNDR at the worst of nine tones, 10.61 to 10.79 MHz
     -
     - 70.23 dB (10.70 MHz)
     - ff_hot
     - model
   * - Tone at 10.867 MHz, -6 dBFS, against the STF
     - within 1 dB
     - -0.31 dB
     - ff_hot
     - extracted array
   * - Model against transistors on that tone
     - within 1 dB
     - -0.19 dB
     - ss_cold
     - model and extracted array
   * - Image at 10.64 MHz before trim, 40 seeds a corner
     - reported
     - -68.8 dBc
     - ss_cold
     - model with transistor mismatch
   * - Image at 10.64 MHz after trim, 40 seeds a corner
     - at most -60 dBc (-70 dBc stretch)
     - -75.5 dBc
     - ff_hot
     - model with transistor mismatch
   * - Power from every supply and reference
     - at most 15 mW at tt
     - 4.47 mW
     - tt
     - extracted array
   * - Amplifier DC gain with its resonator load
     - at least 75 dB
     - 85.5 dB
     - ss_cold, 85 C
     - extracted array in the amplifier bench
   * - Resonator settling to 0.1% from the phase edge
     - at most 18 ns
     - 13.26 ns
     - ss_cold, 85 C (RES2)
     - extracted array (RES1), schematic (RES2)
   * - Resonator outputs inside the 60 dB-gain swing
     - margin at least 0 mV
     - 190.4 mV
     - ff_hot
     - extracted array
   * - Start-up from the supply ramp
     - at most 748 ns
     - 630.8 ns
     - ss_cold
     - extracted array

The amplifiers' noise in the model is an estimate from ``.noise`` of each
resonator in its transfer phase (the part that the storage pair keeps and
the part that the summing node carries into the next transfer), because
ngspice has no periodic noise analysis. A seeded transistor run of the first
resonator held 2.4 dB less noise than that estimate predicts (doc/resonator.rst),
so the model's SNDR is on the pessimistic side. The model's kT/C noise is computed from the drawn
capacitors at the corner's temperature.

Curves
------

.. image:: kerbp_sndr.png

SNDR against input level at 10.76 MHz, 65536 samples a point, in the 200 kHz
channel (model, the CI run of commit 7067416 on 2026-12-23).

.. image:: kerbp_position.png

Peak SNDR against tone position, the best of -3, -2 and -1 dBFS at each of
nine tones (model, the same run). The loop's third harmonic folds to fs/4
minus three times the tone's offset, into the channel for tones within about
33 kHz of fs/4, where the peak is lowest.

.. image:: kerbp_spectrum.png

Output spectrum. Left: the model at -6 dBFS, decimated to the channel. Right:
the 256-sample tone record of the transistors and of the model on the same
stimulus at tt (the CI run of commit 7067416 on 2026-12-23).

.. image:: kerbp_trim.png

Image at 10.64 MHz before (open) and after (filled) trim, 40 mismatch seeds
at each corner (model with each seed's transistor mismatch, the CI run of commit 3edf5d1 on 2026-12-23, before the amplifier and summing-node changes; the run of 7067416 left three draws without a figure, so the plot was not made again).

Trim procedure
--------------

The trim cancels the image that path A against path B makes at fs/2 minus the
signal. Most of that mismatch is a difference in sampling instant and in
tracking time constant, which acts on the input alone, and the trim on Cs1B
moves the image along almost the same direction. The procedure therefore
measures that direction first and then searches along it. Run it once on the
tester and store the code in the SoC; ``kerbp/trim.py`` is the procedure.

1. Power up, release RST_N, and apply a sine of 0.3 V differential peak
   (-6 dBFS) at 10.76 MHz, coherent with CLK or not.
2. For each code the search asks for, drive TRIM[3:0], discard 4096 output
   samples (96 us), and capture 262144 samples (6.1 ms) of DOUTA then DOUTB.
3. Mix each record down by fs/4, decimate it to the channel, and take the
   tone at +60 kHz and the image at -60 kHz. The image's ratio to the tone,
   turned by the tone's own phase, is the record's image.
4. Measure codes 0000b and 1111b first. The difference of their images is the
   trim's direction.
5. Search from the MSB: set the bit, measure, and keep the bit while the image
   along the trim's direction stays negative. Take the final code or the one
   above it, whichever has the smaller image. Both have been measured by then.

A search takes 5 or 6 records, 31 to 37 ms of tester time at 42.8 MHz. It
stops with an error on a record of the wrong length, a tone more than 3 dB
from -6 dBFS, or a trim that moves the image by less than 2e-4 from end to
end. One step moves path B by 0.19% of Cs1 (0.96 fF at tt, extracted array),
about 2.5 ps of sampling delay or -82 dBc of image at 10.76 MHz. The 16 codes
reach 4.8 sigma or more of the path mismatch at both ends at every corner
(``make mismatch``, 100 transistor samples a corner, doc/corners.rst).

The procedure is checked with known answers in ``tests/test_trim.py`` (the
loop equations) and ``tests/test_trim_model.py`` (the model): path B made
late by 2.5 and 5.5 steps of either sign must end on the best code and
within one step of the code that cancels it, and a mismatch beyond either end
on that end code. A search that decides on the opposite sign, and one that
stays at mid-code, are planted as patches and must fail those cases.

Model
-----

``make model`` runs the model on its embedded typical parameters in Icarus
Verilog and prints the SNDR sweep, its peak and the -6 dBFS tone, in about
half a minute. The benches ``model``, ``trim`` and ``modulator`` run it with
parameters from their own transistor simulations at the corner, in Verilator
for the long records. doc/model.rst gives its equations and what it leaves
out.
