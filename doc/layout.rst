First resonator capacitor array
===============================

Design
------

``kerbp_res1_caps`` holds the 400 MIM units of the first resonator: the
sampling capacitors Cs1A and Cs1B of both sides, the four trim dividers, CA and
CB of both paths and a ring of dummies. Every unit is the same
sky130_fd_pr__cap_mim_m3_1 of 4.85 um by 4.85 um on its own met3 bottom plate.
The layout is written by ``layout/kerbp_res1_caps.py`` with gdstk, and its
schematic is ``spice/kerbp_res1_caps.sp``. You build it with::

    .venv/bin/python layout/kerbp_res1_caps.py build/gds/kerbp_res1_caps.gds

The unit counts (sampling units, chain units, trim groups, shunt units and
storage units) are constants at the top of the script. A resized trim needs
new constants and the matching schematic, and the script stops with a message
when the units do not fill whole rows or a row cannot be wired.

.. image:: kerbp_res1_caps.png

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
half a pitch off.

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
     - +0.125, -0.46
     - +0.25, +0.25
   * - group of 4
     - 4
     - +0.25, -0.17
     - +0.25, -0.59
   * - group of 2
     - 2
     - 0.00, -2.09
     - 0.00, -0.59
   * - shunts
     - 2
     - +0.50, -2.09
     - 0.00, -0.59
   * - CA, CB of path A
     - 50 each
     - +0.28, +0.17
     - +0.30, +0.17

The script prints these centroids each time it runs. The sampling capacitors
and trim groups take rows 8, 10 and 11 and part of rows 3 and 5, and the
storage units the rest. The chain units of the - side sit in the first five
columns of row 5. Those of the + side sit in the first two columns of rows 10
and 11, except the last, which is in the ninth column of row 10. The group of
one of each side sits at the right edge.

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
   * - ka_p1, ka_p3, ka_n1, ka_n3, kb_p1, kb_p3, kb_n1, kb_n3
     - chain nodes on bottom plates
     - A left, B right
   * - ka_p2, ka_n2, kb_p2, kb_n2
     - chain node on top plates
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

The bench ``res1_caps`` runs the extracted array alone. It drives each
summing plate in turn with every other plate held at 0 V, and takes from the
currents of the held sources the capacitance that each bottom plate passes to
the summing side. Path A counts its replica group of 8, and path B counts the
groups of its code. The divider nodes float as they do between resets. You
run it with::

    signoff sim signoff/kerbp_res1_caps.toml res1_caps --corner tt

.. list-table:: res1_caps on the extracted array
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - mid_code_error_lsb
     - 0
     - 0
     - 0
   * - Cs1A+ at 1000b, Cs1B+ at 1000b (fF)
     - 513.14
     - 592.90
     - 440.62
   * - Cs1A-, Cs1B- at 1000b (fF)
     - 514.47
     - 594.23
     - 441.91
   * - LSB, + and - sides (fF)
     - 0.626, 0.778
     - 0.731, 0.888
     - 0.532, 0.678
   * - span, + side, 0000b and 1111b
     - -0.97% to +0.86%
     - -0.98% to +0.87%
     - -0.96% to +0.85%
   * - span, - side, 0000b and 1111b
     - -1.31% to +0.96%
     - -1.29% to +0.96%
     - -1.34% to +0.96%

The mid-code error is exactly zero because the two paths are the same drawing
turned, so this figure only guards the layout against a broken symmetry. The
trim step is 0.63 fF on the + side and 0.78 fF on the - side against 0.725 fF
on the schematic, because the wiring of the chain nodes (5 fF to 21 fF) and of
the middle node (about 74 fF) differs between the sides. In steps the span
runs from -8.0 to +7.0 LSB on the + side and from -8.7 to +6.3 LSB on the -
side, against -8 to +7.

Extraction
----------

Magic extracts the array in about a second (``signoff extract
signoff/kerbp_res1_caps.toml``) and adds 3.07 pF of wiring capacitance in all.
It finds no capacitance between a path A net and a path B net, and the
capacitances of path B are those of path A under the exchange of names. The
table gives each plate net's total, its share to the substrate and to vss.

.. list-table:: Wiring capacitance of the main nets, path A (path B is the same)
   :header-rows: 1

   * - Net
     - Total (fF)
     - To substrate (fF)
     - To vss (fF)
   * - sa_p, sa_n
     - 39.9, 58.2
     - 1.0, 1.0
     - 16.1, 12.5
   * - ba_p, ba_n
     - 73.1, 80.6
     - 8.9, 7.7
     - 12.1, 17.9
   * - ka_p1, ka_p2, ka_p3
     - 16.9, 5.3, 21.4
     - 1.1, 0.0, 2.8
     - 4.1, 0.7, 1.8
   * - ka_n1, ka_n2, ka_n3
     - 16.4, 7.7, 17.8
     - 0.9, 0.1, 1.8
     - 1.8, 0.6, 2.4
   * - ma_p, ma_n
     - 75.9, 72.3
     - 2.0, 2.0
     - 35.6, 36.2
   * - ga_p3, ga_p2, ga_p1, ga_p0
     - 110.2, 80.3, 64.1, 37.9
     - 9.7, 3.8, 3.1, 1.9
     - 7.0, 3.1, 1.9, 1.2
   * - ga_n3, ga_n2, ga_n1, ga_n0
     - 87.2, 79.0, 62.1, 35.3
     - 7.5, 4.1, 2.8, 2.2
     - 7.3, 3.3, 2.3, 1.5
   * - caa_s, cba_s
     - 212.8, 196.3
     - 5.2, 5.2
     - 66.7, 65.9
   * - caa_o, cba_o
     - 349.7, 309.1
     - 48.4, 50.6
     - 42.7, 31.1
   * - vcm
     - 348.4
     - 53.1
     - 23.4

The totals include the coupling to other plate nets of the same path, most of
it between neighbouring met2 lines of bottom plates and between a lane and the
plates beside it. The bottom plates carry about 1 fF to the substrate for each
unit, close to the 1.2 fF that the resonator note assumed. The vcm lines run
the whole width of eight rows, so vcm carries more than the other nets.

Area
----

The array with its buses measures 180.1 um by 144.0 um, 25,929 um2
(``kerbp_res1_caps.area_um2`` in the sign-off run). The ring of units alone is
133.0 um by 143.7 um, of which 8.1 um is the extra height of the wide gaps, and
the buses take 23.5 um on either side.

Sign-off
--------

``signoff run signoff/kerbp_res1_caps.toml`` checks Magic's full rules and the
kit's KLayout deck, matches the extraction against the schematic in netgen,
runs ``res1_caps`` at the three corners against the row ``trim_centred`` and
plants the fault ``res1_caps_stub_short``, whose sampling units' stubs reach
the vss lane. LVS must fail on it.
