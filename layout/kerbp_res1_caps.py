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
ROWS = 18

# Path A takes whole rows in blocks, path B the rows that the half turn gives
PATH_A_ROWS = (2, 3, 4, 5, 8, 10, 11, 16, 17)

# Unit: capm square, met3 plate with a via strip on either side
CAPM = 4.85
RIM = 0.14
STRIP = 0.43
PITCH_X = 6.65
GAP_Y = 1.65
PITCH_Y = CAPM + 2 * RIM + GAP_Y

# Where a path A row meets a path B row the gap is wider, to hold a met3 vss strip 1.2 um from both plates
# (capm.2b) and 1.34 um from both capm (Magic's capm.11)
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
MET3_PIN = (70, 16)
BOUNDARY = (235, 4)

SEED = 20240612
SWEEPS = 400


@dataclass
class Unit:
    kind: str
    top: str
    bottom: str


def lift(row):
    """Extra height below an active row, in um, from the wide gaps under it."""
    row = min(row, ROWS - 1)
    meets = sum(1 for below in range(row) if (below in PATH_A_ROWS) != (below + 1 in PATH_A_ROWS))
    return (WIDE_GAP - GAP_Y) * meets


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


def sensitive(net):
    """Nets on the summing side or inside a divider, which no other wire may run beside."""
    return net.startswith(("sa_", "ma_", "ka_"))


class Placement:
    """Path A units on the active grid. Path B takes the positions turned by half a turn."""

    def __init__(self, units, rows):
        self.units, self.rows = units, rows
        self.sites = [(column, row) for row in PATH_A_ROWS for column in range(1, COLUMNS + 1)]
        self.spot = list(range(len(units)))

    def x(self, site):
        return self.sites[site][0] - (COLUMNS + 1) / 2

    def y(self, site):
        row = self.sites[site][1]
        return row - (self.rows - 1) / 2 + (lift(row) - lift(self.rows - 1) / 2) / PITCH_Y

    def rows_of(self):
        rows = {row: [] for row in PATH_A_ROWS}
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
    rows = ROWS
    if 2 * len(units) != rows * COLUMNS:
        sys.exit(f"{2 * len(units)} units do not fill {rows} rows of {COLUMNS}")
    if sorted(PATH_A_ROWS + tuple(rows - 1 - row for row in PATH_A_ROWS)) != list(range(rows)):
        sys.exit("path A rows and their turned rows do not fill the array once")
    print(f"placing {len(units)} path A units on {rows} rows of {COLUMNS}")
    placement = Placement(units, rows)
    placement.spot = placement_start(placement)
    cost = placement.anneal()
    print(f"placement cost {cost:.1f}")
    report_centroids(placement)

    drawing = Drawing(rows)
    nets = draw_path_a(drawing, placement)
    draw_dummies(drawing, rows)
    buses(drawing, nets, rows)
    boundary_shields(drawing, rows)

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


def report_centroids(placement):
    sums = {}
    for index, site in enumerate(placement.spot):
        entry = sums.setdefault(placement.units[index].kind, [0.0, 0.0, 0])
        entry[0] += placement.x(site)
        entry[1] += placement.y(site)
        entry[2] += 1
    for kind, (sx, sy, count) in sorted(sums.items()):
        print(f"  {kind:6s} {count:3d} units, centroid ({sx / count:+.3f}, {sy / count:+.3f}) pitches")


def draw_path_a(drawing, placement):
    """Path A's units and wiring, each shape with its half-turn copy. Returns each net's bus connections."""
    units, connections = placement.units, {}

    def connect(net, y, layer):
        connections.setdefault(net, []).append((y, layer))

    for row_index, members in placement.rows_of().items():
        row = row_index + 1
        tops = {}
        for index in members:
            tops.setdefault(units[index].top, []).append(index)
        lane = max(tops, key=lambda net: (len(tops[net]), sensitive(net)))
        slot_nets = sorted((net for net in tops if net != lane), key=lambda net: not sensitive(net))
        bottoms = sorted({units[index].bottom for index in members} - {"vcm"})
        if len(slot_nets) > len(TRACK_SLOTS) or len(bottoms) > len(LINE_SLOTS):
            sys.exit(f"row {row} holds {len(slot_nets)} slot nets and {len(bottoms)} bottom nets, more than its tracks")
        slot_of = dict(zip(slot_nets, TRACK_SLOTS))
        line_of = dict(zip(bottoms, LINE_SLOTS))
        _, y0 = drawing.origin(0, row)
        lane_y = y0 - RIM - TRACK / 2
        reach = {}

        for index in members:
            column = placement.sites[placement.spot[index]][0]
            unit = units[index]
            x0, y0 = draw_unit(drawing, column, row, True, unit.kind)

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
        if any(units[index].bottom == "vcm" for index in members):
            y = y0 + BOTTOM_SLOTS[VCM_SLOT]
            drawing.vcm_lines.append(y)
            drawing.vcm_lines.append(drawing.turn(0, y)[1])
    return connections


def draw_dummies(drawing, rows):
    """Dummy ring, both plates tied and joined to the vss lane above or below."""
    ring = [(column, row) for row in range(rows + 2) for column in range(COLUMNS + 2)
            if row in (0, rows + 1) or column in (0, COLUMNS + 1)]
    for column, row in ring:
        x0, y0 = draw_unit(drawing, column, row, False, "dummy")
        upward = row == 0 or (column == 0 and row != rows + 1)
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
    """Met3 buses beside the array. A vss bus lies on either side of each column of sensitive buses."""
    plate_left = drawing.origin(0, 0)[0] - STRIP
    x = plate_left - BUS_CLEARANCE - BUS / 2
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

    # Storage summing plates are shielded too, since their buses run along most of the array
    shielded = [net for net in connections if sensitive(net) or net.endswith("_s")]
    inner = pack(sorted(shielded, key=lambda net: (not sensitive(net), net)))
    outer = pack(sorted(net for net in connections if net not in shielded))
    place = []
    for column in inner:
        x -= BUS_PITCH
        place.append((x, column))
        x -= BUS_PITCH
        shields.append(x)
    for column in outer:
        x -= BUS_PITCH
        place.append((x, column))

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
    vcm_x = x - BUS_PITCH
    low, high = min(drawing.vcm_lines) - 0.3, max(drawing.vcm_lines) + 0.3
    drawing.rect(MET3, vcm_x - BUS / 2, low, vcm_x + BUS / 2, high, True)
    for y in sorted(set(drawing.vcm_lines)):
        drawing.rect(MET2, vcm_x - BUS / 2, y - LINE / 2, drawing.width - vcm_x + BUS / 2, y + LINE / 2)
        drawing.cut(VIA2, vcm_x, y, True)
    drawing.label("vcm", vcm_x, (low + high) / 2)
    drawing.bounds = (vcm_x - BUS / 2 - 1.0, bottom_edge - 1.0, drawing.width - vcm_x + BUS / 2 + 1.0, top_edge + 1.0)


def boundary_shields(drawing, rows):
    """Stacked met2 and met3 vss strips in each wide gap, between the plates and lines of the two paths."""
    left = drawing.origin(0, 0)[0] - STRIP
    for row in range(1, rows):
        if (row - 1 in PATH_A_ROWS) == (row in PATH_A_ROWS):
            continue
        y = drawing.gap_middle(row + 1)
        drawing.rect(MET2, left, y - SHIELD_MET2 / 2, drawing.width - left, y + SHIELD_MET2 / 2)
        drawing.rect(MET3, left, y - SHIELD_MET3 / 2, drawing.width - left, y + SHIELD_MET3 / 2)

        # Tie both to the vss lane between each pair of columns
        for column in range(1, COLUMNS + 2):
            drawing.cut(VIA2, column * PITCH_X, y)
            drawing.cut(VIA3, column * PITCH_X, y)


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
                                 linewidth=0, hatch="////" if turned else None))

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
