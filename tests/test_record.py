"""Tests of the tone-record measurements and the raw reader."""

import shutil
import subprocess

import numpy as np
import pytest

from kerbp import rawfile, record
from kerbp.spectrum import RecordError


def square(time, period, delay, high=1.8):
    phase = ((time - delay) % period) / period
    return np.where(phase < 0.5, high, 0.0)


def test_capture_reads_each_output_at_the_rising_edge():
    time = np.linspace(0, 100e-9, 100001)
    clock = square(time, 10e-9, 2e-9)
    path_a = square(time, 20e-9, 0.0)
    path_b = 1.8 - path_a
    bits, edges = record.capture(time, clock, [path_a, path_b], 0.9, 0.0, 8)
    assert edges[0] == pytest.approx(2e-9, abs=2e-12)
    assert np.diff(edges) == pytest.approx(np.full(7, 10e-9), abs=2e-12)
    assert bits[:, 0].tolist() == [1, -1, 1, -1, 1, -1, 1, -1]
    assert np.array_equal(bits[:, 1], -bits[:, 0])


def test_capture_of_a_short_record_fails():
    time = np.linspace(0, 30e-9, 3001)
    clock = square(time, 10e-9, 2e-9)
    with pytest.raises(RecordError, match="clock edges"):
        record.capture(time, clock, [clock], 0.9, 0.0, 8)


def test_average_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    volts = np.full_like(time, 1.8)
    amps = 1e-3 * (1 + np.sin(2 * np.pi * 5e6 * time))
    power = record.average_power(time, [(volts, amps), (volts, np.full_like(time, 2e-3))], 0, 1e-6)
    assert power == pytest.approx(5.4e-3, rel=1e-3)
    with pytest.raises(RecordError):
        record.average_power(time, [(volts, amps)], 0, 2e-6)


def write_raw(path, names, values, points=None):
    points = values.shape[0] if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_raw_reader_known_answer(tmp_path):
    values = np.column_stack([np.arange(5.0), np.arange(5.0) ** 2])
    write_raw(tmp_path / "a.raw", ["time", "v(Out)"], values)
    data = rawfile.read(tmp_path / "a.raw")
    assert data["v(out)"].tolist() == [0, 1, 4, 9, 16]
    write_raw(tmp_path / "b.raw", ["time", "v(out)"], values, points=6)
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_text("Title: x\nValues:\n0 1\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "c.raw")


def test_raw_reader_on_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed by this test"
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc step\nv1 in 0 pulse(0 1 0 1p 1p 1 2)\nr1 in out 1k\nc1 out 0 1n\n"
        ".tran 10n 5u\n.control\nset num_threads=1\nrun\nset filetype=binary\n"
        f"write {tmp_path / 'rc.raw'} v(out)\n.endc\n.end\n")
    subprocess.run([ngspice, "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    data = rawfile.read(tmp_path / "rc.raw")
    out = record.sample(data["time"], data["v(out)"], [1e-6, 3e-6])
    assert out == pytest.approx(1 - np.exp(-np.array([1.0, 3.0])), abs=2e-3)


def test_settled_from_reads_the_first_strobe_that_stays_inside():
    instants = np.arange(20) * 10e-9
    fast = 0.8 + 0.5 * np.exp(-instants / 20e-9)
    slow = 1.0 - 0.6 * np.exp(-instants / 40e-9)
    # fast is within 10 mV from 80 ns (0.5 e^-4 = 9.2 mV), slow from 160 ns (0.6 e^-4 = 11 mV at 160)
    assert record.settled_from(instants, [fast, slow], [0.8, 1.0], 0.01) == pytest.approx(170e-9)
    assert record.settled_from(instants, [slow, fast], [1.0, 0.8], 0.01) == pytest.approx(170e-9)
    assert record.settled_from(instants, [fast], [0.8], 0.01) == pytest.approx(80e-9)


def test_settled_from_counts_a_late_departure():
    instants = np.arange(10) * 1e-9
    wave = np.full(10, 0.5)
    wave[6] = 0.52
    assert record.settled_from(instants, [wave], [0.5], 0.01) == pytest.approx(7e-9)


def test_settled_from_refuses_a_level_away_at_the_end():
    instants = np.arange(5) * 1e-9
    with pytest.raises(RecordError):
        record.settled_from(instants, [np.full(5, 0.9)], [0.8], 0.01)
    with pytest.raises(RecordError):
        record.settled_from(instants[:4], [np.full(5, 0.8)], [0.8], 0.01)
