#!/usr/bin/env python3
"""kerbp typical model parameters from a model run at tt"""

import argparse
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kerbp import model  # noqa: E402

PARAMETER = re.compile(r"^model: ([A-Z][A-Z0-9_]*) = ([-+0-9.eE]+)$", re.M)


def read_parameters(log_text):
    """The parameters that the model bench printed, each once."""
    found = {}
    for name, value in PARAMETER.findall(log_text):
        if name in found:
            raise SystemExit(f"typical: {name} is printed twice in the run's log")
        found[name] = float(value)
    unknown = set(found) - set(model.DEFAULTS)
    if unknown:
        raise SystemExit(f"typical: the run printed parameters the model lacks: {sorted(unknown)}")
    if len(found) < 20:
        raise SystemExit(f"typical: the run printed {len(found)} parameters, not a whole set")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="command.log of the model bench at tt")
    parser.add_argument("--out", type=Path, default=ROOT / "kerbp" / "typical.json")
    args = parser.parse_args()
    if not args.log.exists():
        sys.exit(f"typical: no log at {args.log}")
    text = args.log.read_text(errors="replace")
    if "model: tt:" not in text:
        sys.exit(f"typical: {args.log} is not a run at tt")
    parameters = read_parameters(text)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    run = (f"signoff sim signoff/kerbp.toml model --corner tt on commit {commit}"
           f"{' with uncommitted changes' if dirty else ''}, {datetime.date.today().isoformat()}")
    document = {"generated_by": "benches/typical.py (make typical); do not edit by hand",
                "run": run, "parameters": dict(sorted(parameters.items()))}
    args.out.write_text(json.dumps(document, indent=2) + "\n")
    print(f"typical: {len(parameters)} parameters from {run} written to {args.out}")


if __name__ == "__main__":
    main()
