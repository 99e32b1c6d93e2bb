"""Known-answer tests of the trim search on the real-number model, typical set."""

import numpy as np
import pytest

from kerbp import model, spectrum, trim

# Bit 0 of the code moves Cs1B by TRIM_W0, so path B's g1 on input and DAC alike
RATIO = model.DEFAULTS["TRIM_W0"] / model.DEFAULTS["CS1B"]
STEP_IMAGE = -RATIO * np.conj(1 - spectrum.linear_stf(trim.TONE_HZ)) / 2
STEP_SECONDS = abs(STEP_IMAGE) / (np.pi * trim.TONE_HZ)


def model_measure(folder, steps):
    """measure(code) on the model compiled with path B late by `steps` trim steps."""
    # the typical set's paths, path B made the same as path A but late
    late = {"DELAY_B": model.DEFAULTS["DELAY_A"] + steps * STEP_SECONDS, "TAU_B": model.DEFAULTS["TAU_A"],
            "CS1B": model.DEFAULTS["CS1A"], "CH1B": model.DEFAULTS["CH1A"]}
    compiled = model.compile_model(folder, late, simulator="verilator")
    amplitude = model.dbfs_to_volts(trim.LEVEL_DBFS)

    def measure(code):
        return model.record(compiled, folder, amplitude, trim.TONE_HZ, trim.DISCARD + trim.RECORD,
                            code=code, seed=100 + code)

    return measure


def cancelling_code(steps):
    image = 1j * np.pi * trim.TONE_HZ * steps * STEP_SECONDS
    return trim.MID_CODE - (image * np.conj(STEP_IMAGE)).real / abs(STEP_IMAGE) ** 2


@pytest.mark.parametrize("steps", [2.5, -5.5])
def test_model_search_ends_on_the_best_code(tmp_path, steps):
    measure = model_measure(tmp_path, steps)
    images = {code: abs(trim.record_image(measure(code), code)) for code in range(trim.CODES)}
    best = min(images, key=images.get)
    result = trim.search(measure)
    target = cancelling_code(steps)
    print(f"delay {steps:+.1f} steps: code {result.code}, best {best}, cancelling {target:.2f}, "
          f"images {images[result.code]:.2e} at the code, {images[best]:.2e} at the best")
    assert abs(result.code - target) <= 1
    assert result.code == best or images[result.code] <= images[best] + 3e-5


@pytest.mark.parametrize("steps, end", [(10.0, 0), (-10.0, trim.CODES - 1)])
def test_model_mismatch_beyond_the_span_ends_on_an_end_code(tmp_path, steps, end):
    result = trim.search(model_measure(tmp_path, steps))
    assert result.code == end
