#!/usr/bin/env python3
"""kerbp start-up: settling of the bias and both OTAs' common modes.

Reads the record that benches/startup.sp wrote. The switched-capacitor CMFB
kicks the output common modes every half clock period, so each level is read
0.1 ns before each falling CLK edge, the instant at which the resonators'
outputs are sampled once running, and not between edges.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kerbp import rawfile, record  # noqa: E402

VCM = 0.8
TOLERANCE = 0.010
VCMI_WINDOW = (0.85, 1.15)
OUTPUT_WINDOW = 0.050


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    data = rawfile.read(folder / "startup.raw")
    t = data["time"]
    instants = record.crossings(t, data["v(clk)"], vddd / 2, rising=False) - 0.1e-9
    instants = instants[instants > t[0]]
    if instants.size < 16:
        sys.exit(f"startup: only {instants.size} falling CLK edges in the record")

    def level(*names):
        return np.mean([record.sample(t, data[name], instants) for name in names], axis=0)

    levels = {
        "bias": level("v(xdut.vcmi)"),
        "cm_in1": level("v(xdut.xres1.sp)", "v(xdut.xres1.sn)"),
        "cm_out1": level("v(xdut.r1p)", "v(xdut.r1n)"),
        "cm_in2": level("v(xdut.xres2.sp)", "v(xdut.xres2.sn)"),
        "cm_out2": level("v(xdut.r2p)", "v(xdut.r2n)"),
    }
    # each level settles to its final value; the input common modes must end
    # at VCMI, and the output common modes within 50 mV of VCM
    vcmi_end = levels["bias"][-1]
    targets = {"bias": vcmi_end, "cm_in1": vcmi_end, "cm_in2": vcmi_end,
               "cm_out1": levels["cm_out1"][-1], "cm_out2": levels["cm_out2"][-1]}
    for name, wave in levels.items():
        print(f"startup: {name} ends at {wave[-1]:.4f} V, target {targets[name]:.4f} V")
    print(f"vcmi_end_v = {vcmi_end:.4f}")
    print(f"cm_out1_end_v = {levels['cm_out1'][-1]:.4f}")
    print(f"cm_out2_end_v = {levels['cm_out2'][-1]:.4f}")

    run_length = t[-1]
    names = list(levels)
    # the targets are the levels' own final values, so a RecordError here is a
    # fault of the measurement and stops the bench
    settled = record.settled_from(instants, [levels[n] for n in names],
                                  [targets[n] for n in names], TOLERANCE)
    if not VCMI_WINDOW[0] <= vcmi_end <= VCMI_WINDOW[1]:
        print(f"startup: VCMI ends outside {VCMI_WINDOW[0]} to {VCMI_WINDOW[1]} V; never counts as settled")
        settled = run_length
    for name in ("cm_out1", "cm_out2"):
        if abs(levels[name][-1] - VCM) > OUTPUT_WINDOW:
            print(f"startup: {name} ends more than 50 mV from VCM; never counts as settled")
            settled = run_length
    print(f"settle_ns = {settled * 1e9:.1f}")


if __name__ == "__main__":
    main()
