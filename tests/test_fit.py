"""Known-answer tests of kerbp.fit."""

import numpy as np
import pytest

from kerbp import fit

SLOTS = 400


def records(poles, inputs, dacs, seed=7):
    """Both resonators driven by a tone and a random decision stream, with
    RES1's coefficients set for each slot class."""
    generator = np.random.default_rng(seed)
    x = 0.3 * np.cos(2 * np.pi * 0.254 * np.arange(SLOTS))
    decision = np.sign(generator.standard_normal(SLOTS))
    y1 = np.zeros(SLOTS)
    y2 = np.zeros(SLOTS)
    for n in range(2, SLOTS):
        cls = n % 4
        y1[n] = poles[cls] * y1[n - 2] + inputs[cls] * x[n - 1] + dacs[cls] * decision[n - 1]
        y2[n] = -y2[n - 2] + 0.25 * y1[n - 1] + 0.15 * decision[n - 2]
    return y1, y2, x, decision


@pytest.mark.parametrize("poles, inputs, dacs", [
    ((-1.014, -0.988, -0.988, -1.014), (-0.188, -0.216, -0.216, -0.188), (0.1227, 0.1201, 0.1201, 0.1227)),
    ((-0.988, -1.014, -1.014, -0.988), (-0.216, -0.188, -0.188, -0.216), (0.1201, 0.1227, 0.1227, 0.1201)),
])
def test_class_coefficients_known_answer(poles, inputs, dacs):
    classes = fit.slot_classes(*records(poles, inputs, dacs))
    for cls, found in enumerate(classes):
        assert found["res1"]["pole"] == pytest.approx(poles[cls], abs=1e-9)
        assert found["res1"]["input"] == pytest.approx(inputs[cls], abs=1e-9)
        assert found["res1"]["dac"] == pytest.approx(dacs[cls], abs=1e-9)
        assert found["res2"]["pole"] == pytest.approx(-1.0, abs=1e-9)
        assert found["res2"]["input"] == pytest.approx(0.25, abs=1e-9)


def test_short_record_fails():
    y1, y2, x, decision = records((-1,) * 4, (-0.2,) * 4, (0.12,) * 4)
    with pytest.raises(fit.FitError):
        fit.slot_classes(y1[:40], y2[:40], x[:40], decision[:40])


def test_unequal_lengths_fail():
    y1, y2, x, decision = records((-1,) * 4, (-0.2,) * 4, (0.12,) * 4)
    with pytest.raises(fit.FitError):
        fit.slot_classes(y1, y2[:-1], x, decision)
