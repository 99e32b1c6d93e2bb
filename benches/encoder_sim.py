#!/usr/bin/env python3
"""kerbp phase encoder logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "kerbp_encoder_tb.sv"
RTL = ROOT / "rtl" / "kerbp_encoder.sv"
GATES = ROOT / "build" / "kerbp_encoder.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SUMMARY = re.compile(r"^encoder_tb summary: checks (\d+) failures (\d+) unknowns (\d+)\s*$", re.M)


def say(text):
    print(f"encoder_sim: {text}", flush=True)


def fail(text):
    sys.exit(f"encoder_sim: {text}")


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, text=True)
    log.write_text(result.stdout)
    if result.returncode:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        fail(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def simulate(name, sources, defines, folder):
    say(f"{name}: compiling {', '.join(source.name for source in sources)}")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(image), str(BENCH), *map(str, sources)],
        folder / f"{name}_compile.log")

    say(f"{name}: running")
    text = run(["vvp", "-n", str(image)], folder / f"{name}.log")
    for line in text.splitlines():
        if line.startswith(("mismatch", "encoder_tb:")):
            say(f"{name}: {line}")
    match = SUMMARY.search(text)
    if not match:
        fail(f"{name}: the testbench printed no summary line (log {folder / name}.log)")
    checks, failures, unknowns = map(int, match.groups())
    if checks == 0:
        fail(f"{name}: the testbench made no checks")
    say(f"{name}: {checks} checks, {failures} failures, {unknowns} unknown outputs")
    return failures, unknowns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        fail("SIGNOFF_DIR is not set to a folder")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"missing tool: {tool}")

    # check the netlist and the cell models before the first run
    if not GATES.is_file():
        fail(f"missing {GATES.relative_to(ROOT)}: run make encoder")
    models = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            fail(f"missing cell models {model}")

    # The kit's functional models give every flip-flop 1 ns from clock to
    # output and the gates none, which the quarter-period compare point covers.
    totals = [0, 0]
    for name, sources, defines in (
            ("rtl", [RTL], []),
            ("gates", [GATES, *models], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])):
        failures, unknowns = simulate(name, sources, defines, folder)
        totals[0] += failures
        totals[1] += unknowns

    print(f"failures = {totals[0]}")
    print(f"unknown_outputs = {totals[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
