"""First resonator capacitor array, drawn with gdstk."""

import argparse
import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

# Unit counts
SAMPLING_UNITS = 10
CHAIN_UNITS = 2
GROUP_UNITS = (8, 4, 2, 1)
SHUNT_UNITS = 4
STORAGE_UNITS = 50

# Active array, dummies ring it
COLUMNS = 18
ROWS = 20

# Path A takes whole rows, path B the rows that the half turn gives
PATH_A_ROWS = (2, 3, 4, 6, 9, 11, 12, 14, 18, 19)
TRIM_ROWS = (6, 9, 11, 12)
STORAGE_ROWS = (2, 3, 4, 14, 18, 19)
SHORT_ROWS = (14, 18)
SHORT_DUMMIES = 2

# Grid of the annealer, on which the sampling and trim units were placed and measured. The drawing has a row more
# at either end, so each annealed trim row is drawn one row higher.
PLACEMENT_ROWS = 18
PLACEMENT_PATH_A_ROWS = (2, 3, 4, 5, 8, 10, 11, 16, 17)

# Unit: capm square, met3 plate with a via strip on either side
CAPM = 4.85
RIM = 0.14
STRIP = 0.43
PITCH_X = 6.65
GAP_Y = 1.65
PITCH_Y = CAPM + 2 * RIM + GAP_Y

# Where a path A row meets a path B row, or storage meets trim, the gap is wider, to hold a met3 vss strip 1.2 um
# from both plates (capm.2b) and 1.34 um from both capm (Magic's capm.11)
WIDE_GAP = 2.8
SHIELD_MET3 = 0.4
SHIELD_MET2 = 1.6

# Wiring
TRACK = 0.33
TOP_SLOTS = [CAPM / 2 + 0.63 * (k - 3) for k in range(7)]
BOTTOM_SLOTS = [CAPM / 2 + 0.42 * (k - 5) for k in range(11)]
TRACK_SLOTS = (1, 2, 3, 4, 5)
LINE_SLOTS = (0, 1, 2, 3, 4, 6, 7, 8, 9, 10)
VCM_SLOT = 5
LINE = 0.28
VIA = 0.2
BUS = 0.4
BUS_PITCH = 0.8
BUS_CLEARANCE = 1.0

# Layers
MET2, VIA2, MET3, VIA3, MET4, CAPM_LAYER = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TAP, PSDM, LICON, LI, MCON, MET1, VIA1 = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
MET3_PIN = (70, 16)
BOUNDARY = (235, 4)

SEED = 20240612
SWEEPS = 400


@dataclass
class Unit:
    kind: str
    top: str
    bottom: str


DUMMY = Unit("dummy", "vss", "vss")


def placement_lift(row):
    """Extra height below a row of the annealer's grid, in um, from the wide gaps under it."""
    row = min(row, PLACEMENT_ROWS - 1)
    meets = sum(1 for below in range(row) if (below in PLACEMENT_PATH_A_ROWS) != (below + 1 in PLACEMENT_PATH_A_ROWS))
    return (WIDE_GAP - GAP_Y) * meets


def row_group(row):
    return row in PATH_A_ROWS, row in TRIM_ROWS or ROWS - 1 - row in TRIM_ROWS


def wide(row):
    """Whether the gap below an active row parts two paths, or storage from trim."""
    return row_group(row - 1) != row_group(row)


def lift(row):
    """Extra height below an active row of the drawing, in um, from the wide gaps under it."""
    row = min(row, ROWS - 1)
    return (WIDE_GAP - GAP_Y) * sum(1 for above in range(1, row + 1) if wide(above))


def path_a_units():
    """Every unit of path A: sampling capacitors, dividers and storage capacitors."""
    units = []
    for side in "pn":
        units += [Unit(f"cs_{side}", f"sa_{side}", f"ba_{side}") for _ in range(SAMPLING_UNITS)]
        for index in range(CHAIN_UNITS):
            upper = f"sa_{side}" if index == 0 else f"ka_{side}{index + index % 2}"
            if index == CHAIN_UNITS - 1:
                upper = f"ma_{side}"
            lower = f"ka_{side}{index + 1 - index % 2}"
            units.append(Unit(f"k{index}_{side}", upper, lower))
        for bit, count in zip(range(len(GROUP_UNITS) - 1, -1, -1), GROUP_UNITS):
            units += [Unit(f"g{bit}_{side}", f"ma_{side}", f"ga_{side}{bit}") for _ in range(count)]
        units += [Unit(f"h_{side}", f"ma_{side}", "vcm") for _ in range(SHUNT_UNITS)]
    units += [Unit("caa", "caa_s", "caa_o") for _ in range(STORAGE_UNITS)]
    units += [Unit("cba", "cba_s", "cba_o") for _ in range(STORAGE_UNITS)]
    return units


def path_b_name(net):
    """The path B net that the half turn gives to a path A net."""
    if net in ("vcm", "vss"):
        return net
    if net.startswith(("caa", "cba")):
        return net[:2] + "b" + net[3:]
    return net[0] + "b" + net[2:]


def storage(net):
    return net.startswith(("caa", "cba"))


def sensitive(net):
    """Nets on the summing side or inside a divider, which no other wire may run beside."""
    return net.startswith(("sa_", "ma_", "ka_"))


class Placement:
    """Path A units on the annealer's grid. Path B takes the positions turned by half a turn."""

    def __init__(self, units, rows):
        self.units, self.rows = units, rows
        self.sites = [(column, row) for row in PLACEMENT_PATH_A_ROWS for column in range(1, COLUMNS + 1)]
        self.spot = list(range(len(units)))

    def x(self, site):
        return self.sites[site][0] - (COLUMNS + 1) / 2

    def y(self, site):
        row = self.sites[site][1]
        return row - (self.rows - 1) / 2 + (placement_lift(row) - placement_lift(self.rows - 1) / 2) / PITCH_Y

    def rows_of(self):
        rows = {row: [] for row in PLACEMENT_PATH_A_ROWS}
        for index, site in enumerate(self.spot):
            rows[self.sites[site][1]].append(index)
        return rows

    def cost(self):
        units, total = self.units, 0.0

        # Common centroid of each capacitor
        sums = {}
        for index, site in enumerate(self.spot):
            entry = sums.setdefault(units[index].kind, [0.0, 0.0, 0])
            entry[0] += self.x(site)
            entry[1] += self.y(site)
            entry[2] += 1
        for kind, (sx, sy, count) in sums.items():
            weight = 30.0 if kind.startswith("cs") else 5.0
            if count == 1:
                weight = 0.02
            total += weight * (sx * sx + sy * sy) / count

        # One lane net a row, track and line counts, slot units near the left edge
        for members in self.rows_of().values():
            tops = {}
            for index in members:
                tops.setdefault(units[index].top, []).append(index)
            lane = max(tops, key=lambda net: (len(tops[net]), sensitive(net)))
            if sensitive(lane):
                total += 1.0 * (max(self.x(self.spot[index]) for index in tops[lane]) + COLUMNS / 2)
            slots = [net for net in tops if net != lane]
            total += 1e4 * max(0, len(slots) - len(TRACK_SLOTS))
            for net in slots:
                reach = max(self.x(self.spot[index]) for index in tops[net]) + COLUMNS / 2
                total += (20.0 if sensitive(net) else 0.3) * reach
            bottoms = {units[index].bottom for index in members} - {"vcm"}
            total += 1e4 * max(0, len(bottoms) - len(LINE_SLOTS))

        # Short buses: each net on few neighbouring rows
        spans = {}
        for index, site in enumerate(self.spot):
            for net in (units[index].top, units[index].bottom):
                low, high = spans.get(net, (99.0, -99.0))
                spans[net] = (min(low, self.y(site)), max(high, self.y(site)))
        for net, (low, high) in spans.items():
            if net != "vcm":
                total += (8.0 if sensitive(net) else 0.2 if net.startswith(("caa", "cba")) else 1.0) * (high - low)

        # Sampling and trim units in the middle rows, chain units next to the left edge and to each other
        chain_rows = {}
        for index, site in enumerate(self.spot):
            if units[index].kind[0] == "k":
                chain_rows.setdefault(units[index].kind[-1], []).append(self.y(site))
        chain_rows = {side: sum(ys) / len(ys) for side, ys in chain_rows.items()}
        for index, site in enumerate(self.spot):
            kind = units[index].kind
            if kind[0] == "k":
                total += 3.0 * (self.x(site) + COLUMNS / 2) + 1.5 * abs(self.y(site))
                total += 30.0 * abs(self.y(site) - chain_rows[kind[-1]])
            elif kind[0] in "cgh" and kind[:2] not in ("ca", "cb"):
                total += 0.6 * (abs(self.x(site)) + 4.0 * abs(self.y(site)))
        return total

    def anneal(self):
        generator = random.Random(SEED)
        current = self.cost()
        count = len(self.units)
        for sweep in range(SWEEPS):
            heat = 5.0 * (1 - sweep / SWEEPS) ** 3 + 1e-3
            for _ in range(count):
                first, second = generator.randrange(count), generator.randrange(count)
                if self.units[first].kind == self.units[second].kind:
                    continue
                self.spot[first], self.spot[second] = self.spot[second], self.spot[first]
                trial = self.cost()
                if trial <= current or generator.random() < math.exp((current - trial) / heat):
                    current = trial
                else:
                    self.spot[first], self.spot[second] = self.spot[second], self.spot[first]
        return current


class Drawing:
    """Shapes of the top cell, with path A's wiring repeated by the half turn."""

    def __init__(self, rows):
        self.cell = gdstk.Cell("kerbp_res1_caps")
        self.rows = rows
        self.width = (COLUMNS + 2) * PITCH_X
        self.height = (rows + 2) * PITCH_Y + lift(rows - 1)
        self.pending, self.vcm_lines, self.bus_x, self.bounds = [], [], {}, None
        self.placed = []
        self.inner_shield = self.origin(0, 0)[0] - STRIP - BUS_CLEARANCE - BUS / 2

    def origin(self, column, row):
        """Lower left corner of a unit's capm, array columns and rows counted from the dummy ring."""
        return (column * PITCH_X + (PITCH_X - CAPM) / 2, row * PITCH_Y + (PITCH_Y - CAPM) / 2 + lift(max(row - 1, 0)))

    def gap_middle(self, row):
        """Centre of the gap below a row, where its vss lane runs."""
        return (self.origin(0, row)[1] - RIM + self.origin(0, row - 1)[1] + CAPM + RIM) / 2

    def turn(self, x, y):
        return self.width - x, self.height - y

    def rect(self, layer, x0, y0, x1, y1, both=False):
        boxes = [(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
        if both:
            (a, b), (c, d) = self.turn(x0, y0), self.turn(x1, y1)
            boxes.append((min(a, c), min(b, d), max(a, c), max(b, d)))
        for left, bottom, right, top in boxes:
            self.cell.add(gdstk.rectangle((round(left, 3), round(bottom, 3)), (round(right, 3), round(top, 3)),
                                          layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, both=False):
        self.rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, both)

    def label(self, text, x, y):
        self.rect(MET3_PIN, x - BUS / 2, y - 0.5, x + BUS / 2, y + 0.5)
        self.cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=MET3_PIN[0], texttype=MET3_PIN[1]))


def top_vias(drawing, x0, y, both):
    """Via3 row from a capm to the met4 above it."""
    for step in range(6):
        drawing.cut(VIA3, x0 + CAPM / 2 + 0.7 * (step - 2.5), y, both)


def draw_unit(drawing, column, row, both, kind):
    x0, y0 = drawing.origin(column, row)
    drawing.rect(CAPM_LAYER, x0, y0, x0 + CAPM, y0 + CAPM, both)
    drawing.rect(MET3, x0 - STRIP, y0 - RIM, x0 + CAPM + STRIP, y0 + CAPM + RIM, both)
    drawing.placed.append((x0, y0, kind, False))
    if both:
        drawing.placed.append((*drawing.turn(x0 + CAPM, y0 + CAPM), kind, True))
    return x0, y0


def build(path, picture_path=None):
    units = path_a_units()
    if 2 * len(units) != PLACEMENT_ROWS * COLUMNS:
        sys.exit(f"{2 * len(units)} units do not fill {PLACEMENT_ROWS} rows of {COLUMNS}")
    for chosen, count in ((PLACEMENT_PATH_A_ROWS, PLACEMENT_ROWS), (PATH_A_ROWS, ROWS)):
        if sorted(chosen + tuple(count - 1 - row for row in chosen)) != list(range(count)):
            sys.exit("path A rows and their turned rows do not fill the array once")
    if sorted(TRIM_ROWS + STORAGE_ROWS) != sorted(PATH_A_ROWS):
        sys.exit("path A rows are not trim rows and storage rows")
    print(f"placing {len(units)} path A units on {PLACEMENT_ROWS} rows of {COLUMNS}")
    placement = Placement(units, PLACEMENT_ROWS)
    placement.spot = placement_start(placement)
    cost = placement.anneal()
    print(f"placement cost {cost:.1f}")
    rows = drawn_rows(placement)
    print(f"drawing {ROWS} rows of {COLUMNS}, storage in rows {', '.join(map(str, STORAGE_ROWS))} of path A")
    report_centroids(rows)

    drawing = Drawing(ROWS)
    nets = draw_path_a(drawing, rows)
    draw_dummies(drawing, ROWS)
    buses(drawing, nets, ROWS)
    boundary_shields(drawing, ROWS)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    drawing.rect(BOUNDARY, *drawing.bounds)
    library.add(drawing.cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"wrote {path}: {drawing.bounds[2] - drawing.bounds[0]:.2f} um by {drawing.bounds[3] - drawing.bounds[1]:.2f} um")
    if picture_path:
        picture(drawing, picture_path)


def placement_start(placement):
    """The annealer's start: chain units at the left edge of the middle rows, then sampling units, trim units and storage."""
    free = set(range(len(placement.sites)))
    spot = [None] * len(placement.units)

    def take(index, key):
        site = min(free, key=key)
        free.remove(site)
        spot[index] = site

    ranks = {"k": 0, "c": 1, "g": 2, "h": 2}
    order = sorted(range(len(placement.units)),
                   key=lambda index: (ranks.get(placement.units[index].kind[0], 3)
                                      if placement.units[index].kind[:2] not in ("ca", "cb") else 3, index))
    for index in order:
        kind = placement.units[index].kind
        if kind[0] == "k":
            take(index, lambda site: (placement.x(site) + 0.3 * abs(placement.y(site)), placement.y(site)))
        else:
            take(index, lambda site: (abs(placement.y(site)) + 0.2 * abs(placement.x(site)), placement.x(site)))
    return spot


def drawn_rows(placement):
    """Path A's units by drawn row and column. The trim rows keep the annealed placement, with dummies where
    storage units were, and the storage units fill rows of their own."""
    shift = (ROWS - PLACEMENT_ROWS) // 2
    rows = {row: {} for row in PATH_A_ROWS}
    kept = {"caa": [], "cba": []}
    for index, site in enumerate(placement.spot):
        column, row = placement.sites[site]
        unit = placement.units[index]
        if storage(unit.kind):
            kept[unit.kind].append(unit)
        elif row + shift in TRIM_ROWS:
            rows[row + shift][column] = unit
        else:
            sys.exit(f"the annealer put {unit.kind} in row {row}, outside the trim rows")
    for row in TRIM_ROWS:
        for column in range(1, COLUMNS + 1):
            rows[row].setdefault(column, DUMMY)

    # Alternate CA and CB along each storage row and from one storage row to the next
    for order, row in enumerate(STORAGE_ROWS):
        ends = SHORT_DUMMIES if row in SHORT_ROWS else 0
        for column in range(1, COLUMNS + 1):
            if column <= ends or column > COLUMNS - ends:
                rows[row][column] = DUMMY
            else:
                kind = "caa" if (column + order) % 2 else "cba"
                if not kept[kind]:
                    sys.exit(f"the storage rows hold more than {STORAGE_UNITS} units of {kind}")
                rows[row][column] = kept[kind].pop()
    if kept["caa"] or kept["cba"]:
        sys.exit("the storage rows hold too few units")
    return {row: sorted(cells.items()) for row, cells in rows.items()}


def report_centroids(rows):
    sums = {}
    for row, cells in rows.items():
        y = row - (ROWS - 1) / 2 + (lift(row) - lift(ROWS - 1) / 2) / PITCH_Y
        for column, unit in cells:
            if unit.kind == "dummy":
                continue
            entry = sums.setdefault(unit.kind, [0.0, 0.0, 0])
            entry[0] += column - (COLUMNS + 1) / 2
            entry[1] += y
            entry[2] += 1
    for kind, (sx, sy, count) in sorted(sums.items()):
        print(f"  {kind:6s} {count:3d} units, centroid ({sx / count:+.3f}, {sy / count:+.3f}) pitches")


def tie_up(drawing, x0, y0, row):
    """A dummy in an active row, both plates to the vss lane of the gap above, past the tracks."""
    y = y0 + TOP_SLOTS[6]
    strip = x0 - RIM - VIA / 2
    lane = drawing.gap_middle(row + 1)
    drawing.rect(MET4, strip - VIA / 2 - 0.065, y - TRACK / 2, x0 + CAPM - 0.51, y + TRACK / 2, True)
    drawing.rect(MET4, x0 + CAPM / 2 - 0.3, y - TRACK / 2, x0 + CAPM / 2 + 0.3, lane + TRACK / 2, True)
    top_vias(drawing, x0, y, True)
    drawing.cut(VIA3, strip, y, True)


def tie_left(drawing, x0, y0):
    """A dummy at the left end of a row, both plates to the inner vss bus by a bar along the row."""
    y = y0 + TOP_SLOTS[6]
    strip = x0 - RIM - VIA / 2
    drawing.rect(MET4, drawing.inner_shield - BUS / 2, y - TRACK / 2, x0 + CAPM - 0.51, y + TRACK / 2, True)
    top_vias(drawing, x0, y, True)
    drawing.cut(VIA3, strip, y, True)
    drawing.cut(VIA3, drawing.inner_shield, y, True)


def draw_path_a(drawing, rows):
    """Path A's units and wiring, each shape with its half-turn copy. Returns each net's bus connections."""
    connections = {}

    def connect(net, y, layer):
        connections.setdefault(net, []).append((y, layer))

    for row_index, cells in rows.items():
        row = row_index + 1
        if row_index in STORAGE_ROWS:
            draw_storage_row(drawing, row, cells, connect)
            continue

        # Sampling, divider and shunt units, with dummies where the annealer had storage units
        members = [(column, unit) for column, unit in cells if unit.kind != "dummy"]
        tops = {}
        for _, unit in members:
            tops.setdefault(unit.top, []).append(unit)
        lane = max(tops, key=lambda net: (len(tops[net]), sensitive(net)))
        slot_nets = sorted((net for net in tops if net != lane), key=lambda net: not sensitive(net))
        bottoms = sorted({unit.bottom for _, unit in members} - {"vcm"})
        if len(slot_nets) > len(TRACK_SLOTS) or len(bottoms) > len(LINE_SLOTS):
            sys.exit(f"row {row} holds {len(slot_nets)} slot nets and {len(bottoms)} bottom nets, more than its tracks")
        slot_of = dict(zip(slot_nets, TRACK_SLOTS))
        line_of = dict(zip(bottoms, LINE_SLOTS))
        _, y0 = drawing.origin(0, row)
        lane_y = y0 - RIM - TRACK / 2
        reach = {}

        for column, unit in cells:
            x0, y0 = draw_unit(drawing, column, row, True, unit.kind)
            if unit.kind == "dummy":
                tie_up(drawing, x0, y0, row)
                continue

            # Top plate, to the lane below the row or to a slot track
            if unit.top == lane:
                y = y0 + TOP_SLOTS[0]
                top_vias(drawing, x0, y, True)
                drawing.rect(MET4, x0 + 0.51, y - TRACK / 2, x0 + CAPM - 0.51, y + TRACK / 2, True)
                drawing.rect(MET4, x0 + CAPM / 2 - 0.3, lane_y - TRACK / 2, x0 + CAPM / 2 + 0.3, y + TRACK / 2, True)
                reach[("lane", lane)] = max(reach.get(("lane", lane), 0), x0 + CAPM / 2 + 0.3)
            else:
                y = y0 + TOP_SLOTS[slot_of[unit.top]]
                top_vias(drawing, x0, y, True)
                reach[("slot", unit.top)] = max(reach.get(("slot", unit.top), 0), x0 + CAPM - 0.51)

            # Bottom plate, through the left strip to a met2 line below the row
            slot = VCM_SLOT if unit.bottom == "vcm" else line_of[unit.bottom]
            y = y0 + BOTTOM_SLOTS[slot]
            x = x0 - RIM - VIA / 2
            drawing.cut(VIA2, x, y, True)
            if unit.bottom != "vcm":
                reach[("line", unit.bottom)] = max(reach.get(("line", unit.bottom), 0), x + VIA / 2 + 0.1)

        # Tracks and lines run from the unit furthest right to the buses on the left
        for (kind, net), right in sorted(reach.items()):
            if kind == "lane":
                y = lane_y
                layer = MET4
            elif kind == "slot":
                y = y0 + TOP_SLOTS[slot_of[net]]
                layer = MET4
            else:
                y = y0 + BOTTOM_SLOTS[line_of[net]]
                layer = MET2
            width = LINE if layer == MET2 else TRACK
            drawing.pending.append((layer, net, y, width, right))
            connect(net, y, layer)

        # The shunt units' vcm line runs the whole row, so that both sides join
        if any(unit.bottom == "vcm" for _, unit in members):
            y = y0 + BOTTOM_SLOTS[VCM_SLOT]
            drawing.vcm_lines.append(y)
            drawing.vcm_lines.append(drawing.turn(0, y)[1])
    return connections


def draw_storage_row(drawing, row, cells, connect):
    """CA and CB units of one row. CA's summing plates take a lane below the row and CB's a lane above it, and
    each output plate a met2 line under the row, so no other net runs beside them."""
    _, y0 = drawing.origin(0, row)
    lanes = {"caa_s": (y0 - RIM - TRACK / 2, TOP_SLOTS[0]), "cba_s": (y0 + CAPM + RIM + TRACK / 2, TOP_SLOTS[6])}
    lines = {"caa_o": BOTTOM_SLOTS[4], "cba_o": BOTTOM_SLOTS[6]}
    first = min(column for column, unit in cells if unit.kind != "dummy")
    last = max(column for column, unit in cells if unit.kind != "dummy")

    for column, unit in cells:
        x0, y0 = draw_unit(drawing, column, row, True, unit.kind)
        if unit.kind == "dummy":
            if column < first:
                tie_left(drawing, x0, y0)
            else:
                tie_up(drawing, x0, y0, row)
            continue

        # Top plate to its lane
        lane_y, slot = lanes[unit.top]
        y = y0 + slot
        top_vias(drawing, x0, y, True)
        drawing.rect(MET4, x0 + 0.51, y - TRACK / 2, x0 + CAPM - 0.51, y + TRACK / 2, True)
        drawing.rect(MET4, x0 + CAPM / 2 - 0.3, lane_y - TRACK / 2, x0 + CAPM / 2 + 0.3, y + TRACK / 2, True)

        # Bottom plate through the left strip to its line
        drawing.cut(VIA2, x0 - RIM - VIA / 2, y0 + lines[unit.bottom], True)

    # Both lanes and both lines run to the last unit, so that CA and CB see the same wiring
    x_last, _ = drawing.origin(last, row)
    for net, (lane_y, _) in lanes.items():
        drawing.pending.append((MET4, net, lane_y, TRACK, x_last + CAPM / 2 + 0.3))
        connect(net, lane_y, MET4)
    for net, offset in lines.items():
        drawing.pending.append((MET2, net, y0 + offset, LINE, x_last - RIM + 0.1))
        connect(net, y0 + offset, MET2)


def draw_dummies(drawing, rows):
    """Dummy ring, both plates tied and joined to the vss lane above or below, or to the inner vss bus beside it."""
    ring = [(column, row) for row in range(rows + 2) for column in range(COLUMNS + 2)
            if row in (0, rows + 1) or column in (0, COLUMNS + 1)]
    for column, row in ring:
        # Lanes run past both sides of the side columns, so these tie sideways, path B's by the turn
        if 0 < row < rows + 1:
            if column == 0:
                tie_left(drawing, *draw_unit(drawing, column, row, True, "dummy"))
            continue
        x0, y0 = draw_unit(drawing, column, row, False, "dummy")
        upward = row == 0
        # The tie reaches the vss lane of the gap above or below, past a lane position that no path takes here
        if upward:
            y = y0 + TOP_SLOTS[6]
            strip = x0 - RIM - VIA / 2
            lane = drawing.gap_middle(row + 1)
            drawing.rect(MET4, strip - VIA / 2 - 0.065, y - TRACK / 2, x0 + CAPM - 0.51, y + TRACK / 2)
            drawing.rect(MET4, x0 + CAPM / 2 - 0.3, y - TRACK / 2, x0 + CAPM / 2 + 0.3, lane + TRACK / 2)
        else:
            y = y0 + TOP_SLOTS[0]
            strip = x0 + CAPM + RIM + VIA / 2
            lane = drawing.gap_middle(row)
            drawing.rect(MET4, x0 + 0.51, y - TRACK / 2, strip + VIA / 2 + 0.065, y + TRACK / 2)
            drawing.rect(MET4, x0 + CAPM / 2 - 0.3, lane - TRACK / 2, x0 + CAPM / 2 + 0.3, y + TRACK / 2)
        top_vias(drawing, x0, y, False)
        drawing.cut(VIA3, strip, y)


def buses(drawing, connections, rows):
    """Met3 buses beside the array. A vss bus lies on either side of each column of sensitive buses, and the
    storage buses lie outside the vcm bus between vss buses of their own."""
    x = drawing.inner_shield
    bottom_edge, top_edge = drawing.origin(0, 0)[1] - RIM, drawing.origin(0, rows + 1)[1] + CAPM + RIM
    shields = [x]

    # Pack buses whose spans do not meet into one column, the sensitive ones nearest the array
    def pack(nets):
        columns = []
        for net in nets:
            ys = [y for y, _ in connections[net]]
            span = (min(ys) - 0.3, max(ys) + 0.3)
            for taken in columns:
                if all(span[0] > top + 1.0 or span[1] < bottom - 1.0 for _, (bottom, top) in taken):
                    taken.append((net, span))
                    break
            else:
                columns.append([(net, span)])
        return columns

    trim = [net for net in connections if not storage(net)]
    shielded = [net for net in trim if sensitive(net)]
    inner = pack(sorted(shielded))
    outer = pack(sorted(net for net in trim if net not in shielded))
    place = []
    for column in inner:
        x -= BUS_PITCH
        place.append((x, column))
        x -= BUS_PITCH
        shields.append(x)
    for column in outer:
        x -= BUS_PITCH
        place.append((x, column))

    # Place vcm between vss buses, then the storage buses with the two summing plates in the middle
    x -= BUS_PITCH
    shields.append(x)
    x -= BUS_PITCH
    vcm_x = x
    x -= BUS_PITCH
    shields.append(x)
    for net in ("caa_o", "caa_s", "cba_s", "cba_o"):
        x -= BUS_PITCH
        place.append((x, pack([net])[0]))
    x -= BUS_PITCH
    shields.append(x)

    for bus_x, column in place:
        for net, (low, high) in column:
            drawing.rect(MET3, bus_x - BUS / 2, low, bus_x + BUS / 2, high, True)
            for y, layer in connections[net]:
                drawing.cut(VIA3 if layer == MET4 else VIA2, bus_x, y, True)
            drawing.label(net, bus_x, (low + high) / 2)
            other_x, other_y = drawing.turn(bus_x, (low + high) / 2)
            drawing.label(path_b_name(net), other_x, other_y)
            drawing.bus_x[net] = bus_x

    # Tracks and lines reach their own bus
    for layer, net, y, width, right in drawing.pending:
        drawing.rect(layer, drawing.bus_x[net] - BUS / 2, y - width / 2, right, y + width / 2, True)

    # vss buses, joined by the vss lane of every gap, which also parts the two paths' lanes
    for shield in shields:
        drawing.rect(MET3, shield - BUS / 2, bottom_edge, shield + BUS / 2, top_edge, True)
    far = shields[-1] - BUS / 2
    for row in range(1, rows + 2):
        y = drawing.gap_middle(row)
        drawing.rect(MET4, far, y - TRACK / 2, drawing.width - far, y + TRACK / 2)
        for shield in shields:
            drawing.cut(VIA3, shield, y, True)
    drawing.label("vss", shields[0], (bottom_edge + top_edge) / 2)

    # vcm buses on both sides, joined by the full-length lines
    low, high = min(drawing.vcm_lines) - 0.3, max(drawing.vcm_lines) + 0.3
    drawing.rect(MET3, vcm_x - BUS / 2, low, vcm_x + BUS / 2, high, True)
    for y in sorted(set(drawing.vcm_lines)):
        drawing.rect(MET2, vcm_x - BUS / 2, y - LINE / 2, drawing.width - vcm_x + BUS / 2, y + LINE / 2)
        drawing.cut(VIA2, vcm_x, y, True)
    drawing.label("vcm", vcm_x, (low + high) / 2)
    edge = shields[-1] - BUS / 2 - 1.0
    drawing.bounds = (edge, bottom_edge - 1.0, drawing.width - edge, top_edge + 1.0)


def boundary_shields(drawing, rows):
    """Stacked met2 and met3 vss strips in each wide gap, between the plates and lines of the two paths or of
    storage and trim, with substrate taps under them."""
    left = drawing.origin(0, 0)[0] - STRIP
    for row in range(1, rows):
        if not wide(row):
            continue
        y = drawing.gap_middle(row + 1)
        drawing.rect(MET2, left, y - SHIELD_MET2 / 2, drawing.width - left, y + SHIELD_MET2 / 2)
        drawing.rect(MET3, left, y - SHIELD_MET3 / 2, drawing.width - left, y + SHIELD_MET3 / 2)

        # Tie both to the vss lane between each pair of columns
        for column in range(1, COLUMNS + 2):
            drawing.cut(VIA2, column * PITCH_X, y)
            drawing.cut(VIA3, column * PITCH_X, y)

        # Tie the substrate to the met2 strip under each column, so that the plates' substrate load is on vss. The
        # left half's taps are turned into the right half, which keeps the two paths' extractions the same.
        for column in range(1, COLUMNS // 2 + 1):
            substrate_tap(drawing, (column + 0.5) * PITCH_X, y)


def substrate_tap(drawing, x, y):
    """A p+ tap with its contact stack up to met2, the tap below y and the met1 to met2 via above it."""
    drawing.rect(TAP, x - 0.25, y - 0.5, x + 0.25, y, True)
    drawing.rect(PSDM, x - 0.38, y - 0.63, x + 0.38, y + 0.13, True)
    drawing.rect(LICON, x - 0.085, y - 0.335, x + 0.085, y - 0.165, True)
    drawing.rect(LI, x - 0.25, y - 0.5, x + 0.25, y, True)
    drawing.rect(MCON, x - 0.085, y - 0.335, x + 0.085, y - 0.165, True)
    drawing.rect(MET1, x - 0.25, y - 0.5, x + 0.25, y + 0.5, True)
    drawing.rect(VIA1, x - 0.075, y + 0.175, x + 0.075, y + 0.325, True)


def picture(drawing, path):
    """Units coloured by capacitor, with the met4 wiring, met3 buses and vss shields."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Patch, Rectangle

    groups = {"cs": ("Cs1A, Cs1B", "tab:red"), "k": ("divider chain", "tab:purple"), "g": ("trim groups", "tab:green"),
              "h": ("shunts", "tab:brown"), "caa": ("CA", "tab:blue"), "cba": ("CB", "tab:cyan"),
              "dummy": ("dummy", "tab:gray")}

    def group(kind):
        for key in ("caa", "cba", "cs", "dummy"):
            if kind.startswith(key):
                return key
        return kind[0]

    figure, axes = pyplot.subplots(figsize=(10, 8))

    # Draw the plates and capm, path B hatched
    for x0, y0, kind, turned in drawing.placed:
        axes.add_patch(Rectangle((x0 - STRIP, y0 - RIM), CAPM + 2 * STRIP, CAPM + 2 * RIM, facecolor="0.85", linewidth=0))
        axes.add_patch(Rectangle((x0, y0), CAPM, CAPM, facecolor=groups[group(kind)][1], edgecolor="0.3",
                                 linewidth=0, hatch="////" if turned and kind != "dummy" else None))

    # Draw the met4 wiring, met3 buses and met2 vss shields
    for polygon in drawing.cell.polygons:
        (left, bottom), (right, top) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        if layer == MET4:
            colour = "tab:orange"
        elif layer == MET3 and right - left <= BUS + 1e-6 and top - bottom > PITCH_Y:
            colour = "black"
        elif layer == MET2 and abs(top - bottom - SHIELD_MET2) < 1e-6:
            colour = "black"
        else:
            continue
        axes.add_patch(Rectangle((left, bottom), right - left, top - bottom, facecolor=colour, linewidth=0, alpha=0.9))

    # Frame the array and add the legend
    left, bottom, right, top = drawing.bounds
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("kerbp_res1_caps (path A plain, path B hatched)", fontsize=10)
    handles = [Patch(facecolor=colour, label=label) for label, colour in groups.values()]
    handles += [Patch(facecolor="white", edgecolor="0.3", hatch="////", label="path B"),
                Patch(facecolor="tab:orange", label="met4"), Patch(facecolor="black", label="vss shield")]
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=5, fontsize=8, frameon=False)
    figure.savefig(path, dpi=100, bbox_inches="tight")
    pyplot.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file to write")
    parser.add_argument("--picture", help="PNG of the placement to write as well")
    arguments = parser.parse_args()
    build(arguments.gds, arguments.picture)


if __name__ == "__main__":
    main()
