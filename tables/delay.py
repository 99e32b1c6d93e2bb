#!/usr/bin/env python3
"""Gate delay tables for the SKY130 logic sizes used in the phase generator."""

import os
import subprocess
import sys
import tempfile

import numpy as np

from kerbp.ngspice import write_spiceinit

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
LIBRARY = os.path.join(PDK, "libs.tech/combined/sky130.lib.spice")
CELLS = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CORNERS = [("tt", "tt", 27, 1.8), ("ss_cold", "ss", -40, 1.62), ("ff_hot", "ff", 85, 1.98)]
LOADS_FF = [2, 5, 10, 20, 50, 100, 200, 500]
INPUT_RAMP_PS = 100
PERIOD_NS = 40.0
COLUMNS = ["corner", "gate", "load_ff", "fall_delay_ps", "rise_delay_ps",
           "fall_time_ps", "rise_time_ps"]

# Own gates are unit sizes, nfet W 1 um and pfet W 2 um at L 0.15 um
GATES = {
    "inv_unit": ("xg{i} in{i} out{i} vdd 0 inv_unit", "inv"),
    "nand2_unit": ("xg{i} in{i} vdd out{i} vdd 0 nand2_unit", "nand"),
    "sc_hd_inv_1": ("xg{i} in{i} 0 0 vdd vdd out{i} sky130_fd_sc_hd__inv_1", "inv"),
    "sc_hd_nand2_1": ("xg{i} in{i} vdd 0 0 vdd vdd out{i} sky130_fd_sc_hd__nand2_1", "nand"),
}


def mos(name, drain, gate, source, bulk, device, width):
    """Return one MOSFET line with its junction areas."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} w={width} l=0.15 "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")


def subcircuits():
    """Return the own unit inverter and NAND2."""
    return [".subckt inv_unit a y vdd vss",
            mos("xn", "y", "a", "vss", "vss", "nfet_01v8", 1.0),
            mos("xp", "y", "a", "vdd", "vdd", "pfet_01v8", 2.0),
            ".ends",
            ".subckt nand2_unit a b y vdd vss",
            mos("xn1", "y", "a", "mid", "vss", "nfet_01v8", 2.0),
            mos("xn2", "mid", "b", "vss", "vss", "nfet_01v8", 2.0),
            mos("xp1", "y", "a", "vdd", "vdd", "pfet_01v8", 2.0),
            mos("xp2", "y", "b", "vdd", "vdd", "pfet_01v8", 2.0),
            ".ends"]


def deck(process, temp, vdd):
    """Return one deck with every gate at every load, side by side."""
    ramp = INPUT_RAMP_PS * 1e-3
    half = PERIOD_NS / 2
    lines = [f"gate delay sweep {process}",
             f".lib {LIBRARY} {process}",
             f".include {CELLS}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 0.5n 0 {0.5 + ramp}n {vdd} {0.5 + half}n {vdd} "
             f"{0.5 + half + ramp}n 0)"]
    lines += subcircuits()
    index = 0
    entries = []
    for gate, (template, kind) in GATES.items():
        for load in LOADS_FF:
            lines.append(f"rin{index} in in{index} 1")
            lines.append(template.format(i=index))
            lines.append(f"cl{index} out{index} 0 {load}f")
            entries.append((gate, load, index))
            index += 1
    threshold = vdd / 2
    low, high = 0.1 * vdd, 0.9 * vdd
    lines += [".control", "set num_threads=1",
              f"tran 1p {PERIOD_NS + 1}n"]
    for gate, load, i in entries:
        lines += [f"meas tran tf{i} trig v(in{i}) val={threshold} rise=1 "
                  f"targ v(out{i}) val={threshold} fall=1",
                  f"meas tran tr{i} trig v(in{i}) val={threshold} fall=1 "
                  f"targ v(out{i}) val={threshold} rise=1",
                  f"meas tran sf{i} trig v(out{i}) val={high} fall=1 "
                  f"targ v(out{i}) val={low} fall=1",
                  f"meas tran sr{i} trig v(out{i}) val={low} rise=1 "
                  f"targ v(out{i}) val={high} rise=1"]
        lines.append(f"echo ROW {i} $&tf{i} $&tr{i} $&sf{i} $&sr{i}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", entries


def run(name, process, temp, vdd, folder):
    """Simulate one corner and return its rows."""
    text, entries = deck(process, temp, vdd)
    path = os.path.join(folder, f"delay_{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                            check=False, cwd=folder)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("ROW "):
            fields = line.split()
            if len(fields) == 6:
                values[int(fields[1])] = [float(field) for field in fields[2:6]]
    if result.returncode != 0 or len(values) != len(entries):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"delay sweep failed at {name}")
    rows = []
    for gate, load, i in entries:
        delays = np.array(values[i]) * 1e12
        rows.append([name, gate, load] + [f"{value:.1f}" for value in delays])
    return rows


def main():
    """Write one table a corner."""
    here = os.path.dirname(os.path.abspath(__file__))
    with tempfile.TemporaryDirectory() as folder:
        for name, process, temp, vdd in CORNERS:
            print(f"delay sweep at {name} ({process}, {vdd} V, {temp} C)", flush=True)
            rows = run(name, process, temp, vdd, folder)
            output = os.path.join(here, f"delay_{name}.csv")
            with open(output, "w") as handle:
                handle.write(f"# generated by tables/delay.py: input ramp {INPUT_RAMP_PS} ps "
                             "0-100%, delays at 50%, times 10-90%, own gates nfet W 1 um, "
                             "pfet W 2 um, L 0.15 um (NAND2 nfets W 2 um)\n")
                handle.write(",".join(COLUMNS) + "\n")
                for row in rows:
                    handle.write(",".join(str(value) for value in row) + "\n")
            print(f"wrote {output}", flush=True)


if __name__ == "__main__":
    main()
