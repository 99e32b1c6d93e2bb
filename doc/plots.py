#!/usr/bin/env python3
"""Datasheet curves from the results of one signoff run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kerbp import decimate, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def say(text):
    print(f"plots: {text}", flush=True)


def need(path):
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run signoff on signoff/kerbp.toml first")
    return path


def corner_curves(results, table, columns, scale, xlabel, ylabel, title, name, out):
    """One curve a corner from a CSV that the model bench writes."""
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        with open(need(results / "spec" / "model" / corner / table)) as handle:
            rows = [(float(row[columns[0]]) * scale, float(row[columns[1]])) for row in csv.DictReader(handle)]
        axes.plot(*zip(*rows), "o-", color=COLOURS[corner], label=corner)
    axes.axhline(66, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)
    say(f"wrote {out / name}")


def sndr_curve(results, out, label):
    corner_curves(results, "sweep.csv", ("level_dbfs", "sndr_db"), 1, "Input level (dBFS), 10.76 MHz",
                  "SNDR in 200 kHz (dB)", f"SNDR against input level (model, {label})", "kerbp_sndr.png", out)


def position_curve(results, out, label):
    corner_curves(results, "positions.csv", ("tone_hz", "peak_sndr_db"), 1e-6, "Tone frequency (MHz)",
                  "Peak SNDR in 200 kHz (dB)", f"Peak SNDR against tone position (model, {label})",
                  "kerbp_position.png", out)


def output_spectrum(results, out, label):
    figure, (wide, short) = plt.subplots(1, 2, figsize=(10, 4))
    stream = spectrum.read_bits_file(need(results / "spec" / "model" / "tt" / "model" / "level_6.txt"))
    offsets, levels = decimate.spectrum_dbfs(stream)
    wide.plot(offsets / 1e3, levels, linewidth=0.7)
    wide.set_xlabel("Offset from 10.7 MHz (kHz)")
    wide.set_ylabel("dBFS")
    wide.set_title("-6 dBFS at 10.76 MHz, 65536 samples (model, tt)", fontsize=10)
    wide.grid(True, alpha=0.3)

    count = 256
    bins = np.arange(count // 2 + 1) * spectrum.FS / count / 1e6
    for name, path, style in (("transistors", results / "spec" / "modulator" / "tt" / "bits.txt", "o-"),
                              ("model", results / "spec" / "modulator" / "tt" / "model" / "tone.txt", "x--")):
        bits = spectrum.read_bits_file(need(path))[-count:]
        power = 20 * np.log10(2 * np.abs(np.fft.rfft(bits)) / count + 1e-12)
        short.plot(bins, power, style, markersize=3, linewidth=0.8, label=name)
    short.set_xlim(8, 13.4)
    short.set_ylim(-90, 0)
    short.set_xlabel("Frequency (MHz)")
    short.set_ylabel("dBFS")
    short.set_title("-6 dBFS at 10.867 MHz, 256 samples (tt)", fontsize=10)
    short.grid(True, alpha=0.3)
    short.legend()
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "kerbp_spectrum.png", dpi=90)
    say(f"wrote {out / 'kerbp_spectrum.png'}")


def trim_images(results, out, label):
    values = {}
    with open(need(results / "spec" / "values.csv")) as handle:
        for row in csv.DictReader(handle):
            if row["row"] in ("image_before_trim", "image_after_trim"):
                corner = row["where"].split()[0]
                values.setdefault((row["row"], corner), []).append(float(row["value"]))
    figure, axes = plt.subplots(figsize=(6, 4))
    for position, corner in enumerate(CORNERS):
        for row, marker, shift in (("image_before_trim", "o", -0.12), ("image_after_trim", "s", 0.12)):
            points = values.get((row, corner))
            if not points:
                sys.exit(f"plots: values.csv has no {row} at {corner}")
            axes.plot(np.full(len(points), position + shift), points, marker, color=COLOURS[corner],
                      alpha=0.6, markersize=4, fillstyle="none" if row == "image_before_trim" else "full")
    axes.axhline(-60, color="grey", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(CORNERS)), [f"{corner}\nbefore  after" for corner in CORNERS])
    axes.set_ylabel("Image at 10.64 MHz (dBc)")
    axes.set_title(f"Image before and after trim, 40 seeds a corner (model, {label})", fontsize=10)
    axes.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "kerbp_trim.png", dpi=90)
    say(f"wrote {out / 'kerbp_trim.png'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", type=Path, help="a signoff output folder, such as build/signoff/kerbp")
    parser.add_argument("--label", required=True, help="the run that made the results, for the titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    sndr_curve(arguments.results, arguments.out, arguments.label)
    position_curve(arguments.results, arguments.out, arguments.label)
    output_spectrum(arguments.results, arguments.out, arguments.label)
    trim_images(arguments.results, arguments.out, arguments.label)


if __name__ == "__main__":
    main()
