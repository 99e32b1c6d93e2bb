Timing
======

The clock pin runs at 42.8 MHz. Every slot is one clock period (T = 23.36 ns) and ends on a falling edge of CLK, so both paths sample on edges of one polarity. p1 is on in even slots and p2 in odd slots. The encoder (``kerbp_encoder``, sky130_fd_sc_hd cells) divides the clock on its rising edges, which fall in the middle of each slot. The phase generator (``kerbp_phasegen``, own transistors) turns the encoder's mid-slot levels into the phase bus.

Phase generation
----------------

The encoder's ``ga`` is high from the middle of p1 to the middle of p2, and ``gb`` is its complement. Each slot end is a pulse, ``ka = NOR(gb, CLK)`` for the end of p1 and ``kb = NOR(ga, CLK)`` for the end of p2. Because ``ga`` and ``gb`` settle half a slot before the falling clock edge, CLK is the last input to arrive, and the falling edges of p1e and p2e come from the falling clock edge through identical gates and drivers. The pulses kill the two sides of a cross-coupled NOR pair. Each side turns on only after the other side's late driver has switched off and a feedback delay has passed, which sets the non-overlap gap. The late phases (p1, p2) fall after the early ones (p1e, p2e) by a second delay, and both rise together.

Both delays are RC delays rather than gate chains. A ``res_high_po`` resistor discharges an nfet gate capacitor, and an lvt inverter detects the node at about half the supply. The resistor and the gate oxide move in opposite directions over the process corners, and neither moves with the supply, so the delays spread by about 1.4:1 over the corners and crossings where a chain of gates spreads by 2:1. The lvt detector keeps enough overdrive at ss, 1.62 V and -40 C that its own lag stays below 0.1 ns.

The feedback starts at the input of the other side's late driver (``nla``, ``nlb``) rather than at its phase line, so the driver delays of p1 and p2 cancel and the gap is the feedback delay plus 0.02 to 0.07 ns. The gap therefore assumes the line loads listed under Results. If you add 10% to the load of the p1 lines, the gap from p1 to p2 shrinks by about 5 ps at tt.

The storage phases are gated copies of p1 and p2 (``p1x1 = p1 AND x1`` and so on). ``x1`` toggles on the rising clock edge in the middle of p2 and ``x2`` in the middle of p1, so neither moves while its phase is on.

Times below are from the CLK falling edge that starts the slot, at tt. The figures at the other corners are in the results table.

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises at
     - Falls at
     - Drives
   * - p1, p1b (inverse)
     - 1.6 ns into the even slot
     - 0.86 ns into the next slot
     - RES1 path A transfer, RES2 Cs2A input side, Cs1B input side
   * - p1e, p1eb
     - with p1
     - 0.54 ns into the next slot (RES2 path A sampling instant)
     - summing-side plates of Cs1B and Cs2A
   * - p2, p2b
     - 1.6 ns into the odd slot
     - 0.86 ns into the next slot
     - RES1 path B transfer, RES2 Cs2B input side, Cs1A input side
   * - p2e, p2eb
     - with p2
     - 0.54 ns into the next slot (RES2 path B sampling instant)
     - summing-side plates of Cs1A and Cs2B
   * - samp, sampb (inverse)
     - about 0.9 ns into every slot
     - 0.18 ns into every slot (RES1 sampling instant, both paths)
     - the shared sampling gates of RES1
   * - p1x1, p1ix1 (and inverses)
     - with p1 when x1 (ix1) is high
     - with p1
     - storage switches of RES1 path A and RES2 path B
   * - p2x2, p2ix2 (and inverses)
     - with p2 when x2 (ix2) is high
     - with p2
     - storage switches of RES1 path B and RES2 path A
   * - p1x1s, p1ix1s (and inverses)
     - 0.06 ns after p1x1 (p1ix1), the inverse 0.1 ns after
     - 0.15 ns after p1e falls, the inverse 0.17 ns after
     - summing-side storage switches of RES1 path A and RES2 path B
   * - p2x2s, p2ix2s (and inverses)
     - 0.06 ns after p2x2 (p2ix2), the inverse 0.1 ns after
     - 0.15 ns after p2e falls, the inverse 0.17 ns after
     - summing-side storage switches of RES1 path B and RES2 path A
   * - ca
     - 0.03 ns after p2e falls
     - when p2e rises
     - comparator A clock
   * - cb
     - 0.03 ns after p1e falls
     - when p1e rises
     - comparator B clock
   * - c1, c1b (inverse)
     - 0.17 ns after p1 rises
     - 0.20 ns after p1 falls
     - OTA CMFB capacitors, both OTAs
   * - c2, c2b
     - 0.17 ns after p2 rises
     - 0.20 ns after p2 falls
     - OTA CMFB capacitors, both OTAs
   * - clkout
     - 12.2 ns into the odd slot
     - 12.2 ns into the even slot
     - output capture clock, 21.4 MHz
   * - rst, rstb (inverse)
     - when RST_N falls
     - at the start of the first even slot after RST_N rises
     - resonator clearing switches

Sampling instant of the first resonator
---------------------------------------

Each path of RES1 samples when the summing-side plate of its Cs1 is cut off
from VCMI. The early gates of both paths (p2e for path A, p1e for path B) do
not go to VCMI themselves. They meet at one node a side, and one more wide
gate, on ``samp`` and ``sampb``, ties that node to VCMI. ``samp`` falls at every
falling CLK edge, so it alternately ends path B's and path A's tracking, always
on the same devices. It comes from CLK through the input inverter, a NAND of
the inverted clock with an RC-delayed copy of it, and a driver of two stages
(three for ``sampb``), against eight gates of a path's own for p1e and p2e.
``samp`` is below 10% of VDDD at least 0.13 ns before either early phase
falls below 90%, and it stays low until 0.25 ns or more after the early phase is
fully low.

Because the plate and the shared node float together from the fall of
``samp`` until the early gate opens, the early gate still takes a share of the
sampled charge with the node's capacitance. The sampling instant of each path
is therefore the fall of ``samp`` plus about 0.27 of the delay to its early
gate's fall. ``res1_paths`` measures that share on every mismatch draw and
reports the skew of the weighted instants.

The second resonator keeps its early gates to VCMI. Its path mismatch reaches
the input only through the first stage's loop gain, about 0.088 of its size
at 10.76 MHz.

Summing-side storage phases
---------------------------

``kerbp_sgate`` makes the phases of the summing-side storage switches. Each is its storage phase AND the early phase of the same slot, so the summing side opens before the output side, as a top plate does in bottom-plate sampling. Otherwise the OTA, left without feedback in the non-overlap gap, would leave part of its output on the summing nodes for the other path.

The summing side must also close no later than the DAC enables, which switch one gate after p1 or p2, or the DAC step reaches the summing nodes with no feedback capacitor in place. The nfet line (``p1x1s`` and so on) therefore takes its storage phase through a pass gate that the early phase holds open, and a clamp pulls it low when the early phase falls. The pfet line (``p1x1sb`` and so on) is one NAND of the storage phase and the early phase. At ss_cold the summing side closes 0.16 to 0.17 ns after p2 rises, ahead of the DAC enable at 0.18 ns, and it opens 0.13 to 0.27 ns after the early phase falls.

The early phase drives the pass gates, clamps and NANDs directly, which adds about 70 fF to p1e and p2e. While the early phase is high, each storage line also drives its summing-side line through the pass gate.

CMFB clocks
-----------

``kerbp_cmclk`` makes the clocks of the OTAs' switched-capacitor CMFB. In reset (rst high), c1 and c2 are non-overlapping phases of CLK from a cross-coupled NOR pair, so the CMFB settles the output common modes while RST_N is low. Once running, one AOI22 per line selects p1 and p2, and c1 and c2 follow them two gate delays later. The clock reaches the NOR pair through NAND gates with rst, so the clock gates and the NOR pair stay still while running. Both selects then have the same pull-up, and c1 and c2 follow their phases within 1 ps of each other. At the reset release, c2 carries one pulse of about 0.3 ns between the slot boundary and the fall of rst.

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
   * - samp, sampb
     - phase generator out
     - RES1's shared sampling gate, off for about 0.7 ns from every falling CLK edge
   * - vddd, vss
     - supply
     - digital supply and ground

``kerbp_outbuf`` holds the kit latches that copy each decision for RES2 and the
``buf_2`` drivers of DOUTA, DOUTB and CLKOUT.

The subcircuit lines are::

   kerbp_encoder clk rst_n ga gb x1 ix1 x2 ix2 run vddd vss
   kerbp_phasegen clk rst_n ga gb x1 ix1 x2 ix2 run <phase bus> ca cb clkout samp sampb vddd vss
   kerbp_cmclk clk rst rstb p1 p2 c1 c1b c2 c2b vddd vss
   kerbp_sgate p1e p2e p1x1 p1ix1 p2x2 p2ix2 p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb vddd vss

Building the encoder netlist
----------------------------

The encoder is synthesised with Yosys and converted to a SPICE subcircuit of kit cells, with the pins ordered as in the kit's SPICE and the power pins tied to vddd and vss::

   mkdir -p build/spice
   TMPDIR=/tmp yosys -q -s rtl/synth.ys
   python3 rtl/to_spice.py build/kerbp_encoder.v build/spice/kerbp_encoder.sp

Encoder logic bench
-------------------

The testbench ``benches/kerbp_encoder_tb.sv`` drives CLK at 42.8 MHz and compares the encoder with a reference model of the sequence given under Phase generation and Reset. The model counts rising clock edges from the release of RST_N. ``run`` rises on the falling edge after the second of them, and every rising edge after that is the middle of a slot, the first one in p1. ``ga`` rises in the middle of p1 and falls in the middle of p2, ``x2`` toggles in the middle of p1 and ``x1`` in the middle of p2, and ``gb``, ``ix1`` and ``ix2`` are their inverses. In reset every output holds its value from the Reset section.

RST_N is low from time 0, because the registers start unknown. The bench releases reset at six points of the clock period (0.10, 0.35, 0.45, 0.60, 0.85 and 0.95 of a period after a falling edge), runs for 40 to 45 periods, so that each run stops at a different point of the four-slot sequence, and then asserts reset again, also at a different point each time. Every output is compared with the model a quarter period after each rising and each falling clock edge, and 2 ns after each assertion of reset, so a reset that waits for a clock edge is caught.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Counts
   * - failures
     - output bits that differ from the model (``!==``), at every compare
   * - unknown_outputs
     - output bits that are X or Z (``$isunknown``), in reset and after the release

``encoder_sim`` runs the testbench with Icarus twice, on the RTL and on the synthesised netlist ``build/kerbp_encoder.v`` (``make encoder``) with the kit's functional cell models, and prints the sum of both runs. In those models every flip-flop switches 1 ns after its clock edge and the gates have no delay, well inside the quarter period before a compare. A missing tool or netlist, a failed compile or run, or a run without its summary line stops the bench with an error. You can run it alone with::

   signoff sim signoff/kerbp.toml encoder_sim --corner tt

The planted fault ``tests/faults/encoder_x2_level.patch`` makes ``x2`` toggle while ``ga`` is high, so it moves in the middle of p2 together with ``x1``. The fault's build synthesises the netlist again, so both runs see it.

Encoder place and route
-----------------------

``encoder_flow`` runs the stock OpenROAD flow scripts of the kit from synthesis to the final report (``make finish``) on ``rtl/kerbp_encoder.sv``, with ``flow/config.mk`` and the constraints ``flow/kerbp_encoder.sdc``. Every file of the flow is written under the bench's run folder. The bench then reads ``6_final.odb`` and the flow's SPEF in OpenROAD once for each corner, with that corner's Liberty alone and the same constraints, and prints the worst setup or hold slack over both corners as ``slack_ns``.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
   * - Platform, synthesis
     - sky130hd, Yosys with the slang frontend on the typical Liberty
   * - Slow corner (SLOW_LIB_FILES)
     - ``sky130_fd_sc_hd__ss_n40C_1v60.lib``, ss at 1.60 V and -40 C, the slower of the two ss files at 1.60 V
   * - Fast corner (FAST_LIB_FILES)
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``, ff at 1.95 V and -40 C, the faster of the two ff files at 1.95 V and so the hold corner
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
   * - Die and core
     - 50 by 50 um, core 40 by 40 um, wide enough for the power straps
   * - Clock
     - 23.364 ns on ``clk``, propagated after the clock tree
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets
   * - Outputs
     - 20 fF each, settled within half a period of the launching edge (the rising edge, or the falling edge for ``run``)
   * - Inputs
     - driven by ``buf_2``
   * - ``rst_n``
     - false path, because every register but the synchroniser's first stage has its reset value at D when reset is released
   * - Threads
     - NUM_CORES = 1

``route_violations`` is the sum of the detailed router's DRC violations (its DRC report, checked against the router's own count), the nets with antenna violations after routing, and the final report's max slew, max capacitance and max fanout violations. A report or count that is missing stops the bench with an error.

The flow adds a clock tree and a buffer on every port, so its netlist differs from ``build/kerbp_encoder.v``, which the SPICE benches use. Both corners read the one SPEF that the flow extracts with the platform's OpenRCX rules. The ``conb_1`` tie cell is padded by one site on each side at every legalisation, because some neighbours break the rule npc.2 in the GDS.

Encoder results
---------------

The figures below come from ``signoff sim signoff/kerbp.toml encoder_sim --corner tt`` and ``signoff sim signoff/kerbp.toml encoder_flow --corner tt`` on 2026-12-23.

.. list-table:: Encoder logic bench
   :header-rows: 1

   * - Figure
     - Bound
     - RTL
     - Netlist
     - Printed
   * - compares
     -
     - 583
     - 583
     -
   * - failures
     - 0
     - 0
     - 0
     - 0
   * - unknown_outputs
     - 0
     - 0
     - 0
     - 0
   * - failures with the planted fault
     - above 0
     - 498
     - 498
     - 996

.. list-table:: Encoder place and route
   :header-rows: 1

   * - Figure
     - Bound
     - Slow corner
     - Fast corner
   * - setup slack (ns)
     -
     - 9.096 (``gb`` output)
     - 10.923 (``ga`` output)
   * - hold slack (ns)
     -
     - 0.695
     - 0.207 (``sync[0]`` to ``sync[1]``)
   * - slack_ns
     - at least 0
     - 0.207
     -
   * - route_violations
     - 0
     - 0
     -

The worst slack is hold at the fast corner, between the two synchroniser stages. Setup is set by the output budget of half a period, not by paths inside the block. ``encoder_sim`` takes about 1 s, and ``encoder_flow`` about 75 s of wall time and as much CPU time on one core.

Results
-------

The figures below are schematic transistors, with the encoder as its synthesised netlist of kit cells. The phase generator figures come from ``signoff sim signoff/kerbp.toml phasegen --corner C --samples 0`` on 2026-12-23, and the crossings from ``make crossings`` the same day. The crossings keep the corner's models and passives and move the supply or the temperature with ``--at`` (for example ``--corner ss_cold --at vddd=1.98 --at temp=85``), as the column heads show. The bench drives ``kerbp_cmclk`` and ``kerbp_sgate`` from the phase lines, each on a supply of its own, and loads every line as the design does. Gaps and leads are taken at half the supply, and the gap figures take the worst of the true, inverse and early lines.

.. list-table:: Phase-line loads in the phasegen bench
   :header-rows: 1

   * - Line
     - Load (fF)
     - Made of
   * - p1, p2
     - 313
     - 200 + 90 fF of switch gates in RES1 and RES2, 3 fF of decision-copy latch, 20 fF of wire
   * - p1b, p2b
     - 510
     - 340 + 150 fF of switch gates, wire
   * - p1e, p2e
     - 130
     - 75 + 35 fF of switch gates, wire, with ``kerbp_sgate`` on top
   * - p1eb, p2eb
     - 210
     - 125 + 65 fF of switch gates, wire
   * - p1x1, p1ix1, p2x2, p2ix2
     - 166
     - 73 + 73 fF of output-side switch gates, wire, with ``kerbp_sgate`` on top
   * - their inverses
     - 276
     - 128 + 128 fF of output-side switch gates, wire
   * - summing-side lines, nfet and pfet
     - 166 and 276
     - the same gates on the summing side, wire
   * - samp, sampb
     - 150 and 175
     - the two shared sampling gates of RES1 and their dummies, wire
   * - rst, rstb
     - 90 and 140
     - 40 + 30 and 60 + 60 fF of reset gates, wire, with ``kerbp_cmclk`` on top
   * - c1, c2 and c1b, c2b
     - 27 and 20
     - 14 and 7 fF of CMFB switch gates in both OTAs, 13 fF of wire
   * - ca, cb
     - 21
     - 13 fF of comparator clock gates, 8 fF of wire
   * - clkout
     - 11
     - one buf_2 input, 10 fF of wire

The switch-gate figures are those of Resonators, Phase-line loads. Each storage line carries half of that table's figure, because the summing-side switches hang on the lines of ``kerbp_sgate``.

.. list-table:: Phase generator
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
     - ff_hot, -40 C
     - ff_hot, 1.62 V
     - ss_cold, 1.98 V, 85 C
     - ss_cold, 85 C
   * - gap_p1p2_ns (worst)
     - 0.5 to 1
     - 0.715
     - 0.841
     - 0.638
     - 0.594
     - 0.652
     - 0.809
     - 0.828
   * - gap_p2p1_ns (worst)
     - 0.5 to 1
     - 0.715
     - 0.841
     - 0.638
     - 0.594
     - 0.652
     - 0.809
     - 0.828
   * - gap_max_ns
     - 0.5 to 1
     - 0.776
     - 0.912
     - 0.693
     - 0.637
     - 0.719
     - 0.874
     - 0.908
   * - early_lead_ns
     - 0.2 to 0.5
     - 0.323
     - 0.373
     - 0.298
     - 0.268
     - 0.302
     - 0.371
     - 0.384
   * - sample_delay_ns (CLK to the fall of samp)
     -
     - 0.285
     - 0.402
     - 0.231
     - 0.214
     - 0.298
     - 0.283
     - 0.381
   * - skew_ps (samp, path B against path A slots)
     - -2 to 2
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - early_skew_ps (p1e against p2e)
     -
     - 0.01
     - 0.03
     - 0.00
     - 0.01
     - 0.01
     - 0.01
     - 0.03
   * - sample_lead_ns (samp off before the early gate opens)
     - at least 0.05
     - 0.184
     - 0.277
     - 0.131
     - 0.129
     - 0.181
     - 0.191
     - 0.270
   * - sample_hold_ns (samp off until the early gate is open)
     - at least 0.1
     - 0.343
     - 0.321
     - 0.330
     - 0.339
     - 0.247
     - 0.424
     - 0.304
   * - sample_pair_ps (sampb against samp)
     -
     - 2.1
     - 1.7
     - 1.0
     - 6.0
     - 2.0
     - 1.4
     - 2.5
   * - storage_overlap_ns
     - at most 0
     - -0.73
     - -0.87
     - -0.64
     - -0.62
     - -0.66
     - -0.82
     - -0.84
   * - summing_lead_ns (summing side opens first)
     - at least 0.05
     - 0.285
     - 0.305
     - 0.268
     - 0.246
     - 0.264
     - 0.338
     - 0.342
   * - summing_open_ns (after the early phase)
     -
     - 0.170
     - 0.264
     - 0.133
     - 0.129
     - 0.170
     - 0.166
     - 0.225
   * - edge_max_ps (10 to 90%)
     - about 150
     - 173
     - 220
     - 171
     - 130
     - 200
     - 188
     - 230
   * - c1_rise_ps, c2_rise_ps (after p1, p2)
     -
     - 170, 170
     - 246, 246
     - 132, 132
     - 119, 120
     - 178, 178
     - 176, 176
     - 249, 249
   * - c1_fall_ps, c2_fall_ps
     -
     - 196, 196
     - 305, 305
     - 148, 148
     - 140, 140
     - 200, 199
     - 196, 196
     - 277, 277
   * - cmclk_idle_v (clock gates and NOR pair while running)
     -
     - 0.076
     - 0.081
     - 0.075
     - 0.071
     - 0.072
     - 0.086
     - 0.081
   * - supply_uw (phases and encoder)
     -
     - 552
     - 426
     - 777
     - 676
     - 481
     - 686
     - 443
   * - cmclk_uw
     -
     - 10.5
     - 8.4
     - 14.0
     - 12.6
     - 9.0
     - 13.0
     - 8.6

The gap holds 0.59 to 0.84 ns over every corner and crossing, and the longest gap on any line (gap_max_ns) is at most 0.92 ns. It is shortest at ff, 1.98 V and -40 C and longest at ss_cold, where the resistor is at its high corner and the gates are slowest. The early lead holds 0.27 to 0.38 ns. The shared sampling gate is off at least 0.13 ns before either early gate starts to open, and stays off for 0.25 ns or more after that gate is fully open. Its two edges cross within 6 ps of each other. The rows of the specification are judged at the three corners only. The slowest edges (the 0.51 pF inverse lines) are above the 150 ps aim, and the settling benches, which drive the real switches, meet their rows with them. cmclk_idle_v is the largest swing of the clock gates and the NOR pair after the release, and what is left is coupling from c1 and c2. The skew figures are systematic. Their spread over mismatch is in doc/corners.rst.


.. list-table:: Comparator, from ``signoff sim signoff/kerbp.toml comparator --corner C`` (2026-12-23, input pair 16/0.25)
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
   * - decision_ns at 1 mV
     - at most 1 at ss_cold
     - 0.39
     - 0.62
     - 0.30
   * - wrong_decisions (1 mV, alternating sign)
     - 0
     - 0
     - 0
     - 0
   * - kickback_diff_mv
     -
     - 2.60
     - 1.48
     - 4.07
   * - kickback_cm_mv
     -
     - 23.5
     - 18.8
     - 27.4
   * - comparator_uw (one comparator)
     -
     - 6.4
     - 4.8
     - 9.1

The kickback is read on a 1 kohm source with 0.5 pF. The input pair was
widened from 8/0.15 for its offset (doc/failures.rst), which doubled the
kickback, and the modulator record runs with it.

The first resonator's settling bench drives the worst transfer that the loop allows. Path B takes a full-scale input (-0.6 V differential) against the decision +1, from a stored -0.46 V, while the output holds path A at -0.35 V, so the output steps by about +1.04 V. These states come from the behavioural loop (``kerbp/loop.py``) at full scale near 10.87 MHz. Besides ``settle_ns`` and ``step_v``, the bench prints ``summing_peak_mv``, the largest differential voltage on OTA1's summing nodes in the first nanosecond after p2 rises. The figures come from the CI run of commit a046f5c on 2026-12-23, which runs ``res1_settle`` at each corner at -40, 27 and 85 C, with the capacitor array of RES1 read from its extraction (``signoff sim signoff/kerbp.toml res1_settle --corner C`` runs one corner).

.. list-table:: First resonator, worst transfer
   :header-rows: 1

   * - Corner
     - settle_ns at -40, 27, 85 C (at most 18)
     - summing_peak_mv at -40, 27, 85 C
     - step_v
   * - tt
     - 12.90, 14.69, 15.91
     - 406, 407, 408
     - 1.06
   * - ss_cold
     - 13.62, 15.37, 17.02
     - 399, 399, 400
     - 1.06
   * - ff_hot
     - 12.59, 14.19, 15.33
     - 398, 398, 397
     - 1.06

Note that the worst transfer leaves 0.98 ns of the 18 ns bound at ss_cold and 85 C.

Most of the summing-node peak comes from the storage capacitors, which connect the stored value of path B to an output that still holds path A, and from the OTA slewing to the new value, not from the DAC step.
