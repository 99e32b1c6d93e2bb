#!/usr/bin/env python3
"""kerbp resonator coefficients of each slot class from a modulator record"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kerbp import fit, rawfile, record  # noqa: E402

SETTLE = 0.3e-6
HOLD = 50e-12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a modulator run, with tone.raw")
    parser.add_argument("--vddd", type=float, required=True)
    args = parser.parse_args()
    data = rawfile.read(args.run / "tone.raw")
    t = data["time"]
    half = args.vddd / 2

    # Sample the outputs where RES2 and the comparators take them
    ends = np.sort(np.concatenate([record.crossings(t, data[f"v(xdut.{line})"], half, rising=False)
                                   for line in ("p1e", "p2e")]))
    ends = ends[ends > SETTLE]
    held = ends - HOLD
    y1 = record.sample(t, data["v(xdut.r1p)"], held) - record.sample(t, data["v(xdut.r1n)"], held)
    y2 = record.sample(t, data["v(xdut.r2p)"], held) - record.sample(t, data["v(xdut.r2n)"], held)
    decision = np.sign(y2)

    # Take the source's input where RES1 samples it, the fall of samp before each slot end
    falls = record.crossings(t, data["v(xdut.samp)"], half, rising=False)
    index = np.searchsorted(falls, ends) - 1
    if np.any(index < 0) or np.any(ends - falls[index] > 2e-9):
        sys.exit("path_fit: a slot end has no fall of samp within 2 ns before it")
    instants = falls[index]
    source = ("v(vinp_s)", "v(vinn_s)") if "v(vinp_s)" in data else ("v(vinp)", "v(vinn)")
    x = record.sample(t, data[source[0]], instants) - record.sample(t, data[source[1]], instants)
    print(f"path_fit: {ends.size} slot ends from {1e6 * ends[0]:.3f} us, input from {source[0]}", flush=True)

    # Fit each slot class on its own: the path and the orientation of its storage pair
    p1_ends = record.crossings(t, data["v(xdut.p1e)"], half, rising=False)
    for cls, found in enumerate(fit.slot_classes(y1, y2, x, decision)):
        first_end = ends[fit.PERIOD + (cls - fit.PERIOD) % fit.PERIOD]
        path = "B" if np.min(np.abs(p1_ends - first_end)) < 1e-12 else "A"
        one, two = found["res1"], found["res2"]
        print(f"class {cls} (path {path}) RES1: pole {one['pole']:+.4f}, input {one['input']:+.4f} "
              f"{one['late']:+.4f}, dac {one['dac']:+.4f} V, rms {1e3 * one['rms']:.3f} mV")
        print(f"class {cls} (path {path}) RES2: pole {two['pole']:+.4f}, input {two['input']:+.4f}, "
              f"dac {two['dac']:+.4f} V, rms {1e3 * two['rms']:.3f} mV")

if __name__ == "__main__":
    main()
