"""Comparator offsets: the two-comparator search deck, the trip points and
their sign in the model."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocksim  # noqa: E402
import parameters  # noqa: E402
from kerbp import model, spectrum  # noqa: E402

# the design's nominal capacitors and instants, not the typical set's
IDEAL = model.NOMINAL | {"NOISE_ON": 0, "GAIN1": 1e15, "LOOP1": 1e15, "GAIN2": 1e15, "LOOP2": 1e15,
                         "UNITY1": 1e15, "UNITY2": 1e15, "SLEW1": 1e18, "SLEW2": 1e18}


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_offset_deck_holds_two_comparators_each_with_its_search(signoff_files):
    deck = blocksim.offset_deck((ROOT / "benches" / "comparator_offset.sp").read_text())
    lines = [line.strip() for line in deck.splitlines()]
    names = [line.split()[0].lower() for line in lines if re.match(r"^[a-z]\w*\s", line, re.I)
             and not re.match(r"^(meas|let|print|save|tran|set|if|else|end|echo)\b", line)]
    assert len(names) == len(set(names))
    assert [line.split()[:4] for line in lines if line.startswith("xcmp")] == [
        ["xcmp_a", "inp_a", "inn_a", "clk_a"], ["xcmp_b", "inp_b", "inn_b", "clk_b"]]
    assert sum(line.startswith("vdd ") for line in lines) == 1
    assert sum(line.startswith("tran ") for line in lines) == 1
    for name in ("a", "b"):
        assert f"let offset_mv_{name} = 1e3 * (o20_{name} + o21_{name} + o22_{name} + o23_{name}) / 4" in lines
        assert f"meas tran o20_{name} find v(off_{name}) at=209.85n" in lines


def test_offset_deck_without_a_search_fails(signoff_files):
    with pytest.raises(blocksim.SimulationError):
        blocksim.offset_deck("* title\nr1 a 0 1k\n.end\n")


def test_trip_points_are_read_in_volts(signoff_files, monkeypatch, tmp_path):
    monkeypatch.setattr(blocksim, "ngspice", lambda text, name, folder: "offset_mv_a = 3.25\noffset_mv_b = -1.5\n")
    assert blocksim.comparator_offsets(tmp_path) == pytest.approx({"a": 3.25e-3, "b": -1.5e-3})


def test_a_comparator_that_did_not_settle_fails(signoff_files, monkeypatch, tmp_path):
    monkeypatch.setattr(blocksim, "ngspice", lambda text, name, folder: "offset_mv_a = 3.25\n"
                        "comparator_offset: the search did not settle, so the offset lies beyond 50 mV\n")
    with pytest.raises(blocksim.SimulationError, match="offset_mv_b"):
        blocksim.comparator_offsets(tmp_path)


def test_model_offset_is_the_trip_point_negated():
    assert parameters.model_offsets({"a": 4e-3, "b": -2.5e-3}) == {"OFFSET_A": -4e-3, "OFFSET_B": 2.5e-3}


def tripping_loop(x, trip_even, trip_odd, g1=spectrum.G1, g2=spectrum.G2):
    """The loop equations with each comparator deciding high at or above its own trip point."""
    decisions = []
    state = {0: [0.0, 0.0, 0.0, 0.0], 1: [0.0, 0.0, 0.0, 0.0]}
    trips = {0: trip_even, 1: trip_odd}
    for n, sample in enumerate(x):
        y1, y2, v, held = state[n % 2]
        y1 = -y1 - g1 * (held - v)
        y2 = -y2 + g2 * (y1 + v)
        v = 1.0 if y2 >= trips[n % 2] else -1.0
        state[n % 2] = [y1, y2, v, sample]
        decisions.append(v)
    return np.array(decisions)


def test_model_decides_high_above_each_comparator_trip_point(tmp_path):
    # The record starts one sample into the loop's, so the model's path A
    # comparator is the loop's odd one
    trip_a, trip_b = 0.09, -0.05
    compiled = model.compile_model(tmp_path, IDEAL | parameters.model_offsets({"a": trip_a, "b": trip_b}))
    count, amplitude, tone, phase = 4000, 0.3, 10.76e6, 0.3
    bits = model.record(compiled, tmp_path, amplitude, tone, count, phase=phase)
    x = amplitude / spectrum.FULL_SCALE_V * np.sin(2 * np.pi * tone * (np.arange(count + 4) + 1) / spectrum.FS + phase)
    vref = model.DEFAULTS["VREF"]
    assert np.array_equal(bits, tripping_loop(x, trip_b / vref, trip_a / vref)[1:1 + count])
    assert not np.array_equal(bits, tripping_loop(x, -trip_b / vref, -trip_a / vref)[1:1 + count])
