Real-number model
=================

``model/kerbp_model.sv`` is a SystemVerilog model of the whole loop in real
numbers, for the records that are too long for the transistors: the SNDR
against input level, the output spectrum and the trim search. It steps once a
slot of the 42.8 MHz clock. ``model/kerbp_model_tb.sv`` drives it with a tone
and writes the decisions, path A first, and ``kerbp/model.py`` compiles and
runs both in Icarus Verilog on one thread.

Loop
----

Each slot, one path of RES1 transfers and the other path of RES2 transfers,
as in the phase table of the timing notes. With ``p`` the path, ``x`` its
input sample, ``v`` its last decision (plus or minus VREF, 0.6 V
differential), ``y`` each resonator's output and the previous value of the
same path written ``y'``::

    y1 = -a1 y1' + g1p (v - x)          first resonator, path p
    y2 = -a2 y2' + g2p (y1 + v)         second resonator, one slot later
    v  = VREF sign(y2 + offset_p)       comparator of path p

    a = (1 + 1/A) / (1 + 1/T)           pole, amplifier gain A, loop gain T
    g = (Cs/Ch) / (1 + 1/T)             per path; Cs1B moves with the trim code

With an ideal amplifier and no noise, the model's decisions are those of the
loop equations bit for bit (``tests/test_model.py``).

Each transfer starts from the amplifier's last output, which belongs to the
other path. The output slews at the slew rate until its error is slew rate
times tau, then settles with tau = 1/(2 pi f_u), where f_u is the unity-gain
frequency of the amplifier's loop in the resonator, for the 21 ns that a
transfer has after the non-overlap gap and the decision. An error that is
left is carried on to the next transfer of that path and to RES2.

Each path samples the input tone through a first-order network with its own
time constant, at its own instant. A path that samples late by dt gives an
image of omega dt / 2 at fs/2 minus the tone.

Noise
-----

The input sampling of every Cs adds kT/C noise, 2kT/Cs differential, at the
corner's temperature. Every transfer adds one draw n of the amplifier's
output noise (NOISE) to the output that RES2 or the comparator samples. The
same draw scaled to KEPT stays on the storage pair when its switches open,
and scaled to CARRY enters the other path's next transfer, because the
summing node's own capacitance Cp holds the summing-node noise and hands
that charge to Ch. All three come from ``.noise`` of the transfer
configuration with every switch in place (doc/ota.rst): KEPT across the
connected storage pair, CARRY as Cp/Ch times the summing-node noise. The
transfer's own switch noise is therefore in KEPT, and only the input
sampling adds kT/C. Each figure leaves out its flicker part, the density
below fs/4 above its value at fs/4, which stays near DC and never reaches
the channel. ngspice has no periodic noise analysis, so these figures are
estimates from a small-signal analysis of the transfer phase, not noise
figures of the clocked circuit. The bench ``res1_noise`` compares the held
noise of a seeded source on transistors with the same prediction.
The draws come from a xorshift generator with Box-Muller in the model itself,
seeded for each record, so Icarus and Verilator give the same decisions.

Parameters
----------

The benches take every parameter from transistor simulations at the same
corner and on the same mismatch draw (``benches/blocksim.py``):

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Parameter
     - Meaning
     - Simulation
   * - GAIN1, GAIN2
     - Amplifier DC gain with its resonator load
     - ac, transfer phase
   * - LOOP1, LOOP2, UNITY1, UNITY2
     - Loop gain and its unity-gain frequency in the resonator feedback
     - ac, transfer phase, double injection
   * - SLEW1, SLEW2
     - Differential output slew rate, the smaller of rising and falling
     - transient, the largest step of the loop
   * - NOISE1, NOISE2
     - Output noise of one transfer, rms, white part
     - ``.noise``, default solver
   * - KEPT1, KEPT2
     - The part of it that the storage pair keeps
     - ``.noise`` across the connected storage pair
   * - CARRY1, CARRY2
     - The part that the summing node carries into the next transfer
     - ``.noise`` of the summing node times Cp/Ch, Cp from the capacitive
       feedback factor
   * - CS1A, CS1B, CH1A, CH1B
     - RES1's capacitors per path, Cs1B at mid-code 1000b
     - the extracted array's capacitances on this draw
   * - TRIM_W3, TRIM_W2, TRIM_W1, TRIM_W0
     - Cs1B added by each trim group, from TRIM[3] down
     - the extracted array's capacitances on this draw
   * - DELAY_A, DELAY_B, TAU_A, TAU_B
     - Each path's sampling instant and tracking time constant
     - the phase generator's transient and the sampling network's ac runs
   * - OFFSET_A, OFFSET_B
     - Added to y2 before each path's comparator decides, the comparator's
       trip point negated
     - the search of ``comparator_offset``, both comparators in one deck,
       only in a run with a mismatch draw
   * - TEMP_K
     - kT/C
     - the corner

Each trim group of Cs1B switches between the bottom plate and VCM, so path
B's sampling capacitance is exactly the sum of its value at 0000b and the
weights of the bits that are set. The block simulation takes each weight
from the codes 0001b, 0010b, 0100b and 1000b and checks all 16 codes against
the sum. On the extracted array at tt the weights are 8.00, 3.61, 1.81 and
1.01 fF from TRIM[3] down, and codes 0000b and 1111b sit at -8.32 and +6.68
average steps from mid-code (both draws of ``signoff sim signoff/kerbp.toml
trim --corner tt --samples 2 -j 2`` at commit bd8983d, 2026-12-23). A model
that moved Cs1B by equal steps about 1000b would put every code below 1000b
a third of a step high.
The rows ``res1_trim_reach`` and ``res1_trim_span`` therefore read the
mismatch along the trim's direction as a fraction of the reach of the end
code on its side (``mismatch_trim_reach``, 0000b for a negative mismatch and
1111b for a positive one), so -1 and +1 are the draw's own end codes.

The comparator offset printed by ``comparator_offset`` is the differential
input (inp minus inn, the RES2 output) at which the comparator trips, and
it decides high above it. The model decides high when y2 plus OFFSET is
positive, so OFFSET_A and OFFSET_B are the two trip points negated. The
trim bench finds both on its own draw, in one deck that repeats the search
for each comparator, and prints the model's SNDR at -1 dBFS with them
(``sndr_offsets_db``) at the code that the search found. The ``model`` and
``modulator`` benches have no mismatch draw and run the comparators
without offset. By the loop equations a 20 mV offset costs about 2.4 dB of
in-band SNDR, and ``comparator_offset`` holds every draw within 20 mV.

Switch charge injection, the input-dependent charge of U2 in the design
review, clock jitter and the comparators' metastability are not modelled.

The typical set (``kerbp/typical.json``) holds the figures of these
simulations at tt. ``make typical`` writes it from a run of the ``model``
bench and names that run in it (``benches/typical.py``), and ``make model``,
the tests and the model's defaults read it, so ``make model`` runs with no
simulator other than Icarus and prints the run it came from.
