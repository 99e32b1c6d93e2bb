Timing
======

The clock pin runs at 42.8 MHz. Every slot is one clock period (T = 23.36 ns) and ends on a falling edge of CLK, so both paths sample on edges of one polarity. p1 is on in even slots and p2 in odd slots. The encoder (``kerbp_encoder``, sky130_fd_sc_hd cells) divides the clock on its rising edges, which fall in the middle of each slot. The phase generator (``kerbp_phasegen``, own transistors) turns the encoder's mid-slot levels into the phase bus.

Phase generation
----------------

The encoder's ``ga`` is high from the middle of p1 to the middle of p2, and ``gb`` is its complement. Each slot end is a pulse, ``ka = NOR(gb, CLK)`` for the end of p1 and ``kb = NOR(ga, CLK)`` for the end of p2. Because ``ga`` and ``gb`` settle half a slot before the falling clock edge, CLK is the last input to arrive, and the falling edges of p1e and p2e come from the falling clock edge through identical gates and drivers. The pulses kill the two sides of a cross-coupled NOR pair. Each side turns on only after the other side's loaded output line has fallen and a delay chain has passed, which sets the non-overlap gap. The late phases (p1, p2) fall after the early ones (p1e, p2e) by a delay chain, and both rise together.

The storage phases are gated copies of p1 and p2 (``p1x1 = p1 AND x1`` and so on). ``x1`` toggles on the rising clock edge in the middle of p2 and ``x2`` in the middle of p1, so neither moves while its phase is on.

Times below are from the CLK falling edge that starts the slot, at tt. The figures at the other corners are in the results table.

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises at
     - Falls at
     - Drives
   * - p1, p1b (inverse)
     - 1.55 ns into the even slot
     - 0.88 ns into the next slot
     - RES1 path A transfer, RES2 Cs2A input side, Cs1B input side
   * - p1e, p1eb
     - with p1
     - 0.55 ns into the next slot (sampling instant)
     - summing-side plates of Cs1B and Cs2A
   * - p2, p2b
     - 1.55 ns into the odd slot
     - 0.88 ns into the next slot
     - RES1 path B transfer, RES2 Cs2B input side, Cs1A input side
   * - p2e, p2eb
     - with p2
     - 0.55 ns into the next slot (sampling instant)
     - summing-side plates of Cs1A and Cs2B
   * - p1x1, p1ix1 (and inverses)
     - with p1 when x1 (ix1) is high
     - with p1
     - storage switches of RES1 path A and RES2 path B
   * - p2x2, p2ix2 (and inverses)
     - with p2 when x2 (ix2) is high
     - with p2
     - storage switches of RES1 path B and RES2 path A
   * - ca
     - 0.01 ns after p2e falls
     - when p2e rises
     - comparator A clock
   * - cb
     - 0.01 ns after p1e falls
     - when p1e rises
     - comparator B clock
   * - clkout
     - 12.2 ns into the odd slot
     - 12.2 ns into the even slot
     - output capture clock, 21.4 MHz
   * - rst, rstb (inverse)
     - when RST_N falls
     - at the start of the first even slot after RST_N rises
     - resonator clearing switches

Comparators
-----------

Each comparator is a StrongARM latch with an lvt input pair, whose outputs are buffered by inverters into a NOR set-reset latch. The buffers keep the latch state from loading the two outputs unequally. q is high when inp was above inn at the rising clock edge, and q and qb hold until the next decision. Comparator A fires when ca rises at the end of p2, and comparator B when cb rises at the end of p1. A decision must be resolved within 1 ns after the next p1 (or p2) rises.

Reset
-----

While RST_N is low, the encoder holds ``ga`` = 0, ``x1`` = ``x2`` = 0 and ``run`` = 0, and the phase generator holds every phase line low (and its inverse high), with ``rst`` high. The comparator clocks stay high, so both comparators hold their last decision. The release of RST_N passes two flip-flops on the rising clock edge and one on the falling edge, so ``run`` rises at a slot boundary and the first p1 is a whole slot.

Output capture
--------------

DOUTA and DOUTB are captured together on the rising edge of CLKOUT, in the middle of the odd slot. DOUTB changes within 1.5 ns after the start of the odd slot (end of p1, ss_cold), and DOUTA changes at the end of the odd slot. At the macro core, before the output buffers, both outputs are stable from 10 ns before to 10 ns after the CLKOUT rising edge. In the output stream, the A sample of a capture comes before its B sample, because A was decided one slot earlier.

Encoder and phase generator ports
---------------------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 42.8 MHz clock, slots end on its falling edges
   * - rst_n
     - in
     - asynchronous reset, active low
   * - ga, gb
     - encoder out
     - slot selects, ga high from the middle of p1 to the middle of p2, gb its inverse
   * - x1, ix1
     - encoder out
     - storage orientation for the p1 storage phases, toggling in the middle of p2
   * - x2, ix2
     - encoder out
     - storage orientation for the p2 storage phases, toggling in the middle of p1
   * - run
     - encoder out
     - high from the first slot boundary after the reset release
   * - p1 ... rstb
     - phase generator out
     - the phase bus, in the order ``p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb``
   * - ca, cb, clkout
     - phase generator out
     - comparator clocks and the 21.4 MHz capture clock
   * - vddd, vss
     - supply
     - digital supply and ground

``kerbp_cmclk clk rst rstb p1 p2 c1 c1b c2 c2b vddd vss`` makes the OTAs' CMFB
clocks. In reset (rst high) c1 and c2 are non-overlapping phases of CLK from a
cross-coupled NOR pair; once running, an AOI22 per line selects p1 and p2, so
that the CMFB capacitors switch two gate delays after the phase edges.

``kerbp_sgate p1e p2e p1x1 p1ix1 p2x2 p2ix2 p1x1s p1x1sb p1ix1s p1ix1sb p2x2s
p2x2sb p2ix2s p2ix2sb vddd vss`` makes the summing-side storage phases: each is
its storage phase AND the early phase of the same slot, through a NAND and two
(pfet line) or three (nfet line) inverters. The summing-side switch of a
storage capacitor therefore opens about 0.1 ns after the early phase falls,
before the output-side switch, and closes a few gate delays after it.

``kerbp_outbuf`` holds the kit latches that copy each decision for RES2 and the
``buf_2`` drivers of DOUTA, DOUTB and CLKOUT.

The subcircuit lines are::

   kerbp_encoder clk rst_n ga gb x1 ix1 x2 ix2 run vddd vss
   kerbp_phasegen clk rst_n ga gb x1 ix1 x2 ix2 run <phase bus> ca cb clkout vddd vss

Building the encoder netlist
----------------------------

The encoder is synthesised with Yosys and converted to a SPICE subcircuit of kit cells, with the pins ordered as in the kit's SPICE and the power pins tied to vddd and vss::

   mkdir -p build/spice
   TMPDIR=/tmp yosys -q -s rtl/synth.ys
   python3 rtl/to_spice.py build/kerbp_encoder.v build/spice/kerbp_encoder.sp

Results
-------

The figures below are schematic transistors, with the encoder as its synthesised netlist of kit cells. They come from ``signoff sim signoff/kerbp.toml phasegen --corner C`` and ``signoff sim signoff/kerbp.toml comparator --corner C``, with the encoder cell read as a schematic so that the kit supplies its cells. Each phase line is loaded with the switch gates of both resonators and 20 fF of wire, from the phase-line loads in doc/resonator.rst, rounded up: 0.5 pF on p1b and p2b and 0.3 pF elsewhere. The bench also drives ``kerbp_cmclk`` and ``kerbp_sgate`` from the phase lines, on a supply of their own, with the summing-side switches as the load of ``kerbp_sgate``. The phase generator figures are from the runs of 2026-12-22 with these loads; the comparator figures are from the runs of the same day. Gaps and leads are taken at half the supply. The gap figures take the worst of the true, inverse and early lines.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
   * - gap_p1p2_ns (worst)
     - 0.5 to 1
     - 0.656
     - 0.894
     - 0.524
   * - gap_max_ns
     - 0.5 to 1
     - 0.696
     - 0.937
     - 0.563
   * - early_lead_ns
     - 0.2 to 0.5
     - 0.329
     - 0.430
     - 0.259
   * - skew_ps (p1e against p2e)
     - at most 2
     - 0.81
     - -0.79
     - 0.51
   * - storage_overlap_ns
     - below 0
     - -0.63
     - -0.87
     - -0.50
   * - summing_lead_ns (summing side opens first)
     - at least 0.05
     - 0.128
     - 0.145
     - 0.091
   * - edge_max_ps (10 to 90%)
     - about 150
     - 174
     - 220
     - 170
   * - supply_uw (phases and encoder)
     - 1500 at tt
     - 470
     - 369
     - 644
   * - decision_ns at 1 mV
     - at most 1 at ss_cold
     - 0.39
     - 0.77
     - 0.27
   * - wrong_decisions (1 mV, alternating sign)
     - 0
     - 0
     - 0
     - 0
   * - kickback_diff_mv
     -
     - 1.36
     - 1.05
     - 1.70
   * - comparator_uw (one comparator)
     -
     - 5.3
     - 3.9
     - 7.9

The slowest edges (170 to 220 ps, on the 0.5 pF inverse lines) are above the 150 ps aim; the settling benches and the modulator record, which drive the real switches, meet their rows with them. No mismatch run has been made yet, so the skew figure is systematic only.
