#!/usr/bin/env python3
"""kerbp resonator coefficients of each path from a modulator record"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kerbp import rawfile, record  # noqa: E402

SETTLE = 0.3e-6
HOLD = 50e-12


def fit(target, columns):
    matrix = np.column_stack(columns + [np.ones(target.size)])
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ coefficients
    return coefficients, np.sqrt(np.mean(residual ** 2))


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

    # Take the input where RES1 samples it, the fall of samp before each slot end
    falls = record.crossings(t, data["v(xdut.samp)"], half, rising=False)
    index = np.searchsorted(falls, ends) - 1
    if np.any(index < 0) or np.any(ends - falls[index] > 2e-9):
        sys.exit("path_fit: a slot end has no fall of samp within 2 ns before it")
    instants = falls[index]
    x = record.sample(t, data["v(vinp)"], instants) - record.sample(t, data["v(vinn)"], instants)
    print(f"path_fit: {ends.size} slot ends from {1e6 * ends[0]:.3f} us", flush=True)

    # Fit each path of each resonator on its own slots
    p1_ends = record.crossings(t, data["v(xdut.p1e)"], half, rising=False)
    steps = np.arange(3, ends.size)
    for parity in (0, 1):
        rows = steps[steps % 2 == parity]
        path = "B" if np.min(np.abs(p1_ends - ends[rows[0]])) < 1e-12 else "A"
        first, rms1 = fit(y1[rows], [y1[rows - 2], x[rows - 1], decision[rows - 1]])
        second, rms2 = fit(y2[rows], [y2[rows - 2], y1[rows - 1], decision[rows - 2]])
        print(f"path {path} RES1: pole {first[0]:+.4f}, input {first[1]:+.4f}, dac {first[2]:+.4f} V, "
              f"rms {1e3 * rms1:.3f} mV")
        print(f"path {path} RES2: pole {second[0]:+.4f}, input {second[1]:+.4f}, dac {second[2]:+.4f} V, "
              f"rms {1e3 * rms2:.3f} mV")


if __name__ == "__main__":
    main()
