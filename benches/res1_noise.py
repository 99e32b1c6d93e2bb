#!/usr/bin/env python3
"""kerbp first resonator, held amplifier noise"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from kerbp import rawfile, record, spectrum  # noqa: E402
from kerbp.ngspice import write_spiceinit  # noqa: E402
from blocksim import (CLOCK_DELAY, EDGE, PROBLEMS, SLOT, SimulationError, falling_edge, header, logical_lines, ota_bench,  # noqa: E402
                      phase_lines, placer, printed, read_table, require, resonator_lines, subcircuit)

SEED = 20261223
STEP = SLOT / 23
GRID_OFFSET = CLOCK_DELAY + EDGE + 0.2e-9
# The source is this many times OTA1's own input noise, so that the solver's
# error on the held states stays 20 dB below what the source puts there.
SCALE = 30
OPTIONS = "method=trap reltol=1e-3 klu"
MAX_STEP = 1e-9
# Transfers are counted per path; each keeps one more reading for its first
# increment. The held states settle within two transfers of the release.
SETTLING = 4
TRANSFERS = 49
FIRST_P1_SLOT = 3
CS_OVER_CH = 0.2
LOW_FREQUENCY = 10e3
DENSITY_BAND = (10.6e6, 10.8e6)
CELLS = ("kerbp_encoder", "kerbp_phasegen", "kerbp_cmclk", "kerbp_sgate", "kerbp_bias")
HELD = {"a": ("caa", "cba"), "b": ("cab", "cbb")}
LEAST_TRANSFERS = 32
MOST_CORRELATION = 0.5


class NoiseError(ValueError):
    """A record or table that the reduction cannot use."""


def say(text):
    print(f"res1_noise: {text}", flush=True)


# Source and prediction

def pwl_values(count, sigma, seed=SEED):
    """Independent normal points of the source, the first at zero."""
    values = np.random.default_rng(seed).normal(0.0, sigma, count)
    values[0] = 0.0
    return values


def pwl_density(frequency, sigma, step):
    """One-sided density (V^2/Hz) of a PWL through independent points of rms
    sigma every step: 2 sigma^2 step sinc^4(f step)."""
    return 2 * sigma ** 2 * step * np.sinc(np.asarray(frequency) * step) ** 4


def integrated(frequency, gain, sigma, step):
    """Variance of gain's response to the PWL source, by the density on a fine
    grid and |gain|^2 interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(gain)) ** 2
    if frequency.size < 16 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(power)):
        raise NoiseError("the transfer table is short, unsorted or not finite")
    if frequency[-1] < 8 / step:
        raise NoiseError(f"the transfer stops at {frequency[-1]:.3g} Hz, below 8/step")
    fine = np.geomspace(frequency[0], frequency[-1], 200001)
    squared = np.interp(np.log(fine), np.log(frequency), power)
    return float(np.trapezoid(squared * pwl_density(fine, sigma, step), fine))


def prediction_deck(lines):
    # Keep the default solver: KLU breaks .noise.
    control = [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op",
        "* input noise density of OTA1 about fs/4",
        f"noise v(outp1,outn1) vzdp1 lin 9 {DENSITY_BAND[0]:.6e} {DENSITY_BAND[1]:.6e}",
        "setplot noise1",
        "let input_density = sqrt(mean(inoise_spectrum * inoise_spectrum))",
        "print input_density",
        "* 1 V differential at OTA1's input",
        "alter vzdp1 acmag=0.5", "alter vzdp1 acphase=0",
        "alter vzdn1 acmag=0.5", "alter vzdn1 acphase=180",
        f"ac dec 40 1e3 {8.5 / STEP:.4e}",
        "let held = (v(cao1) - v(cas1)) - (v(cbo1) - v(cbs1))",
        "let summing = v(sp1) - v(sn1)",
        "let output = v(outp1) - v(outn1)",
        "let held_re = real(held)", "let held_im = imag(held)",
        "let sum_re = real(summing)", "let sum_im = imag(summing)",
        "let out_re = real(output)", "let out_im = imag(output)",
        "wrdata transfer.txt held_re held_im sum_re sum_im out_re out_im",
    ]
    return "\n".join(["kerbp OTA1 in its transfer configuration, noise and held transfer", *header(), *lines,
                      ".control", *control, ".endc", ".end"]) + "\n"


def prediction(folder, sigma):
    """Kept and carried variances of the held state for the PWL source."""
    table = read_table(Path(folder) / "transfer.txt")
    frequency = table["frequency"]
    held = table["held_re"] + 1j * table["held_im"]
    summing = table["sum_re"] + 1j * table["sum_im"]
    output = table["out_re"] + 1j * table["out_im"]
    low = np.argmin(np.abs(frequency - LOW_FREQUENCY))
    beta = abs(summing[low] / output[low])
    parasitic = 1 / beta - 1 - CS_OVER_CH
    if not 0 < beta < 1 or parasitic <= 0:
        raise NoiseError(f"the feedback factor {beta:.4f} leaves Cp/Ch = {parasitic:.4f}")
    kept = integrated(frequency, held, sigma, STEP)
    summed = integrated(frequency, summing, sigma, STEP)
    return {"beta": beta, "cp_over_ch": parasitic, "kept": kept, "summing": summed,
            "carried": parasitic ** 2 * summed}


# Transient

def noisy_resonator(text):
    """kerbp_res1 renamed kerbp_res1_noisy, with a port noise whose voltage
    goes differentially in series with OTA1's inputs."""
    lines = logical_lines(text)
    heads = [i for i, line in enumerate(lines) if re.match(r"^\.subckt\s+kerbp_res1\s", line, re.I)]
    ends = [i for i, line in enumerate(lines) if re.match(r"^\.ends(\s+kerbp_res1)?\s*$", line, re.I)]
    if len(heads) != 1 or not any(i > heads[0] for i in ends):
        raise NoiseError("spice/kerbp_res1.sp has no single kerbp_res1 subcircuit")
    start = heads[0]
    stop = min(i for i in ends if i > start)
    body = lines[start + 1:stop]
    amplifiers = [i for i, line in enumerate(body) if line.split()[-1].lower() == "kerbp_ota1"]
    if len(amplifiers) != 1 or body[amplifiers[0]].split()[0].lower() != "xota":
        raise NoiseError("kerbp_res1 does not place OTA1 once as xota")
    words = body[amplifiers[0]].split()
    plus, minus = words[1], words[2]
    body[amplifiers[0]] = " ".join([words[0], f"{plus}_noisy", f"{minus}_noisy", *words[3:]])
    sources = [f"enoisep {plus}_noisy {plus} noise 0 0.5", f"enoisen {minus}_noisy {minus} noise 0 -0.5"]
    head = re.sub(r"^(\.subckt\s+)kerbp_res1(\s)", r"\1kerbp_res1_noisy\2", lines[start], flags=re.I)
    return "\n".join([f"{head} noise", *body[:amplifiers[0]], *sources, *body[amplifiers[0]:],
                      ".ends kerbp_res1_noisy"]) + "\n"


def transient_deck(netlist_text, res1_ports, copy, values, stop):
    place = placer(netlist_text, res1_ports, CELLS)
    lines = []
    for line in resonator_lines(place):
        if line.split() and line.split()[0] == "xres1":
            words = line.split()
            if words[-1] != "kerbp_res1":
                raise NoiseError(f"the resonator line places {words[-1]}")
            line = " ".join([*words[:-1], "noise", "kerbp_res1_noisy"])
        lines.append(line)
    # Keep the points 0.2 ns from every edge of the bench clock: a point within
    # a picosecond of one stops the run on a time step too small. A slot is
    # exactly 46 steps, so every edge keeps its place between two points.
    times = np.concatenate([[0.0], (np.arange(1, len(values)) * STEP + GRID_OFFSET)])
    points = [f"{moment:.9e} {value:.6e}" for moment, value in zip(times, values)]
    pwl = [f"+ {' '.join(points[k:k + 8])}" for k in range(0, len(points), 8)]
    saves = " ".join(["v(p1)", *(f"v(xres1.{pair}_{plate})" for pairs in HELD.values()
                                 for pair in pairs for plate in "os")])
    deck = [
        "kerbp first resonator with a seeded source in series with OTA1's inputs",
        *header(),
        f".include {copy}",
        "",
        *phase_lines(place),
        "",
        *lines,
        "",
        "* seeded source, points every step",
        "vnoise noise 0 pwl(",
        *pwl,
        "+ )",
        "",
        f".options {OPTIONS}",
        ".control",
        "set num_threads=1",
        f"save {saves}",
        f"tran {STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
        "set filetype=binary",
        f"write held.raw {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def start(text, name, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    return subprocess.Popen(["ngspice", "-b", "-o", str(path.with_suffix(".log")), str(path)],
                            cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL)


def finish(process, name, folder):
    code = process.wait()
    log = Path(folder) / f"{name}.log"
    output = log.read_text(errors="replace") if log.exists() else ""
    errors = [line.strip() for line in output.splitlines() if PROBLEMS.search(line)]
    if code or errors or not output:
        raise SimulationError(f"ngspice failed on {name}: exit {code} {errors[:3]}")
    return output


# Reduction

def held_readings(data, vddd, slots):
    """Differential voltage across each path's storage pair, read in the middle
    of each slot in which that path holds, in use order."""
    t = data["time"]
    p1_rise = record.crossings(t, data["v(p1)"], vddd / 2)
    if p1_rise.size == 0 or int((p1_rise[0] - falling_edge(-1)) // SLOT) != FIRST_P1_SLOT:
        raise NoiseError(f"the first p1 is not in slot {FIRST_P1_SLOT}: the reset release has moved")
    readings = {}
    for path, first in (("a", FIRST_P1_SLOT + 1), ("b", FIRST_P1_SLOT + 2)):
        middles = falling_edge(np.arange(first, first + slots, 2)) - SLOT / 2
        if middles[-1] > t[-1]:
            raise NoiseError(f"the record ends at {t[-1] * 1e9:.1f} ns, before slot {first + slots}")
        plus, minus = HELD[path]
        across = (data[f"v(xres1.{plus}_o)"] - data[f"v(xres1.{plus}_s)"]
                  - data[f"v(xres1.{minus}_o)"] + data[f"v(xres1.{minus}_s)"])
        readings[path] = record.sample(t, across, middles)
    return readings


def injected(held):
    """Noise that each transfer put into one path's state, from its held values.

    The pair is connected the other way round at each use, so with y = s h the
    resonator y[k] = -y[k-1] + g d[k] reads h[k] - h[k-1] = s[k] g d[k]. With
    the decisions held, the drive alternates in sign, so the mean of every
    other difference is taken out. The result has the sign of y, or of -y.
    """
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < LEAST_TRANSFERS + 1 or not np.all(np.isfinite(held)):
        raise NoiseError(f"{held.size} held values, at least {LEAST_TRANSFERS + 1} finite ones needed")
    change = np.diff(held)
    change[0::2] -= change[0::2].mean()
    change[1::2] -= change[1::2].mean()
    correlation = np.corrcoef(change[:-1], change[1:])[0, 1]
    if not abs(correlation) < MOST_CORRELATION:
        raise NoiseError(f"successive increments correlate by {correlation:.2f}: the held values do not "
                         f"follow the resonator's equation")
    return change * (-1) ** np.arange(change.size)


# Run

def children_minutes():
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            sys.exit(f"res1_noise: {key} is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    slots = 2 * (SETTLING + TRANSFERS + 1)
    try:
        # Size the source from OTA1's input noise
        say(f"{corner}: OTA1 noise and held transfer in the transfer configuration")
        run = start(prediction_deck(ota_bench()), "prediction", folder)
        values = printed(finish(run, "prediction", folder))
        (density,) = require(values, ["input_density"], "noise")
        if density <= 0:
            raise NoiseError(f"OTA1's input noise density is {density}")
        sigma = SCALE * density / np.sqrt(2 * STEP)
        predicted = prediction(folder, sigma)

        # Simulate the resonator with the source and without it
        copy = folder / "kerbp_res1_noisy.sp"
        copy.write_text(noisy_resonator((ROOT / "spice" / "kerbp_res1.sp").read_text()))
        res1_ports = subcircuit((ROOT / "spice" / "kerbp_res1.sp").read_text(), "kerbp_res1")[0]
        stop = falling_edge(FIRST_P1_SLOT + slots + 1)
        count = int(np.ceil(stop / STEP)) + 1
        say(f"{corner}: {slots} slots to {stop * 1e6:.3f} us, source {1e3 * sigma:.3f} mV a point every "
            f"{STEP * 1e9:.2f} ns, {SCALE} times {1e9 * density:.3f} nV/rtHz")
        started = time.time()
        runs = {}
        for name, level in (("noisy", sigma), ("quiet", 0.0)):
            source = pwl_values(count, 1.0) * level
            runs[name] = start(transient_deck(netlist_text, res1_ports, copy, source, stop), name, folder / name)
        readings = {}
        try:
            for name, run in runs.items():
                finish(run, name, folder / name)
                readings[name] = held_readings(rawfile.read(folder / name / "held.raw"), vddd, slots)
        finally:
            # stop the other run when one fails
            for run in runs.values():
                if run.poll() is None:
                    run.kill()
        say(f"transients done in {time.time() - started:.0f} s")

        # Reduce
        measured = {}
        for name, held in readings.items():
            measured[name] = {path: injected(values[SETTLING:]) for path, values in held.items()}
    except (SimulationError, NoiseError, rawfile.RawError, spectrum.RecordError) as error:
        sys.exit(f"res1_noise: {error}")

    noisy = measured["noisy"]
    pooled = np.mean(np.concatenate([noisy["a"], noisy["b"]]) ** 2)
    floor = np.sqrt(np.mean(np.concatenate([measured["quiet"]["a"], measured["quiet"]["b"]]) ** 2))
    variance = predicted["kept"] + predicted["carried"]
    print(f"input_density_nv = {1e9 * density:.4f}")
    print(f"source_sigma_mv = {1e3 * sigma:.4f}")
    print(f"beta = {predicted['beta']:.5f}")
    print(f"cp_over_ch = {predicted['cp_over_ch']:.5f}")
    print(f"held_noise_a_uv = {1e6 * np.sqrt(np.mean(noisy['a'] ** 2)):.3f}")
    print(f"held_noise_b_uv = {1e6 * np.sqrt(np.mean(noisy['b'] ** 2)):.3f}")
    print(f"kept_uv = {1e6 * np.sqrt(predicted['kept']):.3f}")
    print(f"carried_uv = {1e6 * np.sqrt(predicted['carried']):.3f}")
    print(f"summing_uv = {1e6 * np.sqrt(predicted['summing']):.3f}")
    print(f"predicted_uv = {1e6 * np.sqrt(variance):.3f}")
    print(f"ratio_db = {10 * np.log10(pooled / variance):.4f}")
    print(f"solver_floor_uv = {1e6 * floor:.3f}")
    print(f"transfers = {noisy['a'].size + noisy['b'].size}")
    print(f"cpu_minutes = {children_minutes():.2f}")


if __name__ == "__main__":
    main()
