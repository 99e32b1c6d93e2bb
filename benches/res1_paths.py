#!/usr/bin/env python3
"""kerbp first resonator, path A against path B"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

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

SEARCH_PERIOD = 10e-9
SEARCH_START = 10e-9
SEARCH_DECISIONS = 24
SEARCH_STEP = 11e-3
SEARCH_DECAY = 0.78
SEARCH_WINDOW = 2.4e-9
SEARCH_CAP = 1e-12
SEARCH_TAIL = 8

DIVIDER = ("k{side}1", "m{side}")
GROUPS = ("g{side}3", "g{side}2", "g{side}1", "g{side}0")
SIDES = ("a_p", "a_n", "b_p", "b_n")
MID_CODE = 0b1000
FORCED = ("p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb", "rst", "rstb", "samp", "sampb")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.I)
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", re.I)
SHORT = 1e3
PRINTED = re.compile(r"^\s*(@?[\w.\[\]@]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def say(text):
    print(f"res1_paths: {text}", flush=True)


def fail(text):
    sys.exit(f"res1_paths: {text}")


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
            fail(f"subcircuit {name} has no .ends")
    fail(f"subcircuit {name} is not in the netlist")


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
                fail(f"can't read the resistor line '{line}'")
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
        fail(f"kerbp_res1 places kerbp_res1_caps {len(placed)} times, not once")
    array, nodes, _ = instance(placed[0])
    if len(nodes) != len(caps_ports):
        fail(f"kerbp_res1 gives kerbp_res1_caps {len(nodes)} nodes for {len(caps_ports)} ports")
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
                fail(f"no capacitor of the array reaches {node}")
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


# Deck

def wire(name, cell, ports, nets, known):
    """An instance line that ties each port to the net of its name, or to nets[port]."""
    wired = []
    for port in ports:
        net = nets.get(port, port)
        if net not in known:
            fail(f"{name}: {cell} has a port {port} that this bench does not drive")
        wired.append(net)
    return f"{name} {' '.join(wired)} {cell}"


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


def deck(netlist_text, network, res1_ports, vddd, stop, settings):
    ports = {cell: subcircuit(netlist_text, cell)[0]
             for cell in ("kerbp_encoder", "kerbp_phasegen", "kerbp_cmclk", "kerbp_sgate", "kerbp_bias", "kerbp_comparator")}
    ports["kerbp_res1"] = res1_ports
    bus = ("p1 p1b p2 p2b p1e p1eb p2e p2eb p1x1 p1x1b p1ix1 p1ix1b p2x2 p2x2b p2ix2 p2ix2b rst rstb samp sampb "
           "c1 c1b c2 c2b p1x1s p1x1sb p1ix1s p1ix1sb p2x2s p2x2sb p2ix2s p2ix2sb ca cb clkout").split()
    known = {*bus, *(f"r_{line}" for line in FORCED), "0", "vdda", "vddd", "clk", "rst_n", "ga", "gb", "x1",
             "ix1", "x2", "ix2", "run", "vinp", "vinn", "outp", "outn", "da", "dab", "db", "dbb", "vrefp",
             "vrefn", "vcm", "vcmi", "ibias", "ibn1", "ibn2", "cka", "ckb", "cmpa_p", "cmpa_n", "cmpb_p",
             "cmpb_n", "qa", "qab", "qb", "qbb"}
    grounds = {"vss": "0"}

    def place(name, cell, nets=None):
        return wire(name, cell, ports[cell], known=known, nets=grounds | (nets or {}))

    res1_nets = {"trim3": "vddd", "trim2": "0", "trim1": "0", "trim0": "0", "ibn": "ibn1",
                 **{line: f"r_{line}" for line in FORCED}}
    tau = SEARCH_PERIOD / -np.log(SEARCH_DECAY)
    window_start = SEARCH_START + SEARCH_PERIOD / 2 + 0.5e-9
    current = SEARCH_STEP * SEARCH_CAP / SEARCH_WINDOW
    saves = "v(p1) v(p1e) v(p2e) v(samp) v(cka) v(qa) v(qb) v(offa) v(offb)"
    probes = " ".join([f"v(xres1.{plate}{side})" for plate in "sb" for side in SIDES]
                      + ["v(vinp_s)", "v(vinn_s)"] + [f"v(r_{line})" for line in ("p1", "p2", "p1e", "p2e", "rst")])
    array_prints = "\n".join(f"print @{device}[capacitance]" for device, _, _ in network)
    tracking = []
    for path in ("a", "b"):
        volts = tracking_state(path, vddd)
        tracking += [*(f"alter vf_{line} = {volts[line]:.4f}" for line in FORCED),
                     "op",
                     f"print v(r_p1) v(r_p2) v(r_p1e) v(r_p2e) v(r_rst)",
                     f"ac lin 1 {TONE:.6e} {TONE:.6e}",
                     "let across = v(xres1.b{0}_p) - v(xres1.s{0}_p) - v(xres1.b{0}_n) + v(xres1.s{0}_n)".format(path),
                     "let ratio = across / (v(vinp_s) - v(vinn_s))",
                     f"let track_{path}_re = real(ratio)",
                     f"let track_{path}_im = imag(ratio)",
                     f"print track_{path}_re track_{path}_im"]
    for path in ("a", "b"):
        for early in (1, 0):
            volts = shared_state(path, early, vddd)
            tracking += [*(f"alter vf_{line} = {volts[line]:.4f}" for line in FORCED),
                         "op",
                         f"ac lin 1 {TONE:.6e} {TONE:.6e}",
                         "let plate = (v(xres1.s{0}_p) - v(xres1.s{0}_n)) / (v(xres1.b{0}_p) - v(xres1.b{0}_n))".format(path),
                         f"let follow_{path}{early} = real(plate)",
                         f"print follow_{path}{early}"]
    lines = [
        "kerbp first resonator, path A against path B",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/kerbp_res1.sp",
        "",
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
        "",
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
        "",
        "* comparator offsets by a search whose step shrinks each decision",
        "* The comparators have a clock of their own, low at the operating point,",
        "* because a latch that evaluates a balanced input there stops the",
        "* operating point. The input moves only while the clock is low.",
        f"vck cks 0 pulse(0 {{vddd}} {SEARCH_START:.4e} {EDGE:.4e} {EDGE:.4e} {SEARCH_PERIOD / 2 - EDGE:.4e} {SEARCH_PERIOD:.4e})",
        "rcka cks cka 50",
        "rckb cks ckb 50",
        f"vgate gate 0 pulse(0 1 {window_start:.4e} {EDGE:.4e} {EDGE:.4e} {SEARCH_WINDOW - EDGE:.4e} {SEARCH_PERIOD:.4e})",
        f"bstepa 0 offa i=-{current:.6e}*exp(-(time-{window_start:.6e})/{tau:.6e})*tanh(40*(v(qa)-v(qab)))*v(gate)",
        f"bstepb 0 offb i=-{current:.6e}*exp(-(time-{window_start:.6e})/{tau:.6e})*tanh(40*(v(qb)-v(qbb)))*v(gate)",
        f"cstepa offa 0 {SEARCH_CAP:.3e}",
        f"cstepb offb 0 {SEARCH_CAP:.3e}",
        "rholda offa 0 1e12",
        "rholdb offb 0 1e12",
        "bina_p ina_p 0 v=0.8+v(offa)/2",
        "bina_n ina_n 0 v=0.8-v(offa)/2",
        "binb_p inb_p 0 v=0.8+v(offb)/2",
        "binb_n inb_n 0 v=0.8-v(offb)/2",
        "rcmpa_p ina_p cmpa_p 1k",
        "rcmpa_n ina_n cmpa_n 1k",
        "rcmpb_p inb_p cmpb_p 1k",
        "rcmpb_n inb_n cmpb_n 1k",
        "ccmpa_p cmpa_p 0 0.5p",
        "ccmpa_n cmpa_n 0 0.5p",
        "ccmpb_p cmpb_p 0 0.5p",
        "ccmpb_n cmpb_n 0 0.5p",
        place("xcmpa", "kerbp_comparator", {"inp": "cmpa_p", "inn": "cmpa_n", "clk": "cka", "q": "qa", "qb": "qab"}),
        place("xcmpb", "kerbp_comparator", {"inp": "cmpb_p", "inn": "cmpb_n", "clk": "ckb", "q": "qb", "qb": "qbb"}),
        "cqa qa 0 10f",
        "cqab qab 0 10f",
        "cqb qb 0 10f",
        "cqbb qbb 0 10f",
        "",
        f".options method=gear reltol={settings.reltol:g} klu",
        ".control",
        "set num_threads=1",
        f"save {saves} {probes}",
        f"tran 20p {stop:.6e} 0 {settings.max_step:.3e}",
        "set filetype=binary",
        f"write paths.raw {saves}",
        *tracking,
        array_prints,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"




# Run

def ngspice(text, name):
    path = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.sp"
    write_spiceinit(path.parent)
    path.write_text(text)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)],
                            cwd=path.parent, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL)
    output = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if result.returncode or errors:
        fail(f"ngspice failed on {name}: exit {result.returncode} {errors[:3]}")
    return output


def printed(log):
    """Every 'name = number' line of the log, the last one kept for a repeated name."""
    return {name.lower(): float(value) for name, value in PRINTED.findall(log)}


def children_minutes():
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


# Measurements

def instants(data, vddd):
    """Each path's falls of samp and of its early phase, from their nominal
    slot ends: path B samples at the end of p1 slots and path A at the end of
    p2 slots. Both early phases must fall after samp."""
    t = data["time"]
    p1_rise = record.crossings(t, data["v(p1)"], vddd / 2)
    if p1_rise.size == 0 or int((p1_rise[0] - falling_edge(-1)) // SLOT) != FIRST_P1_SLOT:
        fail(f"the first p1 is not in slot {FIRST_P1_SLOT}: the reset release has moved")
    samples = record.crossings(t, data["v(samp)"], vddd / 2, rising=False)
    samples = samples[samples > falling_edge(SKEW_FROM_SLOT - 1)]
    sample_slots = np.round((samples - falling_edge(0)) / SLOT)
    lags = {}
    for path, phase in (("b", "p1e"), ("a", "p2e")):
        edges = record.crossings(t, data[f"v({phase})"], vddd / 2, rising=False)
        edges = edges[edges > falling_edge(SKEW_FROM_SLOT - 1)]
        slots = np.round((edges - falling_edge(0)) / SLOT)
        mine = np.isin(sample_slots, slots)
        if np.count_nonzero(mine) < 3 or np.count_nonzero(mine) != slots.size:
            fail(f"{np.count_nonzero(mine)} falls of samp end the {slots.size} slots of {phase} after slot {SKEW_FROM_SLOT}")
        ahead = edges - samples[mine]
        if np.any(ahead <= 0):
            fail(f"{phase} falls {-1e12 * np.max(-ahead):.0f} ps before samp, so it sets the sampling instant")
        for name, times in (("samp", samples[mine]), (phase, edges)):
            lag = times - falling_edge(sample_slots[mine])
            if np.any(np.abs(lag - np.median(lag)) > 20e-12):
                fail(f"{name} falls {1e12 * np.ptp(lag):.0f} ps apart from one {phase} slot to the next")
            lags[path, "early" if name == phase else "samp"] = np.mean(lag)
    return lags


def offset(data, decision, level, vddd):
    """Trip point of one comparator, from the last decisions of its search."""
    t = data["time"]
    edges = record.crossings(t, data["v(cka)"], vddd / 2)
    if edges.size < SEARCH_DECISIONS:
        fail(f"only {edges.size} comparator decisions, {SEARCH_DECISIONS} expected")
    edges = edges[:SEARCH_DECISIONS]
    before = record.sample(t, data[level], edges - 200e-12)
    after = record.sample(t, data[decision], edges + 3e-9) > vddd / 2
    flips = np.count_nonzero(np.diff(after[-SEARCH_TAIL:]))
    if flips < 2:
        fail(f"the search on {decision} did not settle ({flips} sign changes in its last {SEARCH_TAIL} "
             f"decisions), so its offset lies beyond {1e3 * SEARCH_STEP / (1 - SEARCH_DECAY):.0f} mV")
    return np.mean(before[-4:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reltol", type=float, default=1e-4)
    parser.add_argument("--max-step", type=float, default=50e-12)
    settings = parser.parse_args()
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            fail(f"{key} is not set; run this bench through signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    sample = os.environ.get("SIGNOFF_SEED") or "none"
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # Simulate
    network, res1_ports = array_network(netlist_text)
    stop = SEARCH_START + SEARCH_DECISIONS * SEARCH_PERIOD + 1e-9
    say(f"{corner}, sample {sample}: transient of {stop * 1e9:.0f} ns, two tracking ac runs, "
        f"{len(network)} capacitors read back")
    started = time.time()
    log = ngspice(deck(netlist_text, network, res1_ports, vddd, stop, settings), "paths")
    say(f"ngspice done in {time.time() - started:.0f} s")
    values = printed(log)
    data = rawfile.read(Path(os.environ["SIGNOFF_DIR"]) / "paths.raw")

    # Check the forced tracking states
    for path in ("a", "b"):
        if f"track_{path}_re" not in values:
            fail(f"the tracking run of path {path.upper()} printed no result")
    states = re.findall(r"^v\(r_(\w+)\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    for run, path in enumerate(("a", "b")):
        level = {name: float(value) for name, value in states[5 * run:5 * run + 5]}
        tracking, held = ("p2", "p1") if path == "a" else ("p1", "p2")
        if len(level) != 5 or min(level[tracking], level[f"{tracking}e"]) < 0.9 * vddd \
                or max(level[held], level[f"{held}e"], level["rst"]) > 0.1 * vddd:
            fail(f"path {path.upper()} was not held tracking in its ac run: {level}")

    # Capacitances of this draw
    missing = [device for device, _, _ in network if f"@{device}[capacitance]" not in values]
    if missing:
        fail(f"ngspice printed no capacitance for {len(missing)} devices, first {missing[0]}")
    caps = {device: values[f"@{device}[capacitance]"] for device, _, _ in network}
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
            fail(f"the sharing run printed no {key}")
    share = {path: 1 - values[f"follow_{path}1"] / values[f"follow_{path}0"] for path in ("a", "b")}
    if not all(0 <= value < 0.5 for value in share.values()):
        fail(f"the early gates take an implausible share of the sampled charge: {share}")
    lags = instants(data, vddd)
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

    # Comparator offsets
    offset_a = offset(data, "v(qa)", "v(offa)", vddd)
    offset_b = offset(data, "v(qb)", "v(offb)", vddd)

    print(f"gain_diff_pct = {100 * gain_diff:.5f}")
    print(f"delay_diff_ps = {1e12 * delay_diff:.4f}")
    print(f"skew_ps = {1e12 * sampling_skew:.4f}")
    print(f"samp_skew_ps = {1e12 * (lags['b', 'samp'] - lags['a', 'samp']):.4f}")
    print(f"early_skew_ps = {1e12 * (lags['b', 'early'] - lags['a', 'early']):.4f}")
    print(f"share_a = {share['a']:.4f}")
    print(f"share_b = {share['b']:.4f}")
    print(f"tracking_diff_ps = {1e12 * tracking_diff:.4f}")
    print(f"tracking_a_ps = {-1e12 * np.angle(track['a']) / OMEGA:.4f}")
    print(f"cs_a_ff = {1e15 * replica:.4f}")
    print(f"cs_ratio_pct = {100 * ratio:.5f}")
    print(f"trim_lsb_pct = {100 * lsb:.5f}")
    print(f"trim_lsb_ps = {1e12 * lsb * to_seconds:.4f}")
    print(f"span_low_ps = {1e12 * reach[0b0000] * to_seconds:.4f}")
    print(f"span_high_ps = {1e12 * reach[0b1111] * to_seconds:.4f}")
    print(f"mismatch_trim_ps = {1e12 * along:.4f}")
    if lsb > 0:
        print(f"mismatch_trim_lsb = {along / (lsb * to_seconds):.4f}")
    else:
        say(f"the trim moves Cs1B by {100 * lsb:.5f}% a step, so it corrects nothing")
        print("mismatch_trim_lsb = nan")
    print(f"image_before_dbc = {20 * np.log10(abs(mismatch) / 2):.2f}")
    print(f"offset_a_mv = {1e3 * offset_a:.3f}")
    print(f"offset_b_mv = {1e3 * offset_b:.3f}")
    print(f"cpu_minutes = {children_minutes():.2f}")


if __name__ == "__main__":
    main()
