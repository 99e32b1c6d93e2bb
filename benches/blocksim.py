#!/usr/bin/env python3
"""kerbp block figures for the loop model

The OTA noise is an estimate. It comes from ngspice's .noise of the transfer
configuration held static, because devices make no noise in a transient, so
the sampled noise of the clocked circuit is not simulated.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kerbp import rawfile, record, spectrum  # noqa: E402
from kerbp.ngspice import write_spiceinit  # noqa: E402

SLOT = 1 / spectrum.FS
TONE = 10.76e6
OMEGA = 2 * np.pi * TONE
CLOCK_DELAY = 1e-9
EDGE = 100e-12
RELEASE = 5e-9
FIRST_P1_SLOT = 3
SKEW_FROM_SLOT = 5
# The first p1 slot follows a slot without phases, and at ss_cold its falls of
# samp and p1e come 0.1 ps early, so the timing run starts a slot later.
TIMED_FROM_SLOT = 4

DIVIDER = ("k{side}1", "m{side}")
GROUPS = ("g{side}3", "g{side}2", "g{side}1", "g{side}0")
SIDES = ("a_p", "a_n", "b_p", "b_n")
STORAGE = {"a": ("caa", "cba"), "b": ("cab", "cbb")}
MID_CODE = 0b1000
FORCED = ("p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb", "rst", "rstb", "samp", "sampb")
BUS = ("p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb samp sampb "
       "c1 c1b c2 c2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb ca cb clkout").split()
BENCH_NETS = {"0", "vdda", "vddd", "clk", "rst_n", "ga", "gb", "x1", "ix1", "x2", "ix2", "run", "vinp", "vinn",
              "outp", "outn", "da", "dab", "db", "dbb", "vrefp", "vrefn", "vcm", "vcmi", "ibias", "ibn1", "ibn2",
              "cka", "ckb", "cmpa_p", "cmpa_n", "cmpb_p", "cmpb_n", "qa", "qab", "qb", "qbb"}
PHASE_CELLS = ("kerbp_bias", "kerbp_encoder", "kerbp_phasegen", "kerbp_cmclk", "kerbp_sgate")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.I)
POLY = re.compile(r"sky130_fd_pr__res_\w*_po$", re.I)
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", re.I)
SHORT = 1e3
PRINTED = re.compile(r"^\s*(@?[\w.\[\]@]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
PROBLEMS = re.compile(r"^\s*error|failed!|is not available|timestep too small|simulation\(s\) aborted", re.I | re.M)

OTAS = (1, 2)
STEP_V = 1.06
STEP_AT = (5e-9, 25e-9)
STEP_EDGE = 100e-12
STEP_STOP = 45e-9
NOISE_FROM = 1e3
NOISE_TO = 10e9
BAND = (spectrum.FS / 4 - 100e3, spectrum.FS / 4 + 100e3)
# bottom plates of the transferring pair, by position in each array instance:
# RES1 path A (ba_p, ba_n) and RES2 path B (bb_p, bb_n)
TRANSFER_PLATES = {1: (1, 3), 2: (5, 7)}
STORAGE_OVER_SAMPLING = {1: 2.5 / 0.5, 2: 2.0 / 0.5}


class SimulationError(RuntimeError):
    """A simulation that failed or printed less than it should."""


class Settings(NamedTuple):
    options: str
    max_step: float


# The timing run bounds its step by the trapezoidal rule's truncation error
# alone, with trtol cut from 7 to 1. Against a run with gear, reltol 1e-5 and
# a 2 ps bound, the early-edge skew agrees within 0.02 ps and every fall
# within 0.2 ps, at a quarter of the cost of a fixed 20 ps bound.
FAST = Settings("method=trap reltol=1e-4 trtol=1 klu", 1e-9)
REFERENCE = Settings("method=gear reltol=1e-5 klu", 2e-12)


def falling_edge(slot):
    """Nominal end of a slot, the 50% point of the bench clock's falling edge."""
    return CLOCK_DELAY + EDGE + (SLOT / 2 - EDGE) + EDGE / 2 + slot * SLOT


# Netlist reading

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s[;$].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in text."""
    found = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(line)
    return found


def subcircuit(text, name):
    """Ports and body lines of one .subckt."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[start + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise SimulationError(f"subcircuit {name} has no .ends")
    raise SimulationError(f"subcircuit {name} is not in the netlist")


def instance(line):
    """Name, nodes and model of an instance line."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
    if words[-1].lower() == "params:":
        words = words[:-1]
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def elements(body):
    """(device below the subcircuit, node, node) of every MIM and plain
    capacitor, and (node, node) of every resistor of at most SHORT ohms."""
    capacitances, shorts = [], []
    for line in body:
        name = line.split()[0].lower()
        if name.startswith("x"):
            _, nodes, model = instance(line)
            if MIM.match(model):
                capacitances.append((f"{name}.c1", nodes[0], nodes[1]))
        elif name.startswith("c"):
            words = line.split()
            capacitances.append((name, words[1].lower(), words[2].lower()))
        elif name.startswith("r"):
            words = line.split()
            value = re.sub(r"(?i)^r=", "", words[3]) if len(words) > 3 else ""
            if not NUMBER.match(value):
                raise SimulationError(f"can't read the resistor line '{line}'")
            if value_of(value) <= SHORT:
                shorts.append((words[1].lower(), words[2].lower()))
    return capacitances, shorts


def value_of(text):
    match = NUMBER.match(text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1)


def array_network(netlist_text):
    """The capacitors of RES1 as (ngspice device, node, node), the array's ports
    taken to the nets of kerbp_res1 by position. The array's inner nodes are
    named array/node; a resistor of at most SHORT ohms joins its two nodes."""
    res1_ports, res1_body = subcircuit((ROOT / "spice" / "kerbp_res1.sp").read_text(), "kerbp_res1")
    caps_ports, caps_body = subcircuit(netlist_text, "kerbp_res1_caps")
    placed = [line for line in res1_body if instance(line)[2] == "kerbp_res1_caps"]
    if len(placed) != 1:
        raise SimulationError(f"kerbp_res1 places kerbp_res1_caps {len(placed)} times, not once")
    array, nodes, _ = instance(placed[0])
    if len(nodes) != len(caps_ports):
        raise SimulationError(f"kerbp_res1 gives kerbp_res1_caps {len(nodes)} nodes for {len(caps_ports)} ports")
    outer = dict(zip(caps_ports, nodes))

    def outside(node):
        return "0" if node in ("0", "gnd") else outer.get(node, f"{array}/{node}")

    inner, inner_shorts = elements(caps_body)
    own, own_shorts = elements(res1_body)
    joined = {}

    def root(node):
        while joined.get(node, node) != node:
            node = joined[node]
        return node

    for first, second in [tuple(map(outside, pair)) for pair in inner_shorts] + own_shorts:
        first, second = root(first), root(second)
        if first != second:
            # keep a port's or ground's name for the joined node
            keep, drop = (first, second) if "/" not in first else (second, first)
            joined[drop] = keep
    network = [(f"c.xres1.{array}.{device}", *(root(outside(node)) for node in ends)) for device, *ends in inner]
    network += [(f"c.xres1.{device}", *(root(node) for node in ends)) for device, *ends in own]
    for side in SIDES:
        for node in (f"s{side}", f"b{side}", *(name.format(side=side) for name in DIVIDER + GROUPS)):
            if not any(node in ends for _, *ends in network):
                raise SimulationError(f"no capacitor of the array reaches {node}")
    return network, res1_ports


def sampling_capacitance(network, values, path, code):
    """Differential charge into one path's summing plates for +-1 V on its
    bottom plates, with the trim groups of both sides at the code.

    The divider and inner array nodes float; every other net stays at 0 V.
    """
    floating = {name.format(side=side) for side in SIDES for name in DIVIDER}
    floating |= {node for _, *ends in network for node in ends if "/" in node}
    driven = {}
    for end, sign in (("_p", 1.0), ("_n", -1.0)):
        side = f"{path}{end}"
        driven[f"b{side}"] = sign
        for bit in range(4):
            if code >> (3 - bit) & 1:
                driven[GROUPS[bit].format(side=side)] = sign
    nodes = sorted(floating)
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    forcing = np.zeros(len(nodes))
    for device, first, second in network:
        value = values[device]
        for here, there in ((first, second), (second, first)):
            if here in index:
                matrix[index[here], index[here]] += value
                if there in index:
                    matrix[index[here], index[there]] -= value
                else:
                    forcing[index[here]] += value * driven.get(there, 0.0)
    solved = np.linalg.solve(matrix, forcing)

    def volts(node):
        return solved[index[node]] if node in index else driven.get(node, 0.0)

    charge = {}
    for end in ("_p", "_n"):
        summing = f"s{path}{end}"
        charge[end] = sum(values[device] * volts(second if first == summing else first)
                          for device, first, second in network if summing in (first, second) and first != second)
    return (charge["_p"] - charge["_n"]) / 2


def storage_capacitance(network, values, path):
    """Mean of one path's CA and CB, each the capacitance joining its two plates."""
    pair = []
    for name in STORAGE[path]:
        plates = {f"{name}_s", f"{name}_o"}
        pair.append(sum(values[device] for device, first, second in network if {first, second} == plates))
    if min(pair) <= 0:
        raise SimulationError(f"no capacitor joins the plates of {' or '.join(STORAGE[path])}")
    return sum(pair) / 2


# Decks

def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def wire(name, cell, ports, nets, known):
    """An instance line that ties each port to the net of its name, or to nets[port]."""
    wired = []
    for port in ports:
        net = nets.get(port, port)
        if net not in known:
            raise SimulationError(f"{name}: {cell} has a port {port} that this bench does not drive")
        wired.append(net)
    return f"{name} {' '.join(wired)} {cell}"


def placer(netlist_text, res1_ports, cells):
    """A function that writes the instance line of one of the cells."""
    ports = {cell: subcircuit(netlist_text, cell)[0] for cell in cells}
    ports["kerbp_res1"] = res1_ports
    known = {*BUS, *(f"r_{line}" for line in FORCED), *BENCH_NETS}

    def place(name, cell, nets=None):
        return wire(name, cell, ports[cell], known=known, nets={"vss": "0"} | (nets or {}))

    return place


def phase_lines(place):
    """Supplies, references, bias, clock and reset, and the blocks that make the phases."""
    return [
        "* supplies, references and bias",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vrefp0 vrefp0 0 1.1",
        "rrefp vrefp0 vrefp 10",
        "vrefn0 vrefn0 0 0.5",
        "rrefn vrefn0 vrefn 10",
        "vcm0 vcm0 0 0.8",
        "rcm vcm0 vcm 10",
        "ibias vdda ibias 10u",
        place("xbias", "kerbp_bias"),
        "rbias2 ibn2 0 60k",
        "",
        "* clock and reset through 50 ohm, 100 ps edges",
        f"vclk clks 0 pulse(0 {{vddd}} {CLOCK_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {SLOT / 2 - EDGE:.6e} {SLOT:.6e})",
        "rclk clks clk 50",
        f"vrst rsts 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {{vddd}})",
        "rrst rsts rst_n 50",
        "",
        "* phases",
        place("xenc", "kerbp_encoder"),
        place("xphase", "kerbp_phasegen"),
        place("xcmclk", "kerbp_cmclk"),
        place("xsgate", "kerbp_sgate"),
    ]


def resonator_lines(place):
    """RES1 at mid-code behind forcing sources on its phase lines, with its input,
    decisions and the next stage's sampling network."""
    res1_nets = {"trim3": "vddd", "trim2": "0", "trim1": "0", "trim0": "0", "ibn": "ibn1",
                 **{line: f"r_{line}" for line in FORCED}}
    return [
        "* phase lines into the resonator through 0 V sources",
        "* They are wires in the transient. For the ac runs they add to the",
        "* reset levels, so that one path's input network tracks at the operating",
        "* point, on the same devices and so the same mismatch draw.",
        *(f"vf_{line} r_{line} {line} 0" for line in FORCED),
        "",
        "* input at its common mode through 100 ohm a side, ac drive for the tracking runs",
        "vinp vinp_s 0 dc 0.8 ac 0.5",
        "vinn vinn_s 0 dc 0.8 ac 0.5 180",
        "rinp vinp_s vinp 100",
        "rinn vinn_s vinn 100",
        "",
        "* decisions held",
        "vda da0 0 {vddd}",
        "vdab dab0 0 0",
        "vdb db0 0 0",
        "vdbb dbb0 0 {vddd}",
        "rda da0 da 100",
        "rdab dab0 dab 100",
        "rdb db0 db 100",
        "rdbb dbb0 dbb 100",
        "",
        "* resonator at mid-code 1000b",
        place("xres1", "kerbp_res1", res1_nets),
        "",
        "* next stage, the second resonator's sampling network",
        f".include {ROOT}/benches/next_stage.sp",
        "xload outp outn vcmi vrefp vrefn r_p1 r_p1b r_p2 r_p2b r_p1e r_p1eb r_p2e r_p2eb vdda 0 next_stage",
    ]


def probes():
    """The nodes that the tracking and sharing runs read."""
    return " ".join([f"v(xres1.{plate}{side})" for plate in "sb" for side in SIDES]
                    + ["v(vinp_s)", "v(vinn_s)"] + [f"v(r_{line})" for line in ("p1", "p2", "p1e", "p2e", "rst")])


def tracking_state(path, vddd):
    """Forcing voltages that hold one path's input network tracking, added to
    the phase generator's reset levels (phases low, inverses and rst high)."""
    sampling = {"a": ("p2", "p2e"), "b": ("p1", "p1e")}[path]
    volts = dict.fromkeys(FORCED, 0.0)
    for line in sampling:
        volts[line], volts[f"{line}b"] = vddd, -vddd
    volts["rst"], volts["rstb"] = -vddd, vddd
    return volts


def shared_state(path, early, vddd):
    """Forcing voltages for the sharing runs: the shared gate off, one path's
    input gate on, and its early gate on or off."""
    volts = dict.fromkeys(FORCED, 0.0)
    line = {"a": "p2", "b": "p1"}[path]
    volts[line], volts[f"{line}b"] = vddd, -vddd
    if early:
        volts[f"{line}e"], volts[f"{line}eb"] = vddd, -vddd
    volts["rst"], volts["rstb"] = -vddd, vddd
    volts["samp"], volts["sampb"] = -vddd, vddd
    return volts


def static_runs(network, vddd):
    """Control lines of the tracking and sharing ac runs and the capacitance read-back."""
    lines = []
    for path in ("a", "b"):
        volts = tracking_state(path, vddd)
        lines += [*(f"alter vf_{line} = {volts[line]:.4f}" for line in FORCED),
                  "op",
                  "print v(r_p1) v(r_p2) v(r_p1e) v(r_p2e) v(r_rst)",
                  f"ac lin 1 {TONE:.6e} {TONE:.6e}",
                  "let across = v(xres1.b{0}_p) - v(xres1.s{0}_p) - v(xres1.b{0}_n) + v(xres1.s{0}_n)".format(path),
                  "let ratio = across / (v(vinp_s) - v(vinn_s))",
                  f"let track_{path}_re = real(ratio)",
                  f"let track_{path}_im = imag(ratio)",
                  f"print track_{path}_re track_{path}_im"]
    for path in ("a", "b"):
        for early in (1, 0):
            volts = shared_state(path, early, vddd)
            lines += [*(f"alter vf_{line} = {volts[line]:.4f}" for line in FORCED),
                      "op",
                      f"ac lin 1 {TONE:.6e} {TONE:.6e}",
                      "let plate = (v(xres1.s{0}_p) - v(xres1.s{0}_n)) / (v(xres1.b{0}_p) - v(xres1.b{0}_n))".format(path),
                      f"let follow_{path}{early} = real(plate)",
                      f"print follow_{path}{early}"]
    lines.append("\n".join(f"print @{device}[capacitance]" for device, _, _ in network))
    return lines


def design_loads():
    """The phase-line loads of the phase generator bench, which stand for the
    switch gates of both resonators and the wiring."""
    loads = [line for line in (ROOT / "benches" / "phasegen.sp").read_text().splitlines()
             if re.match(r"^c\w+\s", line, re.I)]
    known = {*BUS, *BENCH_NETS}
    for line in loads:
        if not set(line.split()[1:3]) <= known:
            raise SimulationError(f"the phase generator bench loads a net that this bench lacks: '{line}'")
    loaded = {line.split()[1] for line in loads}
    bare = [net for net in ("samp", "sampb", "p1e", "p1eb", "p2e", "p2eb") if net not in loaded]
    if bare:
        raise SimulationError(f"benches/phasegen.sp has no load on {', '.join(bare)}")
    return loads


def timing_deck(netlist_text, settings):
    """Clock, reset, encoder, phase generator, CMFB clocks and summing-side gates on
    their design loads, to one fall of each early phase.

    The blocks are placed in the order of the res1_paths deck, so that a seed
    draws the same mismatch for them in both."""
    place = placer(netlist_text, [], PHASE_CELLS)
    stop = falling_edge(TIMED_FROM_SLOT + 1) + 2e-9
    saves = "v(p1) v(samp) v(p1e) v(p2e)"
    lines = [
        "kerbp first resonator sampling instants",
        *header(),
        "",
        *phase_lines(place),
        "",
        "* phase-line loads of both resonators, from the phase generator bench",
        *design_loads(),
        "",
        f".options {settings.options}",
        ".control",
        "set num_threads=1",
        f"save {saves}",
        f"tran {settings.max_step:.3e} {stop:.6e} 0 {settings.max_step:.3e}",
        "set filetype=binary",
        f"write timing.raw {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def network_deck(netlist_text, network, res1_ports, vddd):
    """RES1 with the phase blocks in reset, for the tracking and sharing runs and
    the capacitances, the res1_paths deck without its transient and comparators."""
    place = placer(netlist_text, res1_ports, PHASE_CELLS)
    lines = [
        "kerbp first resonator, path networks",
        *header(),
        f".include {ROOT}/spice/kerbp_res1.sp",
        "",
        *phase_lines(place),
        "",
        *resonator_lines(place),
        "",
        ".options method=gear reltol=0.0001 klu",
        ".control",
        "set num_threads=1",
        f"save {probes()}",
        *static_runs(network, vddd),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Runs

def ngspice(text, name, folder):
    """Run one deck in folder and return its log; raise on any error it reports."""
    path = Path(folder) / f"{name}.sp"
    write_spiceinit(path.parent)
    path.write_text(text)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)],
                            cwd=path.parent, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL)
    output = log.read_text(errors="replace") if log.exists() else ""
    errors = [line.strip() for line in output.splitlines() if PROBLEMS.search(line)]
    if result.returncode or errors:
        raise SimulationError(f"ngspice failed on {name}: exit {result.returncode} {errors[:3]}")
    return output


def printed(log):
    """Every 'name = number' line of the log, the last one kept for a repeated name."""
    return {name.lower(): float(value) for name, value in PRINTED.findall(log)}


def require(values, names, run):
    """The named values, each of which must be there and finite."""
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise SimulationError(f"the {run} run printed no finite {', '.join(missing[:3])}")
    return [values[name] for name in names]


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds {len(lines)} lines")
    names = lines[0].split()
    values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} is not a table of finite numbers")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


# Measurements

def instants(data, vddd, first_slot=SKEW_FROM_SLOT, least=3):
    """Each path's falls of samp and of its early phase, from their nominal
    slot ends: path B samples at the end of p1 slots and path A at the end of
    p2 slots. Both early phases must fall after samp."""
    t = data["time"]
    p1_rise = record.crossings(t, data["v(p1)"], vddd / 2)
    if p1_rise.size == 0 or int((p1_rise[0] - falling_edge(-1)) // SLOT) != FIRST_P1_SLOT:
        raise SimulationError(f"the first p1 is not in slot {FIRST_P1_SLOT}: the reset release has moved")
    samples = record.crossings(t, data["v(samp)"], vddd / 2, rising=False)
    sample_slots = np.round((samples - falling_edge(0)) / SLOT)
    samples, sample_slots = samples[sample_slots >= first_slot], sample_slots[sample_slots >= first_slot]
    lags = {}
    for path, phase in (("b", "p1e"), ("a", "p2e")):
        edges = record.crossings(t, data[f"v({phase})"], vddd / 2, rising=False)
        slots = np.round((edges - falling_edge(0)) / SLOT)
        edges, slots = edges[slots >= first_slot], slots[slots >= first_slot]
        mine = np.isin(sample_slots, slots)
        if np.count_nonzero(mine) < least or np.count_nonzero(mine) != slots.size:
            raise SimulationError(f"{np.count_nonzero(mine)} falls of samp end the {slots.size} slots of {phase} "
                                  f"after slot {first_slot}")
        ahead = edges - samples[mine]
        if np.any(ahead <= 0):
            raise SimulationError(f"{phase} falls {-1e12 * np.max(-ahead):.0f} ps before samp, "
                                  "so it sets the sampling instant")
        for name, times in (("samp", samples[mine]), (phase, edges)):
            lag = times - falling_edge(sample_slots[mine])
            if np.any(np.abs(lag - np.median(lag)) > 20e-12):
                raise SimulationError(f"{name} falls {1e12 * np.ptp(lag):.0f} ps apart from one {phase} slot to the next")
            lags[path, "early" if name == phase else "samp"] = np.mean(lag)
    return lags


def check_tracking(log, vddd):
    """Raise unless each tracking run held its path's input network tracking."""
    states = re.findall(r"^v\(r_(\w+)\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    for run, path in enumerate(("a", "b")):
        level = {name: float(value) for name, value in states[5 * run:5 * run + 5]}
        tracking, held = ("p2", "p1") if path == "a" else ("p1", "p2")
        if len(level) != 5 or min(level[tracking], level[f"{tracking}e"]) < 0.9 * vddd \
                or max(level[held], level[f"{held}e"], level["rst"]) > 0.1 * vddd:
            raise SimulationError(f"path {path.upper()} was not held tracking in its ac run: {level}")


def path_figures(values, network, lags):
    """Path B against path A from the printed ac results and capacitances and
    the edge lags of a transient."""
    for path in ("a", "b"):
        if f"track_{path}_re" not in values:
            raise SimulationError(f"the tracking run of path {path.upper()} printed no result")
    missing = [device for device, _, _ in network if f"@{device}[capacitance]" not in values]
    if missing:
        raise SimulationError(f"ngspice printed no capacitance for {len(missing)} devices, first {missing[0]}")
    caps = {device: values[f"@{device}[capacitance]"] for device, _, _ in network}
    figures = {"caps": caps}
    replica = sampling_capacitance(network, caps, "a", MID_CODE)
    trimmed = {code: sampling_capacitance(network, caps, "b", code) for code in (0b0000, MID_CODE, 0b1111)}
    ratio = trimmed[MID_CODE] / replica - 1
    lsb = (trimmed[0b1111] - trimmed[0b0000]) / 15 / replica
    reach = {code: (trimmed[code] - trimmed[MID_CODE]) / replica for code in (0b0000, 0b1111)}

    # Input transfer of each path
    track = {path: complex(values[f"track_{path}_re"], values[f"track_{path}_im"]) for path in ("a", "b")}
    tracking_diff = -np.angle(track["b"] / track["a"]) / OMEGA
    attenuation = abs(track["b"] / track["a"]) - 1

    # Sampling instants
    # The plate and vs float together from the fall of samp until the early
    # gate opens, and vs then leaves with its share of the charge, so each
    # path samples at a weighted mean of the two edges. The share is the
    # part of the floating node's capacitance that the early gate takes away.
    for key in ("follow_a1", "follow_a0", "follow_b1", "follow_b0"):
        if key not in values:
            raise SimulationError(f"the sharing run printed no {key}")
    share = {path: 1 - values[f"follow_{path}1"] / values[f"follow_{path}0"] for path in ("a", "b")}
    if not all(0 <= value < 0.5 for value in share.values()):
        raise SimulationError(f"the early gates take an implausible share of the sampled charge: {share}")
    sampled = {path: (1 - share[path]) * lags[path, "samp"] + share[path] * lags[path, "early"] for path in ("a", "b")}
    sampling_skew = sampled["b"] - sampled["a"]
    delay_diff = tracking_diff - sampling_skew
    gain_diff = (1 + ratio) * (1 + attenuation) - 1

    # Mismatch along the trim's direction
    leak = 1 - spectrum.linear_stf(TONE)
    direction = leak / abs(leak)
    mismatch = ratio * leak + attenuation - 1j * OMEGA * delay_diff
    per_second = OMEGA * direction.imag
    along = -(mismatch * np.conj(direction)).real / per_second
    to_seconds = abs(leak) / per_second

    figures.update(replica=replica, trimmed=trimmed, ratio=ratio, lsb=lsb, reach=reach, track=track,
                   tracking_diff=tracking_diff, attenuation=attenuation, share=share, sampled=sampled,
                   sampling_skew=sampling_skew, delay_diff=delay_diff, gain_diff=gain_diff, mismatch=mismatch,
                   along=along, to_seconds=to_seconds)
    return figures


# OTAs

def ota_bench():
    """The circuit of the OTA loop-gain bench, as its deck builds it."""
    text = (ROOT / "benches" / "ota_ac.sp").read_text()
    if ".control" not in text:
        raise SimulationError("benches/ota_ac.sp has no .control section")
    return text.split(".control")[0].splitlines()[1:]


def step_circuit(lines):
    """The bench circuit with a step source between each array and the bottom
    plates of its transferring Cs pair, and the servo inductors made resistors.
    The step moves each OTA's output by about STEP_V.

    The step sits on the array side of the plate net, so only the capacitors
    see it: the switches on that net would clamp a bottom plate driven 2.65 V
    beyond its reference. The inductors are not kept, because at the
    transient's first femtosecond steps 1 TH swamps the matrix: the summing
    nodes jump by 0.5 V at t = 0 and the run often stops on a time step too
    small. Each servo reaches only gates and capacitors, so 100 Mohm holds
    nearly the same operating point (at tt the summing nodes sit 0.08 mV lower
    and the outputs 0.3 mV higher), and over a 20 ns step it moves the output
    by less than 0.1 mV.
    """
    circuit = []
    servos = 0
    stepped = set()
    for line in lines:
        array = re.match(r"^xcaps_(\d)\s", line, re.I)
        servo = re.match(r"^l(\w+)\s+(\S+)\s+(\S+)\s+1t\s*$", line, re.I)
        if servo:
            circuit.append(f"r{servo[1]} {servo[2]} {servo[3]} 100meg")
            servos += 1
        elif array and int(array[1]) in TRANSFER_PLATES:
            number = int(array[1])
            words = line.split()
            for position, sign in zip(TRANSFER_PLATES[number], ("", "-")):
                plate = words[1 + position]
                words[1 + position] = f"{plate}_stepped"
                circuit.append(f"vst_{plate} {plate}_stepped {plate} pwl(0 0 {{tstep0}} 0 {{tstep0 + tedge}} "
                               f"{{{sign}ast{number}}} {{tstep1}} {{{sign}ast{number}}} {{tstep1 + tedge}} 0)")
            circuit.append(" ".join(words))
            stepped.add(number)
        else:
            circuit.append(line)
    if servos != 3 * len(OTAS):
        raise SimulationError(f"benches/ota_ac.sp has {servos} servo inductors of 1 TH, {3 * len(OTAS)} expected")
    if stepped != set(OTAS):
        raise SimulationError(f"benches/ota_ac.sp places the arrays of {sorted(stepped)}, not of every OTA")
    # both plates move, so the pair steps by twice ast
    steps = [f".param ast{number}={STEP_V / 2 * STORAGE_OVER_SAMPLING[number]:.6f}" for number in OTAS]
    return [f".param tstep0={STEP_AT[0]:.4e} tstep1={STEP_AT[1]:.4e} tedge={STEP_EDGE:.4e}", *steps, *circuit]


def poly_resistors(lines, netlist_text):
    """Instance paths of the kit's poly resistors that the circuit reaches."""
    cells = subcircuits(netlist_text)
    found = []

    def walk(prefix, body):
        for line in body:
            if not line.lower().startswith("x"):
                continue
            name, _, model = instance(line)
            if POLY.match(model):
                found.append(prefix + name)
            elif model in cells:
                walk(f"{prefix}{name}.", cells[model][1])

    walk("", logical_lines("\n".join(lines)))
    return found


def ota_deck(lines):
    # Keep the default solver: KLU breaks .noise.
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    probes = []
    for number in OTAS:
        probes.append(f"bheld{number} held{number} 0 v=v(cao{number})-v(cas{number})-v(cbo{number})+v(cbs{number})")
        control += [
            f"* OTA{number} differential loop, voltage injection",
            f"alter vzdp{number} acmag=0.5", f"alter vzdp{number} acphase=0",
            f"alter vzdn{number} acmag=0.5", f"alter vzdn{number} acphase=180",
            "ac dec 24 10 10g",
            f"let drive = v(ip{number}) - v(in{number})",
            f"let back = -(v(sp{number}) - v(sn{number})) / drive",
            f"let forward = (v(outp{number}) - v(outn{number})) / drive",
            "let back_re = real(back)", "let back_im = imag(back)",
            "let forward_re = real(forward)", "let forward_im = imag(forward)",
            f"wrdata ota{number}_voltage.txt back_re back_im forward_re forward_im",
            f"alter vzdp{number} acmag=0", f"alter vzdn{number} acmag=0",
            f"* OTA{number} differential loop, current injection",
            f"alter izdp{number} acmag=0.5", f"alter izdp{number} acphase=0",
            f"alter izdn{number} acmag=0.5", f"alter izdn{number} acphase=180",
            "ac dec 24 10 10g",
            f"let returned = i(vzdp{number}) - i(vzdn{number})",
            "let returned_re = real(returned)", "let returned_im = imag(returned)",
            f"wrdata ota{number}_current.txt returned_re returned_im",
            f"alter izdp{number} acmag=0", f"alter izdn{number} acmag=0",
        ]
        # each noise run makes a spectrum plot and then a totals plot
        for name, output in (("output", f"v(outp{number},outn{number})"), ("held", f"v(held{number})"),
                             ("summing", f"v(sp{number},sn{number})")):
            control += [
                f"* OTA{number} {name} noise",
                f"noise {output} vzdp{number} dec 20 {NOISE_FROM:.3e} {NOISE_TO:.3e} 1",
                "set filetype=binary",
                f"write ota{number}_{name}_noise.raw",
                "setplot previous",
                f"wrdata ota{number}_{name}_spectrum.txt onoise_spectrum",
            ]
        control += [
            f"noise v(outp{number},outn{number}) vzdp{number} lin 21 {BAND[0]:.6e} {BAND[1]:.6e}",
            f"let band_noise_{number} = onoise_total",
            f"print band_noise_{number}",
        ]
    return "\n".join(["kerbp OTAs in their resonators' transfer configuration", *header(), *lines,
                      "* storage-pair voltage of each transferring path, output plate less summing plate",
                      *probes, ".control", *control, ".endc", ".end"]) + "\n"


def step_deck(lines):
    saves = " ".join(f"v(outp{number}) v(outn{number})" for number in OTAS)
    control = ["set num_threads=1", f"save {saves}", f"tran 20p {STEP_STOP:.4e} 0 20p", "set filetype=binary",
               f"write ota_step.raw {saves}"]
    return "\n".join(["kerbp OTAs in their resonators' transfer configuration, largest transfer step",
                      *header(), *step_circuit(lines), ".control", *control, ".endc", ".end"]) + "\n"


def loop_figures(folder, number):
    """DC gain, low-frequency loop gain, unity-gain frequency and phase margin of
    one OTA's differential loop, by double injection."""
    voltage = read_table(Path(folder) / f"ota{number}_voltage.txt")
    current = read_table(Path(folder) / f"ota{number}_current.txt")
    frequency = voltage["frequency"]
    if not np.allclose(frequency, current["frequency"]):
        raise SimulationError(f"OTA{number}: the two injection runs have different frequencies")
    back = voltage["back_re"] + 1j * voltage["back_im"]
    forward = voltage["forward_re"] + 1j * voltage["forward_im"]
    returned = current["returned_re"] + 1j * current["returned_im"]
    loop = (back * (returned / (1 - returned)) - 1) / (back + returned / (1 - returned) + 2)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if below.size == 0:
        raise SimulationError(f"OTA{number}: the loop gain never falls through 1")
    k = below[0]
    fraction = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    unity = np.exp(np.log(frequency[k]) + fraction * np.log(frequency[k + 1] / frequency[k]))
    margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
    return {"gain": abs(forward[0]), "loop_gain": magnitude[0], "unity_hz": unity, "phase_margin_deg": margin}


def noise_figures(folder, number, poly, name="output"):
    """Integrated noise of one OTA's transfer configuration at one output, with
    the traps of the kit's noise models checked; also every device's part."""
    data = rawfile.read(Path(folder) / f"ota{number}_{name}_noise.raw")
    totals = {re.sub(r"^v\((.*)\)$", r"\1", name): float(values[0]) for name, values in data.items()}
    total = totals.get("onoise_total")
    if total is None or not np.isfinite(total) or total <= 0:
        raise SimulationError(f"OTA{number}: the {name} noise is {total}, not a positive number")
    parts = {key: value for key, value in totals.items() if key.startswith("onoise_total.") or key.startswith("onoise_total_")}
    bad = {key: value for key, value in parts.items() if not np.isfinite(value) or value < 0}
    if bad:
        raise SimulationError(f"OTA{number}: noise contributions that are negative or not finite: {list(bad.items())[:3]}")
    for path in poly:
        own = [value for key, value in parts.items() if key.startswith(f"onoise_total_r.{path}.")]
        if not own or max(own) <= 0:
            raise SimulationError(f"OTA{number}: the poly resistor {path} makes no noise ({len(own)} entries)")
    resistors = {path: max(value for key, value in parts.items() if key.startswith(f"onoise_total_r.{path}."))
                 for path in poly}
    return total, resistors, parts


def white_noise(frequency, density):
    """White and flicker parts of a noise density (V/sqrt(Hz)), integrated to rms.

    The clocked circuit samples the noise once a transfer, and what lies near
    DC stays near DC and never reaches the fs/4 channel. Below fs/4 the white
    part is the density capped at its value at fs/4, and the excess is flicker.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 10 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise SimulationError("a noise spectrum needs ten or more rising frequencies with a density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise SimulationError("a noise spectrum holds a negative or non-finite density")
    if not frequency[0] < spectrum.FS / 4 < frequency[-1]:
        raise SimulationError("a noise spectrum must span fs/4")
    power = density ** 2
    corner = np.interp(np.log(spectrum.FS / 4), np.log(frequency), power)
    white = np.where(frequency < spectrum.FS / 4, np.minimum(power, corner), power)
    total = np.trapezoid(power, frequency)
    kept = np.trapezoid(white, frequency)
    return float(np.sqrt(kept)), float(np.sqrt(total - kept))


def noise_spectrum(folder, number, name):
    table = read_table(Path(folder) / f"ota{number}_{name}_spectrum.txt")
    if "onoise_spectrum" not in table:
        raise SimulationError(f"OTA{number}: the {name} noise spectrum has no onoise_spectrum column")
    return table["frequency"], table["onoise_spectrum"]


def feedback_factor(folder, number, at=1e6):
    """Capacitive feedback factor of one OTA's transfer configuration, the
    summing-node swing over the output swing in the voltage-injection run."""
    voltage = read_table(Path(folder) / f"ota{number}_voltage.txt")
    back = voltage["back_re"] + 1j * voltage["back_im"]
    forward = voltage["forward_re"] + 1j * voltage["forward_im"]
    k = int(np.argmin(np.abs(np.log(voltage["frequency"] / at))))
    beta = abs(back[k] / forward[k])
    if not 0.2 < beta < 1:
        raise SimulationError(f"OTA{number}: a feedback factor of {beta:.3f} at {at:.0e} Hz")
    return beta


def contributors(parts, count=10):
    """The largest devices of a noise run, (device, rms) biggest first. Each
    device's total is the entry without a source suffix (id, 1overf, ...)."""
    devices = {}
    for key, value in parts.items():
        name = key.removeprefix("onoise_total.").removeprefix("onoise_total_")
        if re.search(r"\.(id|1overf|ig[bds]|rb\w*|rd|rs|rg)$", name):
            continue
        name = re.sub(r"^[a-z]\.", "", name)
        devices[re.sub(r"\.m?sky130_fd_pr__\w+$", "", name)] = value
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    return [(device, float(value)) for device, value in ranked[:count]]


def step_slew(data, number):
    """Differential slope of one OTA from 30 to 70% of each transfer step, and the steps.

    The OTA slews there: at tt a step of 1.3 V in place of 1.06 V raises the
    rising slope by 1.5% (OTA1) and 2.3% (OTA2). A slow OTA may not finish
    its step in the window, and its slope is still its slew. An OTA whose
    output does not follow the steps (less than 0.2 of the drive, or both
    the same way) gets the most it moved over the window as its slew rate,
    so that the model shows what such an OTA does to the loop. A step larger
    than the drive means a wrong deck and stops the run.
    """
    t = data["time"]
    y = data[f"v(outp{number})"] - data[f"v(outn{number})"]
    windows = list(zip(STEP_AT, (*STEP_AT[1:], STEP_STOP)))
    steps = []
    for start, end in windows:
        before = record.sample(t, y, [start - 0.1e-9])[0]
        after = record.sample(t, y, [end - 0.1e-9])[0]
        steps.append((before, after - before))
    changes = [change for _, change in steps]
    for change in changes:
        if abs(change) > 1.2 * STEP_V:
            raise SimulationError(f"OTA{number}: a transfer step moved the output by {change:.3f} V, "
                                  f"more than {1.2 * STEP_V:.2f} V")
    if min(map(abs, changes)) < 0.2 * STEP_V or changes[0] * changes[1] > 0:
        rate = max(map(abs, changes)) / (STEP_AT[1] - STEP_AT[0])
        return {"rise": rate, "fall": rate}, changes

    slopes = {}
    for (start, end), (before, change) in zip(windows, steps):
        times = []
        for fraction in (0.3, 0.7):
            crossing = record.crossings(t, y, before + fraction * change, rising=change > 0)
            crossing = crossing[(crossing > start) & (crossing < end)]
            if crossing.size == 0:
                raise SimulationError(f"OTA{number}: the step from {start * 1e9:.0f} ns never reaches {fraction:.0%}")
            times.append(crossing[0])
        slopes["rise" if change > 0 else "fall"] = 0.4 * abs(change) / (times[1] - times[0])
    return slopes, changes


def ota(folder):
    """Figures of both OTAs in their resonators' transfer configuration.

    gain, loop_gain (V/V), unity_hz (Hz), phase_margin_deg, slew_v_per_s (the
    smaller of rising and falling), and the noise (differential, V rms) for
    each of "ota1" and "ota2": noise_v_rms at the output, held_v_rms across
    the storage pair, summing_v_rms at the summing nodes, each without its
    flicker part below fs/4 (the _flicker_v_rms figures), noise_in_band_v_rms
    (output, fs/4 +-100 kHz), beta (capacitive feedback factor) and
    carried_v_rms, the error that the summing node's own capacitance carries
    into the next transfer. The noise comes from .noise, an estimate for the
    clocked circuit.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = ota_bench()
    poly = poly_resistors(lines, netlist_text)
    values = printed(ngspice(ota_deck(lines), "ota", folder))
    ngspice(step_deck(lines), "ota_step", folder)
    steps = rawfile.read(folder / "ota_step.raw")
    figures = {}
    for number in OTAS:
        loop = loop_figures(folder, number)
        total, resistors, _ = noise_figures(folder, number, poly)
        white, flicker = white_noise(*noise_spectrum(folder, number, "output"))
        held_total, _, held_parts = noise_figures(folder, number, poly, "held")
        held, held_flicker = white_noise(*noise_spectrum(folder, number, "held"))
        summing, summing_flicker = white_noise(*noise_spectrum(folder, number, "summing"))
        beta = feedback_factor(folder, number)
        parasitic = 1 / beta - 1 - 1 / STORAGE_OVER_SAMPLING[number]
        (in_band,) = require(values, [f"band_noise_{number}"], "in-band noise")
        if in_band <= 0:
            raise SimulationError(f"OTA{number}: the in-band noise is {in_band}")
        slopes, moved = step_slew(steps, number)
        figures[f"ota{number}"] = {
            "gain": loop["gain"],
            "loop_gain": loop["loop_gain"],
            "unity_hz": loop["unity_hz"],
            "phase_margin_deg": loop["phase_margin_deg"],
            "slew_v_per_s": min(slopes.values()),
            "noise_v_rms": white,
            "noise_flicker_v_rms": flicker,
            "noise_total_v_rms": total,
            "noise_in_band_v_rms": in_band,
            "held_v_rms": held,
            "held_flicker_v_rms": held_flicker,
            "held_total_v_rms": held_total,
            "summing_v_rms": summing,
            "summing_flicker_v_rms": summing_flicker,
            "beta": beta,
            "parasitic_over_storage": parasitic,
            "carried_v_rms": max(parasitic, 0.0) * summing,
            "slew_rise_v_per_s": slopes["rise"],
            "slew_fall_v_per_s": slopes["fall"],
            "step_v": max(abs(change) for change in moved),
            "noise_poly_v_rms": float(np.sqrt(sum(value ** 2 for value in resistors.values()))),
        }
        figures[f"ota{number}"]["held_contributors"] = contributors(held_parts)
    return figures


# First resonator paths

def trim_weights(network, caps):
    """Path B's sampling capacitance added by each trim group, bit 0 first.

    The groups go to the bottom plate or to VCM, so the capacitance is the
    sum of the 0000b value and the weights of the bits that are set. Every
    code is checked against that sum.
    """
    zero = sampling_capacitance(network, caps, "b", 0)
    weights = [sampling_capacitance(network, caps, "b", 1 << bit) - zero for bit in range(4)]
    for code in range(16):
        summed = zero + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        solved = sampling_capacitance(network, caps, "b", code)
        if abs(solved - summed) > 1e-6 * abs(weights[0]):
            raise SimulationError(f"code {code:04b} gives {solved:.6e} F where its groups add to {summed:.6e} F")
    return weights


def paths(folder, settings=FAST):
    """Path A and path B of RES1 on this run's mismatch draw, at mid-code.

    cs_a, cs_b, trim_w3 to trim_w0 (F, each trim group's weight), ch_a, ch_b
    (F), tau_a, tau_b (s), track_gain_a, track_gain_b, delay_a, delay_b (s
    from the nominal slot end), reach_low_lsb and reach_high_lsb (codes 0000b
    and 1111b from mid-code, in average steps), mismatch_trim_reach (the
    mismatch along the trim's direction against the reach of the end code on
    its side, so the end codes are -1 and +1), and the path figures of
    res1_paths in their printed units.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    network, res1_ports = array_network(netlist_text)

    # Simulate the instants, then the networks
    ngspice(timing_deck(netlist_text, settings), "timing", folder)
    lags = instants(rawfile.read(folder / "timing.raw"), vddd, first_slot=TIMED_FROM_SLOT, least=1)
    log = ngspice(network_deck(netlist_text, network, res1_ports, vddd), "network", folder)
    check_tracking(log, vddd)
    values = printed(log)
    result = path_figures(values, network, lags)

    caps = result["caps"]
    track = result["track"]
    lsb = result["lsb"]
    weights = trim_weights(network, caps)
    reach = result["reach"]
    needed = result["along"] / result["to_seconds"]
    end = reach[0b0000] if needed < 0 else reach[0b1111]
    return {
        "cs_a": result["replica"],
        "cs_b": result["trimmed"][MID_CODE],
        **{f"trim_w{bit}": weights[bit] for bit in range(4)},
        "reach_low_lsb": reach[0b0000] / lsb if lsb > 0 else float("nan"),
        "reach_high_lsb": reach[0b1111] / lsb if lsb > 0 else float("nan"),
        "mismatch_trim_reach": needed / abs(end) if abs(end) > 0 else float("nan"),
        "ch_a": storage_capacitance(network, caps, "a"),
        "ch_b": storage_capacitance(network, caps, "b"),
        "tau_a": -np.angle(track["a"]) / OMEGA,
        "tau_b": -np.angle(track["b"]) / OMEGA,
        "track_gain_a": abs(track["a"]),
        "track_gain_b": abs(track["b"]),
        "delay_a": result["sampled"]["a"],
        "delay_b": result["sampled"]["b"],
        "share_a": result["share"]["a"],
        "share_b": result["share"]["b"],
        "skew_ps": 1e12 * result["sampling_skew"],
        "samp_skew_ps": 1e12 * (lags["b", "samp"] - lags["a", "samp"]),
        "early_skew_ps": 1e12 * (lags["b", "early"] - lags["a", "early"]),
        "tracking_diff_ps": 1e12 * result["tracking_diff"],
        "delay_diff_ps": 1e12 * result["delay_diff"],
        "gain_diff_pct": 100 * result["gain_diff"],
        "cs_ratio_pct": 100 * result["ratio"],
        "trim_lsb_ps": 1e12 * lsb * result["to_seconds"],
        "mismatch_trim_ps": 1e12 * result["along"],
        "mismatch_trim_lsb": result["along"] / (lsb * result["to_seconds"]) if lsb > 0 else float("nan"),
        "image_before_dbc": 20 * np.log10(abs(result["mismatch"]) / 2),
    }


# Comparator offsets

ELEMENT = re.compile(r"^[a-z]\w*\s", re.I)
SHARED_NODES = {"0", "gnd", "vddd"}


def offset_deck(text, names=("a", "b")):
    """The comparator offset bench with its circuit and its search made once
    for each name, so that every comparator takes its own mismatch draw.
    Elements on shared nodes alone are kept once, and the local nodes and the
    measured names get the suffix _NAME."""
    lines = text.splitlines()
    try:
        start, end = lines.index(".control"), lines.index(".endc")
        tran = next(index for index in range(start, end) if lines[index].split()[:1] == ["tran"])
    except (ValueError, StopIteration):
        raise SimulationError("benches/comparator_offset.sp has no .control section with a tran line") from None
    circuit = lines[1:start]
    local = set()
    for line in circuit:
        if ELEMENT.match(line) and not line.lower().startswith("x"):
            local |= {node.lower() for node in line.split()[1:3]}
        elif line.lower().startswith("x"):
            local |= {node.lower() for node in line.split()[1:-1] if "=" not in node}
    local -= SHARED_NODES
    measured = set(re.findall(r"^\s*(?:meas\s+tran|let)\s+(\w+)", "\n".join(lines[tran + 1:end]), re.M | re.I))
    if not local or "offset_mv" not in measured:
        raise SimulationError("benches/comparator_offset.sp has no local nodes or no offset_mv")

    def renamed(line, name, words):
        pattern = re.compile(r"(?<![\w.])(" + "|".join(map(re.escape, sorted(words, key=len, reverse=True)))
                             + r")(?![\w.])", re.I)
        return pattern.sub(lambda match: f"{match[1]}_{name}", line)

    deck = [lines[0], *header()]
    for line in circuit:
        if ELEMENT.match(line) and set(re.findall(r"[\w.]+", line.lower())) & local:
            first, rest = line.split(None, 1)
            deck += [f"{first}_{name} {renamed(rest, name, local)}" for name in names]
        else:
            deck.append(line)
    deck.append(".control")
    for line in lines[start + 1:tran + 1]:
        if line.split()[:1] == ["save"]:
            line = "save " + " ".join(renamed(" ".join(line.split()[1:]), name, local) for name in names)
        deck.append(line)
    for name in names:
        deck += [renamed(line, name, local | measured) for line in lines[tran + 1:end]]
    deck += lines[end:]
    return "\n".join(deck) + "\n"


def comparator_offsets(folder):
    """Trip point of each path's comparator on this run's mismatch draw, in V
    of differential input (inp - inn), by the search of comparator_offset."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches" / "comparator_offset.sp").read_text()
    values = printed(ngspice(offset_deck(text), "comparator_offset", folder))
    trips = require(values, ["offset_mv_a", "offset_mv_b"], "comparator offset")
    return {"a": 1e-3 * trips[0], "b": 1e-3 * trips[1]}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reference", action="store_true",
                        help="time the phases with gear, reltol 1e-5 and a 2 ps step bound")
    args = parser.parse_args()
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            sys.exit(f"blocksim: {key} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    sample = os.environ.get("SIGNOFF_SEED") or "none"
    print(f"blocksim: {os.environ['SIGNOFF_CORNER']}, sample {sample}", flush=True)
    try:
        started = cpu_seconds()
        figures = ota(folder / "ota")
        ota_cpu = cpu_seconds() - started
        for name, values in figures.items():
            for key, value in values.items():
                if key == "held_contributors":
                    for device, part in value:
                        print(f"blocksim: {name} held noise, {device}: {1e6 * part:.1f} uV")
                else:
                    print(f"{name}_{key} = {value:.6g}")
        print(f"ota_cpu_s = {ota_cpu:.2f}", flush=True)
        started = cpu_seconds()
        figures = paths(folder / "paths", REFERENCE if args.reference else FAST)
        paths_cpu = cpu_seconds() - started
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        print(f"paths_cpu_s = {paths_cpu:.2f}")
    except (SimulationError, rawfile.RawError, spectrum.RecordError) as error:
        sys.exit(f"blocksim: {error}")


if __name__ == "__main__":
    main()
