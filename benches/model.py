#!/usr/bin/env python3
"""kerbp model, SNDR against input level"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kerbp import model  # noqa: E402
from parameters import cpu_seconds, model_parameters, run_folder  # noqa: E402


def say(text):
    print(f"model: {text}", flush=True)


def main():
    folder, corner = run_folder("model")

    # Take the parameters
    values, _ = model_parameters(folder, say)
    compiled = model.compile_model(folder / "model", values, simulator="verilator")

    # Sweep the input level
    rows = model.sweep(compiled, folder / "model", report=lambda text: say(f"{corner}: {text}"))
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_dbfs", "sndr_db"])
        writer.writerows(rows)
    peak, level, dynamic_range = model.peak_and_range(rows)
    if level == model.SWEEP_LEVELS_DBFS[-1]:
        say("the SNDR still rises at the highest level of the sweep")

    # Sweep the tone position
    positions = model.position_sweep(compiled, folder / "model", report=lambda text: say(f"{corner}: {text}"))
    with open(folder / "positions.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tone_hz", "peak_sndr_db", "level_dbfs"])
        writer.writerows(positions)
    worst = min(positions, key=lambda row: row[1])

    print(f"peak_sndr_db = {peak:.2f}")
    print(f"peak_level_dbfs = {level:.1f}")
    print(f"sndr_m6dbfs_db = {dict(rows)[-6]:.2f}")
    print(f"dynamic_range_db = {dynamic_range:.2f}")
    print(f"position_worst_sndr_db = {worst[1]:.2f}")
    print(f"position_worst_mhz = {worst[0] / 1e6:.4f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    main()
