"""Known-answer tests of the trim search on the behavioural loop."""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kerbp import loop, spectrum, trim
from kerbp.spectrum import FS, G1, RecordError

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# Path B's g1 moves by 0.19% a code, about 2.5 ps of path B delay at the tone
TRIM_STEP = 0.0019
PHASE = 0.3
NOISE_RMS = 2e-4
STEP_IMAGE = -TRIM_STEP * np.conj(1 - spectrum.linear_stf(trim.TONE_HZ)) / 2
STEP_SECONDS = abs(STEP_IMAGE) / (np.pi * trim.TONE_HZ)

# Path B delays in trim steps: inside the span, then beyond each end
INSIDE = [2.5, -2.5, 5.5, -5.5]
BEYOND = [10.0, -10.0]

_records = {}


def behavioural_measure(steps, amplitude=0.5, trim_step=TRIM_STEP):
    """measure(code) on the behavioural loop with path B late by `steps` trim steps.

    Every record starts the loop from rest with the tone at the same phase
    and its own noise seed, and is kept for the next search of the same case.
    """
    skew = steps * STEP_SECONDS
    count = trim.DISCARD + trim.RECORD

    def measure(code):
        key = (steps, amplitude, trim_step, code)
        if key not in _records:
            x = loop.tone(count, trim.TONE_HZ, amplitude, phase=PHASE, skew=skew)
            g1_b = G1 * (1 + (code - trim.MID_CODE) * trim_step)
            bits = loop.decisions(x, g1_b=g1_b, noise_rms=NOISE_RMS, seed=loop.NOISE_SEED + code)
            _records[key] = bits.astype(np.int8)
        return _records[key]

    return measure


def cancelling_code(steps):
    """Code that cancels the delay's image along the trim's step, from the linear STF."""
    image = 1j * np.pi * trim.TONE_HZ * steps * STEP_SECONDS
    return trim.MID_CODE - (image * np.conj(STEP_IMAGE)).real / abs(STEP_IMAGE) ** 2


def all_images(steps):
    measure = behavioural_measure(steps)
    return {code: trim.record_image(measure(code), code) for code in range(trim.CODES)}


def noise_of(images):
    # Scatter of the 16 images about a quadratic in the code, for both parts
    codes = np.arange(trim.CODES)
    values = np.array([images[code] for code in codes])
    scatter = []
    for part in (values.real, values.imag):
        fit = np.polyval(np.polyfit(codes, part, 2), codes)
        scatter.append(np.sqrt(np.sum((part - fit) ** 2) / (codes.size - 3)))
    return float(np.hypot(*scatter))


def check_inside(search, steps):
    """Raise AssertionError unless the search ends on the best code of the case."""
    images = all_images(steps)
    result = search(behavioural_measure(steps))
    magnitudes = {code: abs(image) for code, image in images.items()}
    best = min(magnitudes, key=magnitudes.get)
    tolerance = 3 * noise_of(images)
    accepted = [code for code in magnitudes if magnitudes[code] <= magnitudes[best] + tolerance]
    target = cancelling_code(steps)
    print(f"delay {steps:+.1f} steps: code {result.code}, best {best}, accepted {accepted}, "
          f"cancelling {target:.2f}, noise {tolerance / 3:.1e}, {result.records} records")

    assert result.code in accepted, f"code {result.code} is not the best ({accepted})"
    assert abs(result.code - target) <= 1, f"code {result.code} is not within one step of {target:.2f}"
    for code, image in result.images.items():
        assert image == images[code]


def check_beyond(search, steps):
    end = 0 if cancelling_code(steps) < 0 else trim.CODES - 1
    result = search(behavioural_measure(steps))
    print(f"delay {steps:+.1f} steps: code {result.code}, end {end}")
    assert result.code == end, f"code {result.code} instead of the end code {end}"


@pytest.mark.parametrize("steps", INSIDE)
def test_search_ends_on_the_best_code(steps):
    check_inside(trim.search, steps)


@pytest.mark.parametrize("steps", BEYOND)
def test_mismatch_beyond_the_span_ends_on_an_end_code(steps):
    check_beyond(trim.search, steps)


def test_search_result():
    result = trim.search(behavioural_measure(2.5))
    expected = STEP_IMAGE / abs(STEP_IMAGE)
    angle = np.degrees(np.angle(result.direction / expected))
    print(f"direction {np.degrees(np.angle(result.direction)):.1f} deg, {angle:+.1f} deg from the linear STF's")
    assert abs(result.direction) == pytest.approx(1.0)
    assert abs(angle) < 5
    assert {0, trim.CODES - 1, trim.MID_CODE} <= set(result.images)
    assert result.records == len(result.images) in (5, 6)
    assert trim.tester_seconds(result.records) == pytest.approx(
        result.records * (trim.DISCARD + trim.RECORD) / 42.8e6)
    assert trim.tester_seconds(6) == pytest.approx(37.3e-3, abs=0.1e-3)


def test_record_settings():
    assert trim.IMAGE_HZ == pytest.approx(10.64e6)
    assert trim.MID_CODE == 0b1000
    assert trim.CODES == 16


def test_truncated_record_raises():
    measure = behavioural_measure(2.5)
    with pytest.raises(trim.TrimError, match="truncated"):
        trim.search(lambda code: measure(code)[:-1])
    with pytest.raises(RecordError, match="other than"):
        trim.search(lambda code: np.maximum(measure(code), 0))


def test_missing_tone_raises():
    with pytest.raises(trim.TrimError, match="not found"):
        trim.search(behavioural_measure(2.5, amplitude=0.05))


def test_trim_that_does_not_act_raises():
    with pytest.raises(trim.TrimError, match="no direction"):
        trim.search(behavioural_measure(2.5, trim_step=0.0))


def faulty_search(tmp_path, name):
    """search() of a copy of kerbp/trim.py with the patch tests/faults/NAME applied."""
    patcher = shutil.which("patch")
    assert patcher, "the patch command is needed to plant the trim faults"
    copy = tmp_path / "kerbp" / "trim.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "kerbp" / "trim.py", copy)
    subprocess.run([patcher, "-p1", "-d", str(tmp_path), "-i", str(FAULTS / name)],
                   check=True, capture_output=True, text=True)
    assert copy.read_text() != (ROOT / "kerbp" / "trim.py").read_text()

    # Load the copy inside the kerbp package so its relative imports resolve
    spec = importlib.util.spec_from_file_location(f"kerbp.fault_{copy.stem}_{name[:-6]}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.search


@pytest.mark.parametrize("name", ["trim_opposite_sign.patch", "trim_stuck_at_mid_code.patch"])
def test_planted_search_faults_fail_the_known_answers(tmp_path, name):
    search = faulty_search(tmp_path, name)
    failed = []
    for steps in INSIDE:
        try:
            check_inside(search, steps)
        except AssertionError as err:
            failed.append((steps, str(err).splitlines()[0]))
    for steps in BEYOND:
        try:
            check_beyond(search, steps)
        except AssertionError as err:
            failed.append((steps, str(err).splitlines()[0]))
    print(f"{name}: {len(failed)} of {len(INSIDE) + len(BEYOND)} cases fail")
    assert len(failed) == len(INSIDE) + len(BEYOND)
