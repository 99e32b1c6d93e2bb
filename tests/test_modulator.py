"""Tests of the modulator bench's alignment of the model with the record."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator  # noqa: E402
from kerbp import spectrum  # noqa: E402

SLOT = modulator.SLOT


def early_phase(slots, high_in_odd=True, late=0.54e-9):
    """A p2e-like wave, high through odd slots and falling `late` into the next."""
    time = np.arange(0, slots * SLOT, 10e-12)
    slot = np.floor((time - late) / SLOT).astype(int)
    wave = np.where((slot % 2 == 1) == high_in_odd, 1.8, 0.0)
    return time, wave


def test_decision_is_the_early_fall_one_and_a_half_slots_before_capture():
    time, wave = early_phase(40)
    edges = (np.arange(5, 37, 2) + 12.2e-9 / SLOT) * SLOT
    instants = modulator.decision_instants(time, wave, 0.9, edges)
    assert np.allclose(edges - instants, SLOT + 12.2e-9 - 0.54e-9, atol=20e-12)


def test_early_phase_of_the_wrong_slots_fails():
    time, wave = early_phase(40, high_in_odd=False)
    edges = (np.arange(5, 37, 2) + 12.2e-9 / SLOT) * SLOT
    with pytest.raises(spectrum.RecordError):
        modulator.decision_instants(time, wave, 0.9, edges)


def test_capture_before_any_fall_fails():
    time, wave = early_phase(40)
    with pytest.raises(spectrum.RecordError):
        modulator.decision_instants(time, wave, 0.9, [0.3 * SLOT, 5.5 * SLOT])

