"""Known-answer tests of kerbp.spectrum and the behavioural loop."""

from pathlib import Path

import numpy as np
import pytest

from kerbp import loop, spectrum
from kerbp.spectrum import FS, RecordError

CASES = Path(__file__).resolve().parent / "cases"
N = 256
TONE = 65 * FS / N


def sine(amplitude, k, n=N, phase=0.0):
    return amplitude * np.cos(2 * np.pi * k * np.arange(n) / n + phase)


def test_tone_level_known_answer():
    assert spectrum.tone_dbfs(sine(0.25, 65), TONE, N) == pytest.approx(-12.041, abs=1e-3)
    assert spectrum.tone_dbfs(sine(0.5, 65, phase=1.1), TONE, N) == pytest.approx(-6.021, abs=1e-3)


def test_linear_stf_of_the_design():
    assert spectrum.stf_db(TONE) == pytest.approx(0.098, abs=2e-3)
    assert spectrum.linear_stf(FS / 4) == pytest.approx(1.0 + 0j, abs=1e-9)


@pytest.mark.parametrize("k", [63, 65])
@pytest.mark.parametrize("epsilon", [0.01, -0.003])
def test_image_of_a_path_gain_error(k, epsilon):
    # Path A (even samples) has gain 1 + epsilon, path B 1 - epsilon.
    record = sine(0.5, k, phase=0.7) * (1 + epsilon * (-1.0) ** np.arange(N))
    ratio = spectrum.image_ratio(record, k * FS / N, N)
    assert ratio.real == pytest.approx(epsilon, rel=1e-6)
    assert abs(ratio.imag) < 1e-9
    assert spectrum.image_dbc(record, k * FS / N, N) == pytest.approx(20 * np.log10(abs(epsilon)), abs=1e-6)


@pytest.mark.parametrize("k", [63, 65])
def test_image_of_a_sampling_skew_is_in_quadrature(k):
    # Path B samples late by 10 ps: the image stands 90 degrees from the gain term.
    n = np.arange(N)
    omega = 2 * np.pi * k / N
    delay = np.where(n % 2, 10e-12 * FS, 0.0)
    record = 0.5 * np.cos(omega * (n + delay))
    ratio = spectrum.image_ratio(record, k * FS / N, N)
    expected = omega * 10e-12 * FS / 2
    assert abs(ratio.real) < 1e-3 * expected
    assert abs(ratio.imag) == pytest.approx(expected, rel=0.02)


def test_image_sign_follows_the_first_sample():
    record = sine(0.5, 65) * (1 + 0.01 * (-1.0) ** np.arange(N))
    shifted = np.roll(record, 1)
    assert spectrum.image_ratio(record, TONE, N).real > 0
    assert spectrum.image_ratio(shifted, TONE, N).real < 0


def test_ideal_loop_reads_minus_6p21_dbfs():
    bits = spectrum.read_bits_file(CASES / "ideal_loop_m6dbfs.txt", 288)
    level = spectrum.tone_dbfs(bits[32:], TONE, N)
    assert level == pytest.approx(-6.21, abs=0.02)
    error = level - (20 * np.log10(0.5) + spectrum.stf_db(TONE))
    assert error == pytest.approx(-0.29, abs=0.02)


def test_loop_matches_its_case_file():
    x = 0.5 * np.cos(2 * np.pi * TONE / FS * np.arange(288))
    bits = spectrum.read_bits_file(CASES / "ideal_loop_m6dbfs.txt", 288)
    assert np.array_equal(loop.run(x)[0], bits)


def test_interleave_puts_path_a_first():
    merged = spectrum.interleave([1, 1, -1], [-1, 1, 1])
    assert merged.tolist() == [1, -1, 1, 1, -1, 1]
    with pytest.raises(RecordError):
        spectrum.interleave([1, 1, -1], [-1, 1])


@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "truncated"),
    ("garbled.txt", "garbled"),
    ("zero_one.txt", "other than"),
])
def test_bad_bitstreams_fail(name, message):
    with pytest.raises(RecordError, match=message):
        spectrum.read_bits_file(CASES / name, 288)


def test_bad_records_fail():
    with pytest.raises(RecordError):
        spectrum.tone_dbfs(sine(0.5, 65)[:255], TONE, N)
    with pytest.raises(RecordError):
        spectrum.tone_dbfs(sine(0.5, 65), TONE * 1.001, N)
    with pytest.raises(RecordError):
        spectrum.read_bits([1, -1, float("nan")])
    with pytest.raises(RecordError):
        spectrum.read_bits([1, -1, 0.5])


def test_sndr_known_answer():
    n = 16384
    rng = np.random.default_rng(7)
    k = 4097
    sigma = 1e-3
    record = sine(0.5, k, n) + rng.normal(0, sigma, n)
    band = 2e6
    bins = np.sum(np.abs(np.arange(n // 2 + 1) * FS / n - FS / 4) <= band / 2) - 5
    expected = 10 * np.log10(0.25 / 4 * n / (sigma**2 * bins))
    measured = spectrum.sndr_db(record, k * FS / n, band=band)
    assert measured == pytest.approx(expected, abs=0.5)
    louder = sine(0.5, k, n) + rng.normal(0, 2 * sigma, n)
    assert spectrum.sndr_db(louder, k * FS / n, band=band) == pytest.approx(expected - 6.02, abs=0.5)


@pytest.mark.parametrize("peaks", [{"ota1": 210.0, "ota2": 130.0}, {"ota1": 130.0, "ota2": 210.0}])
def test_swing_margin_takes_the_worst(peaks):
    limits = {"ota1": 300.0, "ota2": 250.0}
    expected = min(limits[name] - peaks[name] for name in limits)
    assert spectrum.swing_margin_mv(limits, peaks) == expected
    assert spectrum.swing_margin_mv({"ota2": 250.0, "ota1": 300.0}, peaks) == expected
