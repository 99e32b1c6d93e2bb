#!/usr/bin/env python3
"""kerbp trim procedure on the model, one mismatch draw"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kerbp import model, trim  # noqa: E402
from parameters import cpu_seconds, model_parameters, run_folder  # noqa: E402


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

    print(f"image_before_dbc = {dbc(before):.2f}")
    print(f"image_after_dbc = {dbc(after):.2f}")
    print(f"code = {result.code}")
    print(f"search_records = {result.records}")
    print(f"tester_ms = {1e3 * trim.tester_seconds(result.records):.3f}")
    for name in ("mismatch_trim_lsb", "skew_ps", "delay_diff_ps", "cs_ratio_pct", "trim_lsb_ps"):
        print(f"{name} = {paths[name]:.4f}")
    print(f"predicted_image_dbc = {paths['image_before_dbc']:.2f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    main()
