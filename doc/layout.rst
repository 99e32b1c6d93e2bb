First resonator capacitor array
===============================

Design
------

``kerbp_res1_caps`` holds the 400 MIM units of the first resonator: the
sampling capacitors Cs1A and Cs1B of both sides, the four trim dividers, CA and
CB of both paths and a ring of dummies. Every unit is the same
sky130_fd_pr__cap_mim_m3_1 of 4.85 um by 4.85 um on its own met3 bottom plate.
The layout is written by ``layout/kerbp_res1_caps.py`` with gdstk, and its
schematic is ``spice/kerbp_res1_caps.sp``. You build it, and the picture
below, with::

    .venv/bin/python layout/kerbp_res1_caps.py build/gds/kerbp_res1_caps.gds --picture doc/kerbp_res1_caps.png

``make gds`` runs the same command without ``--picture``. The placement takes
about four minutes.

Each sampling capacitor carries its own trim divider. Two units in series join
the summing plate to the divider's middle node m through the chain node k1,
and on m sit the four trim groups and the shunt units to vcm.

.. list-table:: Units of one sampling capacitor (four of each in the array)
   :header-rows: 1

   * - Part
     - Units
     - Top plate
     - Bottom plate
   * - sampling capacitor
     - 10
     - summing plate s
     - input plate b
   * - chain unit 0
     - 1
     - s
     - k1
   * - chain unit 1
     - 1
     - m
     - k1
   * - trim groups
     - 8, 4, 2, 1
     - m
     - g3, g2, g1, g0
   * - shunts
     - 4
     - m
     - vcm

CA and CB of each path take 50 units each. The unit counts are constants at
the top of the script. A resized trim needs new constants and the matching
schematic, and the script stops with a message when the units do not fill
whole rows or a row cannot be wired.

.. image:: kerbp_res1_caps.png

The picture was written by the command above on 2026-12-23.

Floorplan
---------

The 324 active units fill 18 rows of 18, and the 76 dummies ring them to 20 by
20. Each unit sits on a pitch of 6.65 um by 6.78 um. Its plate is 0.14 um
wider than the capm at the top and bottom and 0.43 um wider at either side,
where the bottom-plate vias land. Between the rows a 1.65 um gap carries the
top-plate lanes.

Path B is path A turned by half a turn about the centre of the array. Every
shape of path A's units and wiring has its turned copy, so the two paths have
the same wire lengths and shapes, and the extraction gives them the same
capacitances. A mirror about an axis would not serve, because each path's
wires would have to cross that axis at the same place as the other path's.

Each row belongs to one path. Path A takes rows 2, 3, 4, 5, 8, 10, 11, 16 and
17 of the active rows (counted from 0 at the bottom), and path B the rest,
which are the same rows turned. The seven gaps where a path A row meets a path
B row are 2.8 um instead of 1.65 um and carry the vss shields described under
Path separation.

Common centroid
---------------

Because B's units are A's units turned about the centre, A and B of one
capacitor share their centroid exactly when A's centroid is the centre. The
rows of path A were chosen so that their offsets from the centre sum to half a
row, the least that nine rows, one from each turned pair, allow. The script
places A's units on its rows by simulated annealing from a fixed seed. It
weighs the centroid of each capacitor, the track counts of each row, short
buses, and the chain units near the left edge, and it measures heights in um,
so the wide gaps count. Single units (the chain units and the group of one)
can have no centroid of their own, and a capacitor of two units is at best
half a pitch off. The seed is 20240612 and the annealer runs 400 sweeps.

.. list-table:: Centroids of path A, in pitches from the centre (path B has the opposite sign)
   :header-rows: 1

   * - Capacitor
     - Units
     - + side (x, y)
     - - side (x, y)
   * - Cs1A
     - 10
     - 0.00, -0.25
     - 0.00, +0.12
   * - group of 8
     - 8
     - +0.375, -0.13
     - +0.25, +0.25
   * - group of 4
     - 4
     - +0.25, +0.34
     - +0.25, -0.59
   * - group of 2
     - 2
     - 0.00, +0.59
     - 0.00, -0.59
   * - shunts
     - 4
     - 0.00, +0.34
     - +0.50, -0.59
   * - CA, CB of path A
     - 50 each
     - +0.08, -0.14
     - +0.06, -0.12

The script prints these centroids each time it runs. The sampling capacitors,
chain units, trim groups and shunts take rows 8, 10 and 11 and most of row 5,
and the storage units the rest. The four chain units sit in the first four
columns of row 10, those of the + side in columns 1 and 4 and those of the -
side in columns 2 and 3. The group of one of the + side is in column 14 of row
10, and that of the - side in column 17 of row 5.

Dummies
-------

Every dummy has both plates tied together by a met4 bar and taken to the vss
lane next to it. Dummies on the left and bottom edges reach the vss lane
above them, and those on the right and top edges the one below them, so that
the ring turns into itself by the half turn.

Wiring
------

The top plates are wired in met4 and the bottom plates in met2, under their
own plates, so the two never run side by side.

* Each path A row has one lane net, usually the sampling or the divider
  middle node. Its units connect by a via3 row and a short stub to a lane in
  the gap below, which runs to the left edge. Path B's lane lies in the gap
  above its row and runs to the right edge.
* A vss lane runs in every gap. Where a gap holds a lane of each path, the
  vss lane lies between them.
* Up to five other top nets of a row use slot tracks over the row, which start
  at the left edge.
* Each bottom plate drops through via2 in its side strip to a met2 line of its
  net under the row, up to ten lines a row. The shunt units share one vcm
  line, which runs the whole row and joins the vcm buses of both sides.

Beside the array, met3 buses join each net's lanes, tracks and lines. Path A's
buses are on the left and path B's on the right. The summing-plate, chain and
middle-node buses lie between vss buses, and the storage summing-plate buses
also have vss on either side.

Path separation
---------------

Storage capacitors float between their uses, and path A's and path B's
storage pairs are turned with opposite relative sign, so any capacitance from
one path's storage or sampling plates to the other path's nets becomes a gain
error between the paths and an image of the input in the modulator's output.
The layout keeps the two paths apart as follows:

* No row holds units of both paths, so no wire of one path runs over or under
  a unit of the other, and within a row every neighbour is of the same path.
* Each of the seven wide gaps holds a met3 vss strip 0.4 um wide, 1.2 um from
  the plates on either side, over a met2 vss strip 1.6 um wide. The met3 strip
  screens the plate edges from each other and the met2 strip screens the
  lines under the rows. Both strips are tied by via2 and via3 to the gap's vss
  lane between every pair of columns.
* Path A's buses are on the left and path B's on the right, with the array
  between them.

The met3 strip cannot go in a normal gap, because the kit keeps other met3
1.2 um from a bottom plate (capm.2b) and Magic keeps it 1.34 um from a capm
(capm.11).

Ports
-----

Every port is labelled on its met3 bus, on the met3 pin purpose (70/16), in
the top cell. Path A's labels are on the left side and path B's on the right.

.. list-table::
   :header-rows: 1

   * - Ports
     - Plate
     - Side
   * - sa_p, sa_n, sb_p, sb_n
     - Cs top, summing side
     - A left, B right
   * - ba_p, ba_n, bb_p, bb_n
     - Cs bottom, input side
     - A left, B right
   * - ka_p1, ka_n1, kb_p1, kb_n1
     - chain node (bottoms of both chain units)
     - A left, B right
   * - ma_p, ma_n, mb_p, mb_n
     - divider middle node (top)
     - A left, B right
   * - ga_p3 to ga_p0, ga_n3 to ga_n0, and the same for gb
     - trim group bottoms
     - A left, B right
   * - caa_s, cba_s, cab_s, cbb_s
     - storage summing plates (top)
     - A left, B right
   * - caa_o, cba_o, cab_o, cbb_o
     - storage output plates (bottom)
     - A left, B right
   * - vcm
     - shunt bottoms
     - both sides, labelled left
   * - vss
     - dummies and shields
     - both sides, labelled left

Trim centre
-----------

On the schematic a group of n units passes n U / 39 to the summing side: the
chain of two units (U/2) feeds a middle node of 19 units (15 in the groups and
4 shunts). The step is U/39, 1.28 fF at the nominal unit of 50 fF or 0.256% of
Cs (10 U), and codes 0000b to 1111b reach -8 to +7 steps about path A's
replica at 1000b.

The bench ``res1_caps`` runs the extracted array alone, one copy for each
path. It drives the path's two summing plates in antiphase with every other
plate held at 0 V, and takes from the currents of the held sources the
capacitance that each bottom plate passes to the summing pair. Path A counts
its replica group of 8, and path B counts the groups of its code. The divider
nodes float as they do between resets. The bench prints each side's mid-code
error in that side's own step, the worse one as ``mid_code_error_lsb``, and
the path's differential capacitance, step and span. You run it with::

    signoff sim signoff/kerbp_res1_caps.toml res1_caps --corner tt

.. list-table:: res1_caps on the extracted array (signoff run signoff/kerbp_res1_caps.toml, 2026-12-23)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - mid_code_error_lsb
     - 0
     - 0
     - 0
   * - Cs1A and Cs1B at 1000b, differential (fF)
     - 511.70
     - 592.15
     - 438.55
   * - the same, + and - side (fF)
     - 510.22, 513.19
     - 590.66, 593.63
     - 437.07, 440.03
   * - LSB (fF)
     - 1.001
     - 1.196
     - 0.825
   * - LSB in parts of Cs1A
     - 0.196%
     - 0.202%
     - 0.188%
   * - LSB of the + and - side groups (fF)
     - 0.933, 1.068
     - 1.129, 1.264
     - 0.758, 0.892
   * - span, 0000b and 1111b (LSB)
     - -8.22 to +6.78
     - -8.18 to +6.82
     - -8.27 to +6.73
   * - span, 0000b and 1111b
     - -1.61% to +1.33%
     - -1.65% to +1.38%
     - -1.55% to +1.27%

The mid-code error is exactly zero because the two paths are the same drawing
turned, so this figure only guards the layout against a broken symmetry.

The extracted step is 1.00 fF at tt against 1.28 fF on the schematic. Most of
the difference is coupling between the two sides of a path. The + side's
groups pass 7.4 fF in all to the - side's summing plate (4.5 fF lies between
that plate and the + side's middle node), the - side's groups pass 2.2 fF to
the + side's, and the antiphase drive subtracts both. For the same reason the
bench never drives one side alone. With the other side held at 0 V, a side
reads 1.42 fF (+) and 1.21 fF (-) a step at tt, about 30% more than the step
that the circuit sees.

The function ``sampling_capacitance`` of ``benches/res1_paths.py`` solves the
same network with both sides in antiphase. Called alone on the same
extraction on 2026-12-23, without a run of the bench ``res1_paths``, it gives
0.991 fF (0.194% of Cs1A) at tt, 1.186 fF (0.200%) at ss_cold and 0.816 fF
(0.186%) at ff_hot. It is 1% below ``res1_caps`` because it also counts the
1 fF wire loads that ``kerbp_res1`` adds on k1 and m.

Extraction
----------

Magic extracts the array in about a second (``signoff extract
signoff/kerbp_res1_caps.toml``) and adds 2.93 pF of wiring capacitance in all.
It finds no capacitance between a path A net and a path B net, and the
capacitances of path B are those of path A under the exchange of names. The
table gives each plate net's total, its share to the substrate and to vss, from
the extraction of 2026-12-23.

.. list-table:: Wiring capacitance of the main nets, path A (path B is the same)
   :header-rows: 1

   * - Net
     - Total (fF)
     - To substrate (fF)
     - To vss (fF)
   * - sa_p, sa_n
     - 46.4, 46.4
     - 1.1, 0.8
     - 18.2, 7.2
   * - ba_p, ba_n
     - 75.2, 80.1
     - 8.4, 7.7
     - 12.1, 17.9
   * - ka_p1, ka_n1
     - 16.3, 15.6
     - 1.6, 0.9
     - 2.1, 1.5
   * - ma_p, ma_n
     - 75.9, 79.3
     - 1.4, 2.0
     - 22.9, 38.0
   * - ga_p3, ga_p2, ga_p1, ga_p0
     - 107.7, 79.1, 52.2, 32.9
     - 8.6, 3.7, 3.9, 1.8
     - 8.9, 3.5, 4.3, 2.2
   * - ga_n3, ga_n2, ga_n1, ga_n0
     - 100.2, 88.1, 63.8, 34.1
     - 7.0, 4.0, 2.5, 2.1
     - 6.8, 3.7, 2.2, 1.2
   * - caa_s, cba_s
     - 206.5, 189.7
     - 5.3, 5.4
     - 73.0, 69.8
   * - caa_o, cba_o
     - 320.4, 293.2
     - 48.5, 55.6
     - 43.5, 26.9
   * - vcm
     - 313.4
     - 40.9
     - 24.4

The totals include the coupling to other plate nets of the same path, most of
it between neighbouring met2 lines of bottom plates and between a lane and the
plates beside it. The largest couplings between the two sides of a path are
22.1 fF between ba_p and ba_n, 9.4 fF between ba_n and ga_p0, 6.9 fF between
sa_p and sa_n and 4.5 fF between sa_n and ma_p (see Trim centre). The bottom
plates carry about 1 fF to the substrate for each unit, close to the 1.2 fF
that the resonator note assumed. The vcm lines run the whole width of six
rows, so vcm carries more than the other nets.

Area
----

The array with its buses measures 181.7 um by 144.0 um, 26,159 um2
(``kerbp_res1_caps.area_um2`` in the sign-off run of 2026-12-23). The ring of
units alone is 133.0 um by 143.7 um, of which 8.1 um is the extra height of the
wide gaps, and the buses take 24.3 um on either side.

Sign-off
--------

``signoff run signoff/kerbp_res1_caps.toml`` checks Magic's full rules and the
kit's KLayout deck, matches the extraction against the schematic in netgen,
runs ``res1_caps`` at the three corners against the row ``trim_centred`` and
plants the fault ``res1_caps_stub_short``, whose sampling units' stubs reach
the vss lane. LVS must fail on it.
