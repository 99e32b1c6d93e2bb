#!/usr/bin/env python3
"""kerbp phase encoder place and route"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "kerbp_encoder.sdc"
DRC_MARKER = re.compile(r"^\s*violation type:", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


def say(text):
    print(f"encoder_flow: {text}", flush=True)


def fail(text):
    sys.exit(f"encoder_flow: {text}")


def tail(path, lines=8):
    text = path.read_text(errors="replace") if path.exists() else ""
    return "\n".join(text.splitlines()[-lines:])


def make(work, targets, log):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work.parent, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode:
        fail(f"make {' '.join(targets)} exited with {result.returncode} (log {log}):\n{tail(log)}")


def settings(work, names):
    log = work.parent / "flow_settings.log"
    make(work, ["-s", *(f"print-{name}" for name in names)], log)
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail(f"the flow does not set {', '.join(missing)}")
    return values


def metrics(path, keys):
    if not path.is_file():
        fail(f"missing flow metrics {path}")
    data = json.loads(path.read_text())
    missing = [key for key in keys if key not in data]
    if missing:
        fail(f"{path.name} lacks {', '.join(missing)}")
    return {key: int(data[key]) for key in keys}


def route_violations(reports, logs):
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"missing detailed-route DRC report {drc_report}")
    drc = len(DRC_MARKER.findall(drc_report.read_text(errors="replace")))

    # The report and the router's metric must agree, or one was not read right.
    route = metrics(logs / "5_2_route.json",
                    ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    if route["detailedroute__route__drc_errors"] != drc:
        fail(f"{drc_report.name} lists {drc} violations, the router's metric "
             f"{route['detailedroute__route__drc_errors']}")

    final = metrics(logs / "6_report.json",
                    ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                     "finish__timing__drv__max_fanout"])
    counts = {
        "detailed-route DRC": drc,
        "antenna nets": route["detailedroute__antenna__violating__nets"],
        "max slew": final["finish__timing__drv__max_slew"],
        "max capacitance": final["finish__timing__drv__max_cap"],
        "max fanout": final["finish__timing__drv__max_fanout"],
    }
    say("violations: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    return sum(counts.values())


def corner_slack(corner, liberty, results, folder):
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    script.write_text(f"""read_db {results / '6_final.odb'}
read_liberty {liberty}
read_sdc {SDC}
set_propagated_clock [all_clocks]
read_spef {results / '6_final.spef'}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
""")
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode:
        fail(f"OpenSTA at the {corner} corner exited with {result.returncode} (log {log}):\n{tail(log)}")
    text = log.read_text(errors="replace")
    if re.search(r"^\[?ERROR", text, re.M):
        fail(f"OpenSTA at the {corner} corner reported an error (log {log})")
    slacks = {}
    for check, value in WORST.findall(text):
        try:
            slacks[check] = float(value)
        except ValueError:
            fail(f"unreadable {check} slack {value!r} at the {corner} corner (log {log})")
    if set(slacks) != {"max", "min"} or any(abs(value) > 1e6 for value in slacks.values()):
        fail(f"no finite setup and hold slack at the {corner} corner (log {log})")
    say(f"{corner}: setup slack {slacks['max']:.4f} ns, hold slack {slacks['min']:.4f} ns")
    return {("setup", corner): slacks["max"], ("hold", corner): slacks["min"]}


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            fail(f"missing tool: {tool}")

    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    values = settings(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                             "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    libraries = {"slow": values["SLOW_LIB_FILES"], "fast": values["FAST_LIB_FILES"]}
    for corner, liberty in libraries.items():
        if len(liberty.split()) != 1 or not Path(liberty).is_file():
            fail(f"the {corner} corner needs one Liberty file, not {liberty!r}")
        say(f"{corner} corner: {Path(liberty).name}")

    # run the stock flow from synthesis to the final report
    say(f"running the stock flow in {work}")
    before = os.times()
    make(work, ["finish"], folder / "flow.log")
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    say(f"flow done, {cpu:.0f} s of CPU")

    results = Path(values["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {results / name}")
    violations = route_violations(Path(values["REPORTS_DIR"]), Path(values["LOG_DIR"]))

    # read the routed block back one corner at a time, with the derate of the SDC
    slacks = {}
    for corner, liberty in libraries.items():
        slacks.update(corner_slack(corner, liberty, results, folder))
    (check, corner), worst = min(slacks.items(), key=lambda item: item[1])
    say(f"worst slack: {check} at the {corner} corner")

    print(f"route_violations = {violations}")
    print(f"slack_ns = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
