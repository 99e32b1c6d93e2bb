Resonators
==========

The figures of this note come from three kinds of run. The settling figures
come from the project's benches ``res1_settle`` and ``res2_settle``. The sign
check, the trim table (trimcheck run) and the tracking sensitivities (sens
run) come from ngspice scripts made while the network was sized; those scripts
are not in the project and their figures have not been made again since. All
are schematic figures.

Each resonator is a double-delay single-opamp switched-capacitor resonator with
double sampling, as in the first reference (a 10.7 MHz bandpass sigma-delta
modulator with double-delay resonators, sections 3 and 5). One OTA serves two
interleaved paths. Path A transfers in one slot and path B in the next, so the
OTA output carries y_A and y_B in turn. Each path has its own sampling pair
(Cs+ and Cs-) and its own storage pair (CA and CB). A storage pair sits between
the summing nodes and the outputs only while its path transfers, and it is
reconnected the other way round (X, then IX) at the next use. This inverts the
stored output, which gives the -z^-2 term of the resonator. The storage
capacitors never load the OTA between uses.

Both resonators use bottom-plate sampling. The input side of Cs tracks through a
transmission gate on p1 or p2, and the summing side is held at VCMI by a gate on
p1e or p2e, which opens before the input side. In RES2 the fall of p1e or p2e
is the sampling instant. In RES1 the early gates of both paths reach VCMI
through one shared gate a side on ``samp``, which opens first at every slot end,
so both paths sample on the same devices (doc/timing.rst). In the transfer slot the
summing side goes to the summing node and the kerbp_dac switches drive the input
side to VREFP or VREFN, so the DAC feeds back through the same Cs with unit
weight.

The loop equations that the circuit must realise, with g1 = 0.2, g2 = 0.25 and
the decision v = +1 when the second resonator's outp is above its outn, are::

    y1[k] = -y1[k-1] - g1 (x[k-1] - v[k-1])
    y2[k] = -y2[k-1] + g2 (y1[k] + v[k-1])

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - kerbp_res1
     - vinp vinn outp outn da dab db dbb trim3 trim2 trim1 trim0 vrefp vrefn
       vcm vcmi ibn (phase bus) vdda vddd vss
     - OTA1, switches, two DACs, trim switches and inverters, kerbp_res1_caps,
       estimated wire loads
   * - kerbp_res2
     - inp inn outp outn da dab db dbb vrefp vrefn vcm vcmi ibn (phase bus)
       vdda vddd vss
     - OTA2, switches, two DACs, kerbp_res2_caps, estimated wire loads. The
       vddd port is not used inside.
   * - kerbp_tg
     - a b en enb vdda vss
     - lvt gate, nfet 20/0.15 um, pfet 40/0.35 um
   * - kerbp_tg_wide
     - a b en enb vdda vss
     - lvt gate, nfet 40/0.15 um, pfet 80/0.35 um
   * - kerbp_tg_small
     - a b en enb vdda vss
     - lvt gate, nfet 2/0.15 um, pfet 4/0.35 um, for reset
   * - kerbp_dac
     - d db ph phb vrefp vrefn bp bn vdda vss
     - four lvt gates (10/20 um) and their enables, straight = NOR(phb, db)
       and NAND(ph, d), crossed = NOR(phb, d) and NAND(ph, db)
   * - kerbp_res1_caps
     - every plate net (see the file)
     - Cs1A and Cs1B pairs, four trim dividers, CA and CB of both paths, dummy
       ring
   * - kerbp_res2_caps
     - every plate net (see the file)
     - Cs2A and Cs2B pairs, CA and CB of both paths, dummy ring

The phase bus is ``p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2
p2x2b p2ix2 p2ix2b rst rstb``, followed on both resonators by the CMFB clocks
``c1 c1b c2 c2b`` from ``kerbp_cmclk``, which drive the OTA's p1/p2 ports. They
follow p1 and p2 once running and run from CLK in reset, so that the CMFB
settles the output common modes while RST_N is low.
The summing-side switches of the storage capacitors take the summing-side
phases ``p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb`` from
``kerbp_sgate``, which open before the output side, so that the summing nodes
carry nothing of one path's output into the other path's transfer. The DAC enables are built from ph and phb in one
gate each, so both switch sets open and close one gate delay after the phase
edge, and d and db must be settled before the phase rises.

Signs
-----

The + side capacitor of a path is the one on the OTA's + summing node, and the
DAC's bp output always drives it. A transfer moves outn by g (v_in+ - v_bp) and
outp by g (v_in- - v_bn), so one transfer adds -g (v_in+ - v_in-) + g (v_bp -
v_bn) to the differential output.

In kerbp_res1 the + side capacitor samples vinp, and the DAC takes d = da, so
that v = +1 puts VREFP on bp. This gives -g1 (x - v). In kerbp_res2 the inputs
cross: the + side capacitor samples inn, so the input term becomes +g2 (y1),
and the same DAC connection gives +g2 v. The top level must therefore wire
comparator inp to the second resonator's outp and q to da.

These signs were checked by simulation. Driving the first resonator with the
sequence of its settling testbench gave y1 = +0.121, -0.182, -0.333 and +0.335 V
against +0.12, -0.18, -0.33 and +0.33 V from the equation. The second
resonator gave +0.150, -0.180, -0.330 and +0.333 V against +0.15, -0.18, -0.33
and +0.33 V. Both runs used the real phase generator and bias with a
behavioural stand-in for the OTA, so they check the switch network and not the
OTA.

Switches
--------

Path A of RES1 samples in p2 and transfers in p1, path B the other way round.
In RES2 path A samples in p1 and transfers in p2. Nets are named as in the
netlists: ``sa_p`` is the summing-side plate of the path A + capacitor,
``ba_p`` its input-side plate, ``caa_s``/``caa_o`` the summing and output
plates of CA of path A, and ``sp``/``sn`` the OTA's + and - inputs.

.. list-table:: RES1 switches
   :header-rows: 1

   * - Switch
     - Phase
     - Between
     - Cell
   * - input, path A
     - p2
     - vinp-ba_p, vinn-ba_n
     - two kerbp_tg_wide in parallel
   * - input, path B
     - p1
     - vinp-bb_p, vinn-bb_n
     - two kerbp_tg_wide in parallel
   * - sampling top, path A
     - p2e
     - sa_p-vs_p, sa_n-vs_n
     - kerbp_tg_wide
   * - sampling top, path B
     - p1e
     - sb_p-vs_p, sb_n-vs_n
     - kerbp_tg_wide
   * - shared sampling gate, both paths
     - samp
     - vs_p-vcmi, vs_n-vcmi
     - kerbp_tg_wide, with a dummy pair on vcmi switched by sampb and samp
   * - transfer, path A
     - p1
     - sa_p-sp, sa_n-sn
     - kerbp_tg
   * - transfer, path B
     - p2
     - sb_p-sp, sb_n-sn
     - kerbp_tg
   * - DAC, path A
     - p1 with da
     - ba_p, ba_n to vrefp, vrefn
     - kerbp_dac
   * - DAC, path B
     - p2 with db
     - bb_p, bb_n to vrefp, vrefn
     - kerbp_dac
   * - storage X, path A
     - p1x1
     - caa_s-sn, caa_o-outp, cba_s-sp, cba_o-outn
     - kerbp_tg_wide
   * - storage IX, path A
     - p1ix1
     - caa_s-sp, caa_o-outn, cba_s-sn, cba_o-outp
     - kerbp_tg_wide
   * - storage X, path B
     - p2x2
     - cab_s-sn, cab_o-outp, cbb_s-sp, cbb_o-outn
     - kerbp_tg_wide
   * - storage IX, path B
     - p2ix2
     - cab_s-sp, cab_o-outn, cbb_s-sn, cbb_o-outp
     - kerbp_tg_wide
   * - reset, summing side
     - rst
     - sp, sn, sa_p, sa_n, sb_p, sb_n and the four storage summing plates to
       vcmi
     - kerbp_tg_small
   * - reset, driven side
     - rst
     - ba_p, ba_n, bb_p, bb_n and the four storage output plates to vcm
     - kerbp_tg_small
   * - reset, trim dividers
     - rst
     - the chain and middle nodes of the four dividers to vcm
     - nfet_01v8 0.42/0.15 um
   * - trim units, path B
     - trim3 to trim0
     - each group to bb_p or bb_n when its bit is 1, to vcm when 0
     - kerbp_tg
   * - trim replica, path A
     - tied to 1000b
     - each group to ba_p or ba_n, or to vcm
     - kerbp_tg

RES2 has the same network with the phases of the two paths exchanged, the
input sampling on one kerbp_tg per side, the sampling tops on kerbp_tg, no trim,
and the inputs crossed as described under Signs.

The storage switches are wide because two of them sit in series with Ch inside
the OTA's loop, and the output-side gate passes about 0.8 V, where both devices
are weakest at ss_cold (420 ohm for kerbp_tg, 210 ohm for kerbp_tg_wide, from
tables/tg_ron.csv). Regenerate that table with ``tables/tg.py``.

Capacitor array
---------------

Every capacitor is built from one unit, sky130_fd_pr__cap_mim_m3_1 with w = l =
4.85 um, which is 50.0 fF at the nominal corner (2 fF/um2 on 5.0 um by 5.0 um).
The top plate (c0) always faces the summing side and the bottom plate (c1,
met3) the driven side.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - Value
   * - Cs1A+, Cs1A-, Cs1B+, Cs1B-, Cs2A+, Cs2A-, Cs2B+, Cs2B-
     - 10 each
     - 0.5 pF
   * - CA, CB of each path, RES1
     - 50 each
     - 2.5 pF
   * - CA, CB of each path, RES2
     - 40 each
     - 2.0 pF
   * - trim divider, per sampling capacitor of RES1
     - 21 each
     - see Trim
   * - dummies, RES1 and RES2
     - 76 and 64
     - both plates on vss

RES1 holds 324 active units, which fill an 18 by 18 array, and 76 dummies ring
it to 20 by 20. RES2 holds 200 active units (10 by 20) and a ring of 64. At a
pitch of about 6.2 um the two arrays take about 0.025 mm2.

The unit of 50 fF changes by +15.8% at the cap-high corner and by -14.5% at the
cap-low corner. Every ratio in the resonators is a ratio of unit counts, so
g1, g2 and the trim step in parts of Cs do not move with the cap corner.

Trim
----

Each of the four RES1 sampling capacitors carries one divider. Two units in
series (U/2) join the summing-side plate to a middle node m. On m sit 15 trim
units in binary groups of 8, 4, 2 and 1, and four shunt units to vcm. A
group's bottom plates go to the Cs bottom plate when its bit is 1 and to vcm
when it is 0. The charge that a group passes to the summing side is then
n U / (1 + 2 (15 + 4)) = n U / 39 for n units, 0.256% of Cs a step. Cs1B
carries the code on trim3 to trim0. Cs1A carries the same divider with its
switches tied to 1000b, so at mid-code the two paths are the same circuit,
parasitics and switch delays included.

On the drawn array the step is smaller, because the chain's inner node and m
carry plate and wire parasitics and each side's groups couple into the other
side's summing plate. The figures below come from the ``res1_caps`` bench on
the extracted array, which drives both sides of a path in antiphase
(``signoff run signoff/kerbp_res1_caps.toml``, 2026-12-23).

.. list-table:: Trim of Cs1B on the extracted array
   :header-rows: 1

   * - Corner
     - Step (fF)
     - Step in parts of Cs
     - Span, code 0000b to 1111b
   * - tt
     - 0.971
     - 0.190%
     - -8.32 to +6.68 steps
   * - ss_cold (cap high)
     - 1.166
     - 0.197%
     - -8.26 to +6.74 steps
   * - ff_hot (cap low)
     - 0.795
     - 0.181%
     - -8.39 to +6.61 steps

Code 1000b stays exactly centred, because Cs1A carries the same divider and
the same wiring.

Path mismatch along the trim's direction
-----------------------------------------

The image that the trim must cancel comes from the A to B sampling skew and from
the mismatch of the tracking time constants, which act like a delay. A relative
change d of Cs1B changes path B's gain by d (1 - STF), which is 0.088 d at 88
degrees for a 10.76 MHz tone, and so acts like a delay of 0.088 d / (2 pi 10.76
MHz). One step of 0.20% of Cs is worth about 2.6 ps, and the span from -8 to
+7 steps about -21 to +18 ps.

Both paths sample on the shared gate (doc/timing.rst), so the skew is the
spread of one gate's fall between alternate slots plus about a quarter of the
early edges' spread, which the early gates still carry through their share
of the floating node. The tracking time constant of a path is (R_input +
R_early + R_shared) Cs, and only R_input and R_early differ between the
paths. ``res1_paths`` measures all of these on each mismatch draw, and
doc/corners.rst gives their spread and the trim span in sigma at every
corner. The capacitor mismatch of the sampling pair (0.03% per capacitor)
adds less than 0.1 ps of equivalent delay.

Parasitic estimates
-------------------

In kerbp_res1 the drawn array's extraction now gives every plate net its
capacitance (doc/layout.rst), and kerbp_res1 keeps only the summing and
output nodes' estimates and 1 to 3 fF for each plate net's run from the
array's edge to its switches. The table below gives the estimates as they
were made for both resonators; kerbp_res2, whose array is not drawn yet,
still carries them.

The kit's MIM model has no bottom-plate capacitance. It is added in
kerbp_res2 as 1.2 fF to vss for each unit whose bottom plate
sits on a net, from the Magic extraction values of sky130A for met3 to
substrate (12.4 aF/um2 and 41 aF/um on a plate of about 5.1 um by 5.1 um). This
is 2.4% of the unit. Wires are taken at 0.1 fF/um over the lengths of a first
floorplan.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Basis
   * - sp, sn
     - 15 fF
     - 150 um of wire
   * - outp, outn
     - 30 fF
     - 300 um of wire to the next stage
   * - Cs top plates
     - 3 fF
     - 30 um of wire
   * - Cs bottom plates
     - 17 fF
     - 10 bottom plates and 50 um of wire
   * - storage summing plates
     - 3 fF
     - 30 um of wire
   * - storage output plates
     - 65 fF (RES1), 53 fF (RES2)
     - 50 or 40 bottom plates and 50 um of wire
   * - trim chain nodes of the first, four-unit divider
     - 3.4 fF
     - two bottom plates and 10 um of wire
   * - trim middle node m
     - 2 fF
     - 20 um of wire
   * - trim groups
     - 1.2 fF a unit plus 2 fF
     - bottom plates and 20 um of wire

Phase-line loads
----------------

The gates of each resonator load the phase lines as below (charge over swing
from a transient, ngspice, tt). The OTA's common-mode switches and the wires
come on top.

.. list-table::
   :header-rows: 1

   * - Line
     - RES1 (fF)
     - RES2 (fF)
   * - p1, p2
     - 200
     - 90
   * - p1b, p2b
     - 340
     - 150
   * - p1e, p2e
     - 75
     - 35
   * - p1eb, p2eb
     - 125
     - 65
   * - p1x1, p1ix1, p2x2, p2ix2
     - 145
     - 145
   * - the same, complements
     - 255
     - 255
   * - rst
     - 40
     - 30
   * - rstb
     - 60
     - 60

Settling
--------

The testbenches ``benches/res1_settle.sp`` and ``benches/res2_settle.sp`` run
the real encoder, phase generator and bias with a 42.8 MHz clock through 50
ohm and release RST_N. ``res1_settle`` drives the largest transfer that the
1-bit loop allows (doc/timing.rst), a step of about 1.05 V differential;
``res2_settle`` drives four slots whose input and decisions make the fourth
transfer the largest step, from -0.33 V to +0.33 V differential. The
first resonator is loaded by the second resonator's sampling network (its
switches and 0.5 pF capacitors, with the bottom plates returning from the
reference that gives the largest kick). The second is loaded by both
comparators. The figure ``settle_ns`` is the time from the rising edge of the
transfer phase until the differential output stays within 0.1% of the step of
its value 0.1 ns before the falling edge of p2e. The testbench also prints
``step_v``, which must be close to 1.05 V (RES1) or 0.66 V (RES2) for the figure
to mean anything.

Held amplifier noise
--------------------

OTA1's noise enters the loop through the storage pairs. At the end of a
transfer the amplifier's output noise n sits on the output. When the storage
switches open, the pair keeps (1 - beta) n of it, where beta is the feedback
factor, and beta n stays on the summing nodes. Their own capacitance Cp (switch
junctions, the amplifier's input gates and wiring) carries that charge into the
other path's next transfer, where it lands on that path's storage pair as an
error of (Cp/Ch) beta n. The model adds the kept part to the state of each
transfer like an input sample (doc/model.rst).

Devices are silent in a transient, so the bench ``res1_noise`` puts a seeded
source in series with OTA1's inputs to stand in for the amplifier's noise. It
writes a copy of kerbp_res1 in which the amplifier takes its inputs through two
controlled sources, +0.5 and -0.5 times the source, and runs that copy with the
encoder, phase generator, CMFB clocks, summing-side gates, bias and next-stage
load of the other first-resonator benches. The input sits at 0.8 V through 100
ohm a side and the decisions are held (da high, db low), which keeps each
path's state bounded. The source is a PWL through independent normal
points every 1/23 of a slot (1.02 ns) from a fixed seed, sized at 30 times OTA1's input noise
density near fs/4 from ``.noise``, so that the solver's own error stays well
below it. The amplifier's real noise is still an estimate from ``.noise`` of the
transfer phase. This bench checks only how the clocked circuit holds a given
input noise.

The bench reads the voltage across each path's pair in the middle of the slot
in which it is held. The pair is connected the other way round at each use, so
the difference of two successive held values of a path is that transfer's drive
plus the noise that the transfer put in, and the drive changes sign from one
transfer to the next. The bench removes the mean of every other difference and
keeps the rest. The first four transfers of each path after the release are
skipped, because the held states settle within two. The same transient with
the source at zero, on the same time points, gives the solver's floor on this
statistic.

The prediction comes from the ``ota_ac`` circuit in its transfer phase. The
transfers from 1 V differential at OTA1's input to the held voltage and to the
summing node are integrated against the PWL's one-sided density, 2 sigma^2 dt
sinc^4(f dt) for points of rms sigma every dt, to give the kept variance and
the summing-node variance. Cp/Ch = 1/beta - 1 - Cs/Ch, with beta from the same
run at 10 kHz and Cs/Ch = 0.2. The predicted variance of one transfer is the
kept variance plus (Cp/Ch)^2 times the summing-node variance, the same split
that the model takes from the amplifier's own noise.

One run of ``signoff sim signoff/kerbp.toml res1_noise --corner tt`` on
commit 5e8a2f5 (2026-12-23) gave its transient with the source. OTA1's input
noise near fs/4 is 8.0 nV/rtHz, so the source has 5.34 mV a point. The
prediction is 1.94 mV rms a transfer (1.69 mV kept, 0.97 mV carried, beta
0.656, Cp/Ch 0.32). The transistors hold 1.47 mV rms over 98 transfers
(1.65 mV on path A and 1.27 mV on path B), 2.4 dB under the prediction and
1.2 dB under its kept part alone. With 49 transfers a path the spread of
one path's figure is about 0.9 dB, so the two paths agree within it. The
model's amplifier noise is therefore pessimistic by up to 2.4 dB on this
evidence, and the aim of 1 dB is not met. The transient with the source at
zero ran past 30 CPU minutes and its solver floor is not recorded here.
Each transient costs 27 CPU minutes or more, so no row of CI reads the bench
(signoff/pending).
