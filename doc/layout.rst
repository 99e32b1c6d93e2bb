First resonator capacitor array
===============================

Design
------

``kerbp_res1_caps`` holds the 440 MIM units of the first resonator: the
sampling capacitors Cs1A and Cs1B of both sides, the four trim dividers, CA and
CB of both paths, and 116 dummies. Every unit is the same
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

The active array has 20 rows of 18 sites, which hold the 324 working units
and 36 dummies, and a ring of 80 dummies takes it to 22 rows by 20 columns.
Each unit sits on a pitch of 6.65 um by 6.78 um. Its plate is 0.14 um
wider than the capm at the top and bottom and 0.43 um wider at either side,
where the bottom-plate vias land. Between the rows a 1.65 um gap carries the
top-plate lanes.

Path B is path A turned by half a turn about the centre of the array. Every
shape of path A's units and wiring has its turned copy, so the two paths have
the same wire lengths and shapes, and the extraction gives them the same
capacitances. A mirror about an axis would not serve, because each path's
wires would have to cross that axis at the same place as the other path's.

Each row belongs to one path and holds either storage units or sampling and
trim units. Path A takes the active rows (counted from 0 at the bottom) in the
table, and path B the rest, which are the same rows turned.

.. list-table:: Rows of path A
   :header-rows: 1

   * - Rows
     - Contents
   * - 6, 9, 11, 12
     - Cs1A, chain units, trim groups and shunts, with 10 dummies
   * - 2, 3, 4, 19
     - CA and CB, 9 units each
   * - 14, 18
     - CA and CB, 7 units each, between two dummies at either end

A gap where a path A row meets a path B row, or a storage row meets a trim row
of its own path, is 2.8 um instead of 1.65 um and carries the vss shields
described under Path separation. With the rows above, all eleven wide gaps
part the two paths.

Common centroid
---------------

Because B's units are A's units turned about the centre, A and B of one
capacitor share their centroid exactly when A's centroid is the centre.

The sampling and trim units are placed by simulated annealing from a fixed
seed, on a grid of 18 rows of which path A takes rows 2, 3, 4, 5, 8, 10, 11,
16 and 17. The annealer places the storage units on that grid as well. It
weighs the centroid of each capacitor, the track counts of each row, short
buses, and the chain units near the left edge, and it measures heights in um,
so the wide gaps count. Single units (the chain units and the group of one)
can have no centroid of their own, and a capacitor of two units is at best
half a pitch off. The seed is 20240612 and the annealer runs 400 sweeps.

The drawing keeps the annealed rows 5, 8, 10 and 11 as rows 6, 9, 11 and 12,
one row further from the bottom, so the sampling and trim units keep their
columns, their neighbours and their distances from the centre. The ten storage
units that the annealer puts in those rows become dummies. The storage units
then fill the six storage rows in a checkerboard: CA and CB alternate along
each row, and the first unit changes from row to row. Each storage row holds
as many CA units as CB units, and the rows are chosen so that the storage
centroid lies within 0.02 pitch of the centre.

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
     - 0.00, -0.01
     - 0.00, -0.01

The script prints these centroids each time it runs. The four chain units sit
in the first four columns of row 11, those of the + side in columns 1 and 4
and those of the - side in columns 2 and 3. The group of one of the + side is
in column 14 of row 11, and that of the - side in column 17 of row 6.

Dummies
-------

Every dummy has both plates tied together by a met4 bar and taken to vss.
Dummies on the bottom edge reach the vss lane above them and those on the top
edge the one below them. Lanes run both above and below the dummies of the
left and right columns, so those dummies, and the dummies at the left end of a
short storage row, extend their bar along the row to the inner vss bus beside
the array (path B's to the right). A dummy inside a row reaches the vss lane of the gap
above it past its row's tracks (path B's the gap below). The dummies turn into
themselves by the half turn.

Wiring
------

The top plates are wired in met4 and the bottom plates in met2, under their
own plates, so the two never run side by side.

In the sampling and trim rows:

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

In the storage rows of path A, CA's units connect their summing plates to a
lane below the row and CB's units to a lane above it, and each output plate
net has a met2 line under the row. Both lanes and both lines run to the last
storage unit of the row. Between two storage rows the gap's vss lane lies
between the lower row's CB lane and the upper row's CA lane. Path B's rows are
the same turned, so CB's lane lies below the row there.

Beside the array, met3 buses join each net's lanes, tracks and lines. Path A's
buses are on the left and path B's on the right. From the array outwards they
are the summing-plate, chain and middle-node buses, each between vss buses,
the input-plate and trim-group buses, the vcm bus between two vss buses, and
the four storage buses (caa_o, caa_s, cba_s, cba_o for path A) with a vss bus
outside them.

Path separation
---------------

Storage capacitors float between their uses, and path A's and path B's
storage pairs are turned with opposite relative sign, so any capacitance from
one path's storage or sampling plates to the other path's nets becomes a gain
error between the paths and an image of the input in the modulator's output.
The layout keeps the two paths apart as follows:

* No row holds units of both paths, so no wire of one path runs over or under
  a unit of the other, and within a row every neighbour is of the same path.
* Each of the eleven wide gaps holds a met3 vss strip 0.4 um wide, 1.2 um from
  the plates on either side, over a met2 vss strip 1.6 um wide. The met3 strip
  screens the plate edges from each other and the met2 strip screens the
  lines under the rows. Both strips are tied by via2 and via3 to the gap's vss
  lane between every pair of columns.
* Path A's buses are on the left and path B's on the right, with the array
  between them.

The met3 strip cannot go in a normal gap, because the kit keeps other met3
1.2 um from a bottom plate (capm.2b) and Magic keeps it 1.34 um from a capm
(capm.11).

Storage isolation
-----------------

The resonator swaps CA and CB of a path between its + and - sides every path
cycle. A stray capacitance from a storage plate to any net other than its own
capacitor's other plate, its partner's plate of the same kind (caa_s with
cba_s, caa_o with cba_o) or vss therefore acts differently in the two
orientations, and the resonator's pole, input and DAC coefficients then change
with the orientation. The layout keeps the storage plates apart from the
sampling and trim nets (s, b, k, m, g and vcm) as follows:

* Storage units have rows of their own. Wherever a storage row borders a trim
  row the gap is wide and holds the met2 and met3 vss strips. The spare sites
  of the trim and storage rows hold dummies.
* A storage row carries no tracks over its units, only its two lanes in the
  gaps and its two lines under its own plates.
* The storage buses lie outside the vcm bus, beyond a vss bus. The trim and
  vcm buses end within the height of the trim rows, so no storage lane or line
  crosses them.
* A p+ substrate tap under the met2 strip of every wide gap, one a column,
  ties the substrate to vss, so the output plates' load to the substrate is a
  load to vss.

CA's summing plate and CB's output plate still couple where CA's lane passes
CB's units, and the same holds for CB's summing plate and CA's output plate.
The checkerboard and the mirrored lanes make the two couplings equal, so they
act the same in both orientations.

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
     - dummies, shields and substrate taps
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
     - 511.68
     - 592.13
     - 438.52
   * - the same, + and - side (fF)
     - 510.35, 513.00
     - 590.80, 593.45
     - 437.20, 439.85
   * - LSB (fF)
     - 0.971
     - 1.166
     - 0.795
   * - LSB in parts of Cs1A
     - 0.190%
     - 0.197%
     - 0.181%
   * - LSB of the + and - side groups (fF)
     - 0.965, 0.976
     - 1.161, 1.171
     - 0.789, 0.801
   * - span, 0000b and 1111b (LSB)
     - -8.32 to +6.68
     - -8.26 to +6.74
     - -8.39 to +6.61
   * - span, 0000b and 1111b
     - -1.58% to +1.27%
     - -1.63% to +1.33%
     - -1.52% to +1.20%

The mid-code error is exactly zero because the two paths are the same drawing
turned, so this figure only guards the layout against a broken symmetry.

The extracted step is 0.97 fF at tt against 1.28 fF on the schematic. Most of
the difference is coupling between the two sides of a path. The + side's
groups pass 7.1 fF in all to the - side's summing plate (3.7 fF lies between
that plate and the + side's middle node), the - side's groups pass 3.7 fF to
the + side's, and the antiphase drive subtracts both. For the same reason the
bench never drives one side alone. With the other side held at 0 V, a side
reads 1.44 fF (+) and 1.22 fF (-) a step at tt, about a third more than the
step that the circuit sees. These figures come from solving the extracted
capacitor network of 2026-12-23 with the unit capacitance that ``res1_caps``
gives at tt, which reproduces the bench's figures.

The function ``sampling_capacitance`` of ``benches/blocksim.py`` solves the
same network with both sides in antiphase, and also counts the 1 fF wire
loads that ``kerbp_res1`` adds on k1 and m. The same solve with those loads,
on the extraction of 2026-12-23 and without a run of the bench
``res1_paths``, gives 0.962 fF (0.188% of Cs1A) at tt, 1.157 fF (0.195%) at
ss_cold and 0.786 fF (0.179%) at ff_hot, 1% below ``res1_caps``.

Extraction
----------

Magic extracts the array in about a second (``signoff extract
signoff/kerbp_res1_caps.toml``) and adds 2.83 pF of wiring capacitance in all.
It finds no capacitance between a path A net and a path B net, and the
capacitances of path B are exactly those of path A under the exchange of
names. The substrate taps put the substrate on vss, so each net's load to the
substrate is part of its load to vss. The table gives each plate net's total
and its share to vss, from the extraction of 2026-12-23.

.. list-table:: Wiring capacitance of the main nets, path A (path B is the same)
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
   * - sa_p, sa_n
     - 46.1, 43.0
     - 19.9, 11.8
   * - ba_p, ba_n
     - 70.5, 77.9
     - 22.7, 26.0
   * - ka_p1, ka_n1
     - 16.4, 15.6
     - 3.7, 2.4
   * - ma_p, ma_n
     - 69.4, 74.9
     - 28.7, 41.3
   * - ga_p3, ga_p2, ga_p1, ga_p0
     - 105.0, 76.4, 49.5, 31.7
     - 21.8, 8.3, 8.3, 4.1
   * - ga_n3, ga_n2, ga_n1, ga_n0
     - 92.7, 82.1, 54.0, 26.4
     - 15.7, 11.0, 10.4, 11.5
   * - caa_s, cba_s
     - 202.7, 209.8
     - 96.9, 104.0
   * - caa_o, cba_o
     - 319.4, 321.3
     - 103.1, 105.1
   * - vcm
     - 282.4
     - 101.8

The totals include the coupling to other plate nets of the same path, most of
it between neighbouring met2 lines of bottom plates and between a lane and the
plates beside it. The largest couplings between the two sides of a path are
22.1 fF between ba_p and ba_n, 9.0 fF between ba_n and ga_p0, 4.9 fF between
sa_p and sa_n and 3.7 fF between sa_n and ma_p (see Trim centre). The vcm
lines run the whole width of six rows, so vcm carries more than the other
nets.

The storage plates couple only as the table shows. Every other coupling of a
storage plate is 0.14 fF (caa_o to vcm) or less, against a bound of 0.5 fF.
The two cross couplings of a path, between one capacitor's summing plate and
the other's output plate, must not differ by more than 0.5 fF.

.. list-table:: Couplings of path A's storage plates in fF (path B is the same)
   :header-rows: 1

   * - Net
     - Own other plate
     - Partner, same kind
     - Partner, other kind
     - vss
   * - caa_s
     - 56.8
     - 25.5
     - 23.55 (cba_o)
     - 96.9
   * - cba_s
     - 56.8
     - 25.5
     - 23.54 (caa_o)
     - 104.0
   * - caa_o
     - 56.8
     - 135.8
     - 23.54 (cba_s)
     - 103.1
   * - cba_o
     - 56.8
     - 135.8
     - 23.55 (caa_s)
     - 105.1

Area
----

The array with its buses measures 183.3 um by 162.2 um, 29,717 um2
(``kerbp_res1_caps.area_um2`` in the sign-off run of 2026-12-23). The ring of
units alone is 133.0 um by 161.8 um, of which 12.7 um is the extra height of
the eleven wide gaps, and the buses take 25.1 um on either side.

Sign-off
--------

``signoff run signoff/kerbp_res1_caps.toml`` checks Magic's full rules and the
kit's KLayout deck, matches the extraction against the schematic in netgen,
runs ``res1_caps`` at the three corners against the row ``trim_centred`` and
plants the fault ``res1_caps_stub_short``, whose sampling units' stubs reach
the vss lane. LVS must fail on it.
