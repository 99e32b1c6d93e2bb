#!/usr/bin/env python3
"""kerbp first resonator, path A against path B"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kerbp import rawfile, record  # noqa: E402
from blocksim import (EDGE, OMEGA, SimulationError, array_network, check_tracking, header, instants,  # noqa: E402
                      network_deck, ngspice, path_figures, phase_lines, placer, printed, resonator_lines)

SEARCH_PERIOD = 10e-9
SEARCH_START = 10e-9
SEARCH_DECISIONS = 24
SEARCH_STEP = 11e-3
SEARCH_DECAY = 0.78
SEARCH_WINDOW = 2.4e-9
SEARCH_CAP = 1e-12
SEARCH_TAIL = 8

CELLS = ("kerbp_encoder", "kerbp_phasegen", "kerbp_cmclk", "kerbp_sgate", "kerbp_bias", "kerbp_comparator")


def say(text):
    print(f"res1_paths: {text}", flush=True)


def fail(text):
    sys.exit(f"res1_paths: {text}")


# Deck

def deck(netlist_text, res1_ports, stop, settings):
    place = placer(netlist_text, res1_ports, CELLS)
    tau = SEARCH_PERIOD / -np.log(SEARCH_DECAY)
    window_start = SEARCH_START + SEARCH_PERIOD / 2 + 0.5e-9
    current = SEARCH_STEP * SEARCH_CAP / SEARCH_WINDOW
    saves = "v(p1) v(p1e) v(p2e) v(samp) v(cka) v(qa) v(qb) v(offa) v(offb)"
    lines = [
        "kerbp first resonator, path A against path B",
        *header(),
        f".include {ROOT}/spice/kerbp_res1.sp",
        "",
        *phase_lines(place),
        "",
        *resonator_lines(place),
        "",
        "* comparator offsets by a search whose step shrinks each decision",
        "* The comparators have a clock of their own, low at the operating point,",
        "* because a latch that evaluates a balanced input there stops the",
        "* operating point. The input moves only while the clock is low.",
        f"vck cks 0 pulse(0 {{vddd}} {SEARCH_START:.4e} {EDGE:.4e} {EDGE:.4e} {SEARCH_PERIOD / 2 - EDGE:.4e} "
        f"{SEARCH_PERIOD:.4e})",
        "rcka cks cka 50",
        "rckb cks ckb 50",
        f"vgate gate 0 pulse(0 1 {window_start:.4e} {EDGE:.4e} {EDGE:.4e} {SEARCH_WINDOW - EDGE:.4e} "
        f"{SEARCH_PERIOD:.4e})",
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
        f"save {saves}",
        f"tran 20p {stop:.6e} 0 {settings.max_step:.3e}",
        "set filetype=binary",
        f"write paths.raw {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def children_minutes():
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


# Measurements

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

    try:
        # Simulate
        network, res1_ports = array_network(netlist_text)
        stop = SEARCH_START + SEARCH_DECISIONS * SEARCH_PERIOD + 1e-9
        say(f"{corner}, sample {sample}: transient of {stop * 1e9:.0f} ns")
        started = time.time()
        ngspice(deck(netlist_text, res1_ports, stop, settings), "paths", os.environ["SIGNOFF_DIR"])
        say(f"transient done in {time.time() - started:.0f} s")
        data = rawfile.read(Path(os.environ["SIGNOFF_DIR"]) / "paths.raw")

        # Start the ac runs from an operating point of their own, because after
        # the transient's last point the operating point can settle elsewhere
        # and move the shares. Both decks place the phase blocks and RES1 in
        # the same order, so they draw the same mismatch.
        say(f"{corner}, sample {sample}: two tracking and four sharing ac runs, {len(network)} capacitors read back")
        started = time.time()
        log = ngspice(network_deck(netlist_text, network, res1_ports, vddd), "network", os.environ["SIGNOFF_DIR"])
        say(f"ac runs done in {time.time() - started:.0f} s")
        values = printed(log)

        # Path figures
        check_tracking(log, vddd)
        lags = instants(data, vddd)
        figures = path_figures(values, network, lags)
    except SimulationError as error:
        fail(str(error))
    track = figures["track"]
    lsb = figures["lsb"]
    to_seconds = figures["to_seconds"]
    along = figures["along"]

    # Comparator offsets
    offset_a = offset(data, "v(qa)", "v(offa)", vddd)
    offset_b = offset(data, "v(qb)", "v(offb)", vddd)

    print(f"gain_diff_pct = {100 * figures['gain_diff']:.5f}")
    print(f"delay_diff_ps = {1e12 * figures['delay_diff']:.4f}")
    print(f"skew_ps = {1e12 * figures['sampling_skew']:.4f}")
    print(f"samp_skew_ps = {1e12 * (lags['b', 'samp'] - lags['a', 'samp']):.4f}")
    print(f"early_skew_ps = {1e12 * (lags['b', 'early'] - lags['a', 'early']):.4f}")
    print(f"share_a = {figures['share']['a']:.4f}")
    print(f"share_b = {figures['share']['b']:.4f}")
    print(f"tracking_diff_ps = {1e12 * figures['tracking_diff']:.4f}")
    print(f"tracking_a_ps = {-1e12 * np.angle(track['a']) / OMEGA:.4f}")
    print(f"cs_a_ff = {1e15 * figures['replica']:.4f}")
    print(f"cs_ratio_pct = {100 * figures['ratio']:.5f}")
    print(f"trim_lsb_pct = {100 * lsb:.5f}")
    print(f"trim_lsb_ps = {1e12 * lsb * to_seconds:.4f}")
    print(f"span_low_ps = {1e12 * figures['reach'][0b0000] * to_seconds:.4f}")
    print(f"span_high_ps = {1e12 * figures['reach'][0b1111] * to_seconds:.4f}")
    print(f"mismatch_trim_ps = {1e12 * along:.4f}")
    if lsb > 0:
        print(f"mismatch_trim_lsb = {along / (lsb * to_seconds):.4f}")
    else:
        say(f"the trim moves Cs1B by {100 * lsb:.5f}% a step, so it corrects nothing")
        print("mismatch_trim_lsb = nan")
    print(f"image_before_dbc = {20 * np.log10(abs(figures['mismatch']) / 2):.2f}")
    print(f"offset_a_mv = {1e3 * offset_a:.3f}")
    print(f"offset_b_mv = {1e3 * offset_b:.3f}")
    print(f"cpu_minutes = {children_minutes():.2f}")


if __name__ == "__main__":
    main()
