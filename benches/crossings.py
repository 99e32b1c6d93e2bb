#!/usr/bin/env python3
"""kerbp crossings of the corners"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kerbp.ngspice import write_spiceinit  # noqa: E402

CONFIG = "signoff/kerbp.toml"
BENCHES = ["comparator", "phasegen", "ota_ac", "res1_settle", "res2_settle", "startup"]

# Each crossing names a corner of the locked limits and what it moves. A
# passive swap turns the corner's resistor and capacitor models to the other
# extreme, which signoff's own corners never pair with that process.
CROSSINGS = {
    "ff_1v62_85c": ("ff_hot", {"vdd": 1.62, "vddd": 1.62, "temp": 85}, None),
    "ff_1v98_m40c": ("ff_hot", {"temp": -40}, None),
    "ss_1v98_85c": ("ss_cold", {"vdd": 1.98, "vddd": 1.98, "temp": 85}, None),
    "ff_rc_high": ("ff_hot", {}, ("low", "high")),
    "ss_rc_low": ("ss_cold", {}, ("high", "low")),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


def say(text):
    print(f"crossings: {text}", flush=True)


def uses_vdd(bench):
    deck = ROOT / "benches" / f"{bench}.sp"
    return "{vdd}" in deck.read_text()


def signoff_sim(bench, corner, moves, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    for name, value in moves.items():
        if name == "vdd" and not uses_vdd(bench):
            continue
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RuntimeError(f"{bench} at {corner} {moves}: signoff sim exit {result.returncode}")
    for line in result.stdout.splitlines():
        if line.startswith("row "):
            say(f"{bench} at {corner} {moves}: {line}")
    figures = {}
    for folder in sorted(out.glob(f"spec/{bench}/*/")):
        for name, value in printed([folder / "run.log", folder / "post.log"]).items():
            figures[f"{folder.name}.{name}"] = value
    if not figures:
        raise RuntimeError(f"{bench} at {corner} {moves}: no figures printed")
    return figures


def printed(logs):
    """Every 'name = value' line of the logs, repeated names numbered."""
    figures = {}
    for log in logs:
        if not log.exists():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                name = match.group(1).lower()
                count = sum(1 for key in figures if key == name or key.startswith(f"{name}#"))
                figures[f"{name}#{count + 1}" if count else name] = match.group(2)
    return figures


def swap_passives(run_sp, old, new):
    text = run_sp.read_text()
    swapped = re.sub(rf"parameters_(res|cap)_{old}\.spice", rf"parameters_\1_{new}.spice", text)
    swapped = swapped.replace(f"res_{old}__cap_{old}", f"res_{new}__cap_{new}")
    if swapped.count(f"_{new}") < 4:
        raise RuntimeError(f"{run_sp}: passive models not found in the header")
    run_sp.write_text(swapped)


def rerun(bench, folder):
    """Run a deck again after its passive models were swapped, with its post script."""
    run_sp = folder / "run.sp"
    write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", str(run_sp)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout)
    if result.returncode or re.search(r"^error", result.stdout, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{bench} in {folder}: ngspice failed")
    post = {"startup": "benches/startup_post.py"}.get(bench)
    if post:
        env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDDD": vddd_of(run_sp)}
        result = subprocess.run([sys.executable, post], cwd=ROOT, capture_output=True, text=True,
                                env={**os.environ, **env})
        if result.returncode:
            raise RuntimeError(f"{bench} post script failed: {result.stderr[-300:]}")
        (folder / "post.log").write_text(result.stdout)
    figures = printed([folder / "run.log", folder / "post.log"])
    if not figures:
        raise RuntimeError(f"{bench} in {folder}: no figures printed")
    return figures


def vddd_of(run_sp):
    match = re.search(r"^\.param vddd=([0-9.]+)", run_sp.read_text(), re.MULTILINE)
    if not match:
        raise RuntimeError(f"{run_sp}: no vddd parameter")
    return match.group(1)


def run_one(crossing, bench, out_root):
    corner, moves, swap = CROSSINGS[crossing]
    out = out_root / crossing / bench
    out.mkdir(parents=True, exist_ok=True)
    say(f"{crossing} {bench}")
    figures = signoff_sim(bench, corner, moves, out)
    if swap:
        figures = {}
        for run_sp in sorted(out.glob(f"spec/{bench}/*/run.sp")):
            swap_passives(run_sp, *swap)
            for name, value in rerun(bench, run_sp.parent).items():
                figures[f"{run_sp.parent.name}.{name}"] = value
    return crossing, bench, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--only", nargs="*", help="crossings to run")
    parser.add_argument("--benches", nargs="*", default=BENCHES)
    args = parser.parse_args()
    out_root = ROOT / args.out
    crossings = args.only or list(CROSSINGS)
    jobs = [(c, b) for c in crossings for b in args.benches]
    failed = 0
    rows = []
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_one, c, b, out_root) for c, b in jobs]
        for future in futures:
            try:
                crossing, bench, figures = future.result()
            except RuntimeError as error:
                say(f"FAILED {error}")
                failed += 1
                continue
            for name, value in sorted(figures.items()):
                rows.append(f"{crossing},{bench},{name},{value}")
    (out_root / "figures.csv").write_text("crossing,bench,figure,value\n" + "\n".join(rows) + "\n")
    say(f"{len(jobs) - failed} runs, {failed} failed; figures in {out_root / 'figures.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
