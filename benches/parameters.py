"""Model parameters from the block simulations of one corner and draw."""

import os
import sys
from pathlib import Path

import blocksim
from blocksim import cpu_seconds


def run_folder(bench):
    """This run's folder and corner; the bench must run through signoff."""
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            sys.exit(f"{bench}: {key} is not set; run this bench through signoff")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]


def model_offsets(trips):
    """OFFSET_A and OFFSET_B of the model from each comparator's trip point
    (V). A comparator decides high above its trip point, and the model adds
    OFFSET to y2 before the sign, so OFFSET is the trip point negated."""
    return {"OFFSET_A": -trips["a"], "OFFSET_B": -trips["b"]}


def model_parameters(folder, say):
    """Parameters of kerbp_model from this run's block simulations: both
    amplifiers in their resonator feedback, and RES1's paths and both
    comparators' offsets on this run's mismatch draw. A run without samples
    has no draw, so its comparators have no offset. RES2 keeps its nominal
    capacitors."""
    temp = float(os.environ["SIGNOFF_TEMP"])
    started = cpu_seconds()
    amplifiers = blocksim.ota(folder / "ota")
    paths = blocksim.paths(folder / "paths")
    trips = blocksim.comparator_offsets(folder / "comparators") if os.environ.get("SIGNOFF_SEED") else None
    say(f"block simulations done in {cpu_seconds() - started:.1f} s of CPU")
    values = {"TEMP_K": temp + 273.15}
    for number, name in ((1, "ota1"), (2, "ota2")):
        figures = amplifiers[name]
        values |= {f"GAIN{number}": figures["gain"], f"LOOP{number}": figures["loop_gain"],
                   f"UNITY{number}": figures["unity_hz"], f"SLEW{number}": figures["slew_v_per_s"],
                   f"NOISE{number}": figures["noise_v_rms"], f"KEPT{number}": figures["held_v_rms"],
                   f"CARRY{number}": figures["carried_v_rms"]}
    values |= {"CS1A": paths["cs_a"], "CS1B": paths["cs_b"], "TRIM_W3": paths["trim_w3"],
               "TRIM_W2": paths["trim_w2"], "TRIM_W1": paths["trim_w1"], "TRIM_W0": paths["trim_w0"],
               "CH1A": paths["ch_a"], "CH1B": paths["ch_b"], "DELAY_A": paths["delay_a"],
               "DELAY_B": paths["delay_b"], "TAU_A": paths["tau_a"], "TAU_B": paths["tau_b"]}
    if trips:
        values |= model_offsets(trips)
        paths |= {"offset_a_mv": 1e3 * trips["a"], "offset_b_mv": 1e3 * trips["b"]}
    for name, value in sorted(values.items()):
        say(f"{name} = {value:.6g}")
    return values, paths
