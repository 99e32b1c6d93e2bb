"""The kerbp real-number model, compiled and run in Icarus Verilog."""

import argparse
import json
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np

from .spectrum import FULL_SCALE_V, RecordError, read_bits_file

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "kerbp_model.sv", ROOT / "model" / "kerbp_model_tb.sv")
MID_CODE = 8

# input-level sweep of the datasheet
SWEEP_TONE = 10.76e6
SWEEP_SAMPLES = 1 << 16
SWEEP_DISCARD = 1024
SWEEP_LEVELS_DBFS = (-70, -50, -30, -20, -10, -6, -4, -3, -2, -1, 0)
LOW_LEVELS_DBFS = (-70, -50, -30)
SWEEP_SEED = 7

# tone positions across the channel; the loop's third harmonic folds to
# fs/4 - 3 offset, into the channel for tones near fs/4
POSITION_TONES = tuple(10.61e6 + 22.5e3 * step for step in range(9))
POSITION_LEVELS_DBFS = (-3, -2, -1)

# Nominal values of every parameter: the design's capacitors and an
# amplifier close to the transistors'. The typical set below replaces most.
NOMINAL = {
    "FS": 42.8e6,
    "VREF": FULL_SCALE_V,
    "TEMP_K": 300.15,
    "CS1A": 0.5e-12,
    "CS1B": 0.5e-12,
    "TRIM_W3": 8 * 0.971e-15,
    "TRIM_W2": 4 * 0.971e-15,
    "TRIM_W1": 2 * 0.971e-15,
    "TRIM_W0": 0.971e-15,
    "CH1A": 2.5e-12,
    "CH1B": 2.5e-12,
    "CS2A": 0.5e-12,
    "CS2B": 0.5e-12,
    "CH2A": 2.0e-12,
    "CH2B": 2.0e-12,
    "GAIN1": 10 ** (88.0 / 20),
    "LOOP1": 10 ** (85.0 / 20),
    "UNITY1": 150e6,
    "SLEW1": 300e6,
    "NOISE1": 100e-6,
    "KEPT1": 40e-6,
    "CARRY1": 15e-6,
    "GAIN2": 10 ** (88.0 / 20),
    "LOOP2": 10 ** (85.0 / 20),
    "UNITY2": 200e6,
    "SLEW2": 300e6,
    "NOISE2": 100e-6,
    "KEPT2": 40e-6,
    "CARRY2": 15e-6,
    "SETTLE": 21e-9,
    "DELAY_A": 0.0,
    "DELAY_B": 0.0,
    "TAU_A": 0.0,
    "TAU_B": 0.0,
    "OFFSET_A": 0.0,
    "OFFSET_B": 0.0,
    "NOISE_ON": 1,
}


class ModelError(RuntimeError):
    """The model could not be compiled or run."""


TYPICAL_FILE = Path(__file__).resolve().parent / "typical.json"


def load_typical(path=TYPICAL_FILE):
    """The typical parameters that `make typical` wrote, and the run they came from."""
    try:
        document = json.loads(Path(path).read_text())
        run, parameters = document["run"], document["parameters"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"no typical parameter set in {path}: {error}") from None
    unknown = set(parameters) - set(NOMINAL)
    if unknown or not parameters:
        raise ModelError(f"{path} holds parameters the model lacks: {sorted(unknown)}")
    return {name: float(value) for name, value in parameters.items()}, run


TYPICAL, TYPICAL_RUN = load_typical()
DEFAULTS = NOMINAL | TYPICAL


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def parameter_text(parameters):
    unknown = set(parameters) - set(DEFAULTS)
    if unknown:
        raise ModelError(f"unknown model parameters: {sorted(unknown)}")
    merged = DEFAULTS | parameters
    for name, value in merged.items():
        if not np.isfinite(value):
            raise ModelError(f"model parameter {name} is {value}")
    entries = ", ".join(f".{name}({value:.10g})" for name, value in merged.items())
    return f"`define KERBP_PARAMETERS {entries}\n"


def compile_model(folder, parameters=None, simulator="icarus"):
    """Compile the model with its parameters into folder, in Icarus Verilog
    or Verilator (one make job); returns what `record` runs. Both give the
    same decisions, noise included; Verilator takes longer to build and runs
    some fifty times faster, for long records."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "kerbp_parameters.svh"
    header.write_text(parameter_text(parameters or {}))
    if simulator == "icarus":
        target = folder / "kerbp_model.vvp"
        command = [_tool("iverilog"), "-g2012", "-o", str(target), str(header), *map(str, SOURCES)]
    elif simulator == "verilator":
        target = folder / "verilated" / "kerbp_model"
        command = [_tool("verilator"), "--binary", "-j", "1", "--timing", "--Mdir", str(target.parent),
                   "-o", target.name, "--top-module", "kerbp_model_tb", str(header), *map(str, SOURCES)]
    else:
        raise ModelError(f"unknown simulator {simulator}")
    target.unlink(missing_ok=True)
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode or not target.exists():
        raise ModelError(f"{simulator} failed: {(result.stdout + result.stderr).strip()[-2000:]}")
    return target


def record(compiled, folder, amplitude, frequency, samples, discard=0, phase=0.0, code=MID_CODE, seed=1,
           name="record"):
    """Run the model on a tone of the given differential amplitude (V) and
    frequency (Hz); returns the fs-rate +-1 stream, path A first, of
    `samples` decisions after `discard`."""
    if not 0 <= code <= 15:
        raise ModelError(f"trim code {code} is outside 0 to 15")
    out = Path(folder) / f"{name}.txt"
    out.unlink(missing_ok=True)
    runner = [_tool("vvp"), "-n", str(compiled)] if Path(compiled).suffix == ".vvp" else [str(compiled)]
    arguments = [*runner, f"+samples={samples}", f"+discard={discard}",
                 f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+phase={phase:.12g}",
                 f"+code={code}", f"+seed={seed}", f"+out={out}"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode or "error" in result.stdout.lower():
        raise ModelError(f"the model run {name} failed: {(result.stdout + result.stderr).strip()[:2000]}")
    try:
        return read_bits_file(out, samples)
    except (OSError, RecordError) as err:
        raise ModelError(f"the model run {name} left no valid record: {err}") from None


def dbfs_to_volts(level_dbfs):
    """Differential peak amplitude of a sine at the given level."""
    return FULL_SCALE_V * 10 ** (level_dbfs / 20)


def sweep(compiled, folder, report=print):
    """SNDR in the channel at each level of the sweep, as (level, SNDR) rows."""
    from .decimate import sndr_db

    rows = []
    for level in SWEEP_LEVELS_DBFS:
        stream = record(compiled, folder, dbfs_to_volts(level), SWEEP_TONE, SWEEP_SAMPLES,
                        discard=SWEEP_DISCARD, seed=SWEEP_SEED, name=f"level_{-level}")
        rows.append((level, sndr_db(stream, SWEEP_TONE)))
        report(f"{level:+d} dBFS at {SWEEP_TONE / 1e6:.2f} MHz: SNDR {rows[-1][1]:.2f} dB")
    return rows


def position_sweep(compiled, folder, report=print):
    """Peak SNDR at each tone position, the best over the levels near the
    peak, as (tone, SNDR, level) rows."""
    from .decimate import sndr_db

    rows = []
    for tone in POSITION_TONES:
        best = None
        for level in POSITION_LEVELS_DBFS:
            stream = record(compiled, folder, dbfs_to_volts(level), tone, SWEEP_SAMPLES, discard=SWEEP_DISCARD,
                            seed=SWEEP_SEED, name=f"position_{tone / 1e3:.1f}k_{-level}")
            reading = sndr_db(stream, tone)
            if best is None or reading > best[0]:
                best = (reading, level)
        rows.append((tone, *best))
        report(f"{tone / 1e6:.4f} MHz: peak SNDR {best[0]:.2f} dB at {best[1]:+d} dBFS")
    return rows


def peak_and_range(rows):
    """Peak SNDR, its level, and the dynamic range: the mean of SNDR less
    level over the low levels, where the SNDR follows the level dB for dB."""
    levels, sndrs = (np.array(column) for column in zip(*rows))
    best = int(np.argmax(sndrs))
    low = np.isin(levels, LOW_LEVELS_DBFS)
    if not low.any():
        raise ModelError("the sweep holds none of the low levels")
    return float(sndrs[best]), float(levels[best]), float(np.mean(sndrs[low] - levels[low]))


def main():
    parser = argparse.ArgumentParser(description="Run the kerbp model on its embedded typical parameters.")
    parser.parse_args()
    started = time.time()
    with tempfile.TemporaryDirectory() as folder:
        print(f"kerbp model, typical parameters of {TYPICAL_RUN}", flush=True)
        compiled = compile_model(folder)
        rows = sweep(compiled, folder, report=lambda text: print(f"  {text}", flush=True))
        peak, level, dynamic_range = peak_and_range(rows)
        count = 256
        tone = 65 * 42.8e6 / count
        stream = record(compiled, folder, 0.3, tone, count, discard=32, phase=np.pi / 2, seed=1, name="tone")
        from .spectrum import stf_db, tone_dbfs
        reading = tone_dbfs(stream, tone, count)
    print(f"peak_sndr_db = {peak:.2f}")
    print(f"peak_level_dbfs = {level:.1f}")
    print(f"dynamic_range_db = {dynamic_range:.2f}")
    print(f"tone_dbfs = {reading:.4f}")
    print(f"stf_error_db = {reading - (20 * np.log10(0.5) + stf_db(tone)):.4f}")
    print(f"wall_seconds = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
