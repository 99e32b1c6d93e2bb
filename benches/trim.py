#!/usr/bin/env python3
"""kerbp trim procedure on the model, one mismatch draw"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kerbp import decimate, model, trim  # noqa: E402
from parameters import cpu_seconds, model_parameters, run_folder  # noqa: E402

PEAK_DBFS = -1


def say(text):
    print(f"trim: {text}", flush=True)


def dbc(ratio):
    return 20 * np.log10(abs(ratio))


def main():
    folder, corner = run_folder("trim")
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)

    # Take this draw's parameters
    values, paths = model_parameters(folder, say)
    compiled = model.compile_model(folder / "model", values, simulator="verilator")
    amplitude = model.dbfs_to_volts(trim.LEVEL_DBFS)
    records = []

    # Apply a code and take one record, each with its own noise seed
    def measure(code):
        records.append(code)
        return model.record(compiled, folder / "model", amplitude, trim.TONE_HZ, trim.DISCARD + trim.RECORD,
                            code=code, seed=1000 * sample + len(records),
                            name=f"record_{len(records)}_code_{code}")

    # Search
    before = trim.record_image(measure(trim.MID_CODE), trim.MID_CODE)
    result = trim.search(measure)
    after = trim.record_image(measure(result.code), result.code)
    for code, image in sorted(result.images.items()):
        say(f"{corner}, sample {sample}: code {code:04b}, image {dbc(image):.1f} dBc ({image.real:+.3e} {image.imag:+.3e}j)")
    say(f"{corner}, sample {sample}: code {result.code:04b} after {result.records} records of the search")

    # Take the peak-level SNDR at the code found, with this draw's comparator offsets
    stream = model.record(compiled, folder / "model", model.dbfs_to_volts(PEAK_DBFS), model.SWEEP_TONE,
                          model.SWEEP_SAMPLES, discard=model.SWEEP_DISCARD, code=result.code,
                          seed=1000 * sample + 500, name="sndr")
    sndr = decimate.sndr_db(stream, model.SWEEP_TONE)
    say(f"{corner}, sample {sample}: SNDR {sndr:.2f} dB at {PEAK_DBFS:+d} dBFS, code {result.code:04b}")

    print(f"image_before_dbc = {dbc(before):.2f}")
    print(f"image_after_dbc = {dbc(after):.2f}")
    print(f"code = {result.code}")
    print(f"search_records = {result.records}")
    print(f"tester_ms = {1e3 * trim.tester_seconds(result.records):.3f}")
    print(f"sndr_offsets_db = {sndr:.2f}")
    names = ["mismatch_trim_reach", "mismatch_trim_lsb", "reach_low_lsb", "reach_high_lsb", "skew_ps",
             "delay_diff_ps", "cs_ratio_pct", "trim_lsb_ps"]
    if os.environ.get("SIGNOFF_SEED"):
        names += ["offset_a_mv", "offset_b_mv"]
    else:
        say("no mismatch draw, so both comparators run without offset")
    for name in names:
        if name not in paths:
            sys.exit(f"trim: the block simulations gave no {name}")
        print(f"{name} = {paths[name]:.4f}")
    print(f"predicted_image_dbc = {paths['image_before_dbc']:.2f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    main()
