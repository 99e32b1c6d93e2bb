#!/usr/bin/env python3
"""kerbp first resonator path mismatch, Monte Carlo"""

import argparse
import csv
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kerbp.toml"
BENCH = "res1_paths"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SPREAD = ("delay_diff_ps", "skew_ps", "samp_skew_ps", "early_skew_ps", "share_a", "share_b",
          "tracking_diff_ps", "gain_diff_pct", "cs_ratio_pct", "mismatch_trim_ps", "offset_a_mv", "offset_b_mv")
ARRAY = ("trim_lsb_pct", "trim_lsb_ps", "span_low_ps", "span_high_ps")


def say(text):
    print(f"res1_paths_mc: {text}", flush=True)


def sample_folder(out, corner, seed):
    return out / corner / "spec" / BENCH / f"{corner}_sample_{seed}"


def read_sample(folder):
    """(figures, reason): the figures a run printed, or why it gave none."""
    log = folder / "command.log"
    if not log.exists():
        return {}, "no command.log: the run did not start"
    text = log.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    if "cpu_minutes" not in figures:
        lines = [line for line in text.splitlines() if line.strip()]
        return {}, lines[-1][:200] if lines else "empty command.log"
    return figures, ""


def simulate(out, corner, samples, jobs):
    """Run the samples of one corner through signoff, reporting progress."""
    folder = out / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(folder)]
    say(f"{corner}: {' '.join(command)}")
    log = out / f"{corner}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        done = -1
        while process.poll() is None:
            time.sleep(60)
            finished = sum((sample_folder(out, corner, seed) / "command.log").exists()
                           and "cpu_minutes" in (sample_folder(out, corner, seed) / "command.log").read_text(errors="replace")
                           for seed in range(1, samples + 1))
            if finished != done:
                say(f"{corner}: {finished} of {samples} samples done")
                done = finished
    say(f"{corner}: signoff exited with {process.returncode}; its output is in {log}")


def describe(values):
    return statistics.fmean(values), statistics.stdev(values) if len(values) > 1 else float("nan")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mismatch")
    parser.add_argument("--collect", action="store_true", help="read the runs already in --out, simulate nothing")
    args = parser.parse_args()
    out = args.out if args.out.is_absolute() else ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # Record the circuit that was simulated
    if not args.collect:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
        (out / "circuit.txt").write_text(f"commit {commit or 'unknown'}\nuncommitted changes:\n{changed or 'none'}\n")
        say(f"circuit: commit {commit or 'unknown'}, {len(changed.splitlines())} files changed")

    # Simulate each corner in turn
    if not args.collect:
        for corner in args.corners:
            simulate(out, corner, args.samples, args.jobs)

    # Collect every sample
    summary, failures = [], []
    for corner in args.corners:
        rows, names = [], []
        for seed in range(1, args.samples + 1):
            figures, reason = read_sample(sample_folder(out, corner, seed))
            if reason:
                failures.append({"corner": corner, "seed": seed, "reason": reason})
            names += [name for name in figures if name not in names]
            rows.append({"seed": seed, "status": "failed" if reason else "ok", **figures})
        with open(out / f"{corner}.csv", "w", newline="") as stream:
            writer = csv.DictWriter(stream, ["seed", "status", *names], restval="")
            writer.writeheader()
            writer.writerows(rows)
        good = [row for row in rows if row["status"] == "ok"]
        failed = len(rows) - len(good)
        if len(good) < 2:
            say(f"{corner}: {len(good)} samples gave figures, {failed} failed; nothing to summarise")
            summary.append({"corner": corner, "samples": len(rows), "failed": failed})
            continue

        # Spread of each figure
        line = {"corner": corner, "samples": len(rows), "failed": failed}
        for name in SPREAD:
            line[f"{name}_mean"], line[f"{name}_sigma"] = describe([row[name] for row in good])
        for name in ARRAY:
            line[f"{name}_mean"] = statistics.fmean(row[name] for row in good)
        images = [row["image_before_dbc"] for row in good]
        line["image_before_dbc_median"] = statistics.median(images)
        line["image_before_dbc_worst"] = max(images)

        # Trim span in sigma of the mismatch along the trim's direction
        mean, sigma = line["mismatch_trim_ps_mean"], line["mismatch_trim_ps_sigma"]
        line["span_low_sigma"] = (mean - line["span_low_ps_mean"]) / sigma
        line["span_high_sigma"] = (line["span_high_ps_mean"] - mean) / sigma
        line["outside_span"] = sum(not row["span_low_ps"] <= row["mismatch_trim_ps"] <= row["span_high_ps"]
                                   for row in good)
        summary.append(line)
        say(f"{corner}: {len(good)} of {len(rows)} samples, {failed} failed; mismatch along the trim "
            f"{mean:+.2f} ps, sigma {sigma:.2f} ps; span {line['span_low_ps_mean']:.2f} to "
            f"{line['span_high_ps_mean']:+.2f} ps = {line['span_low_sigma']:.2f} and "
            f"{line['span_high_sigma']:.2f} sigma; image before trim median {line['image_before_dbc_median']:.1f}, "
            f"worst {line['image_before_dbc_worst']:.1f} dBc")

    # Write the summary and the failures
    columns = list(dict.fromkeys(key for line in summary for key in line))
    with open(out / "summary.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, columns, restval="")
        writer.writeheader()
        writer.writerows(summary)
    with open(out / "failures.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, ["corner", "seed", "reason"])
        writer.writeheader()
        writer.writerows(failures)
    for failure in failures:
        say(f"failed: {failure['corner']} seed {failure['seed']}: {failure['reason']}")
    say(f"{len(failures)} failed runs; tables in {out}")
    return 1 if failures or any(line.get("failed", 0) or "span_low_sigma" not in line for line in summary) else 0


if __name__ == "__main__":
    sys.exit(main())
