"""Tests of the held-noise reduction"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import res1_noise  # noqa: E402
from blocksim import SLOT, falling_edge  # noqa: E402


def resonator(count, drive, noise, first=1.0, leak=1.0):
    """Held values of one path with the pair swapped at each use."""
    state, held = 0.0, []
    for k in range(count):
        state = -leak * state + drive + noise[k]
        held.append(first * (-1) ** k * state)
    return np.array(held)


def test_pwl_density_matches_a_periodogram():
    step, sigma, fine = 1e-9, 2e-3, 8
    print("periodogram of a seeded PWL, 2^20 samples")
    points = res1_noise.pwl_values(2 ** 17 + 1, sigma, seed=7)
    points[0] = np.random.default_rng(8).normal(0.0, sigma)
    time = np.arange(2 ** 20) * step / fine
    wave = np.interp(time, np.arange(points.size) * step, points)
    segment = 4096
    window = np.hanning(segment)
    spectra = [np.abs(np.fft.rfft(window * piece)) ** 2
               for piece in wave[: wave.size // segment * segment].reshape(-1, segment)]
    density = 2 * (step / fine) * np.mean(spectra, axis=0) / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(segment, step / fine)
    for where in (0.05, 0.3, 0.6):
        near = np.abs(frequency * step - where) < 0.02
        expected = res1_noise.pwl_density(frequency[near], sigma, step)
        assert np.mean(density[near]) == pytest.approx(np.mean(expected), rel=0.1)


def test_flat_transfer_integrates_to_two_thirds_of_the_point_variance():
    step, sigma = 0.25e-9, 1e-3
    frequency = np.geomspace(1e3, 8.5 / step, 400)
    variance = res1_noise.integrated(frequency, np.ones(frequency.size), sigma, step)
    assert variance == pytest.approx(2 * sigma ** 2 / 3, rel=0.01)


def test_one_pole_transfer_integrates_to_its_noise_bandwidth():
    step, sigma, pole = 0.1e-9, 1e-3, 100e6
    frequency = np.geomspace(1e3, 8.5 / step, 400)
    gain = -2.0 / (1 + 1j * frequency / pole)
    variance = res1_noise.integrated(frequency, gain, sigma, step)
    assert variance == pytest.approx(4 * 2 * sigma ** 2 * step * np.pi / 2 * pole, rel=0.03)


def test_short_transfer_table_fails():
    frequency = np.geomspace(1e3, 1e8, 100)
    with pytest.raises(res1_noise.NoiseError):
        res1_noise.integrated(frequency, np.ones(frequency.size), 1e-3, 0.25e-9)
    with pytest.raises(res1_noise.NoiseError):
        res1_noise.integrated(frequency[:8], np.ones(8), 1e-3, 1e-6)


@pytest.mark.parametrize("first", [1.0, -1.0])
@pytest.mark.parametrize("drive", [0.12, -0.12])
def test_increments_return_the_injected_noise(first, drive):
    print(f"synthetic path, drive {drive} V, first orientation {first:+.0f}")
    noise = np.random.default_rng(3).normal(0.0, 1e-3, 401)
    held = resonator(noise.size, drive, noise, first, leak=0.99986)
    found = res1_noise.injected(held)
    assert found.size == 400
    assert np.sqrt(np.mean(found ** 2)) == pytest.approx(np.sqrt(np.mean(noise[1:] ** 2)), rel=0.02)
    assert abs(np.corrcoef(found, noise[1:])[0, 1]) > 0.999


def test_held_values_read_without_the_swap_fail():
    noise = np.random.default_rng(4).normal(0.0, 1e-3, 401)
    held = resonator(noise.size, 0.12, noise)
    with pytest.raises(res1_noise.NoiseError, match="correlate"):
        res1_noise.injected(held * (-1) ** np.arange(held.size))


def test_short_or_garbled_held_sequence_fails():
    noise = np.random.default_rng(5).normal(0.0, 1e-3, 401)
    held = resonator(noise.size, 0.12, noise)
    with pytest.raises(res1_noise.NoiseError):
        res1_noise.injected(held[:20])
    held[37] = np.nan
    with pytest.raises(res1_noise.NoiseError):
        res1_noise.injected(held)


def phases(stop, first_slot=res1_noise.FIRST_P1_SLOT):
    """A record with p1 high in every other slot from first_slot and the
    storage plates of path A at 1 V and path B at 2 V."""
    time = np.arange(0, stop, 0.05e-9)
    slot = np.floor((time - 0.5e-9 - falling_edge(-1)) / SLOT)
    p1 = np.where((slot >= first_slot) & ((slot - first_slot) % 2 == 0), 1.8, 0.0)
    data = {"time": time, "v(p1)": p1}
    for path, level in (("a", 1.0), ("b", 2.0)):
        plus, minus = res1_noise.HELD[path]
        data[f"v(xres1.{plus}_o)"] = np.full_like(time, level / 2)
        data[f"v(xres1.{plus}_s)"] = np.zeros_like(time)
        data[f"v(xres1.{minus}_o)"] = np.zeros_like(time)
        data[f"v(xres1.{minus}_s)"] = np.full_like(time, level / 2)
    return data


def test_held_readings_take_each_path_in_its_own_slots():
    data = phases(falling_edge(40))
    readings = res1_noise.held_readings(data, 1.8, 30)
    assert readings["a"] == pytest.approx(np.full(15, 1.0))
    assert readings["b"] == pytest.approx(np.full(15, 2.0))


def test_short_record_or_moved_release_fails():
    with pytest.raises(res1_noise.NoiseError, match="record ends"):
        res1_noise.held_readings(phases(falling_edge(20)), 1.8, 30)
    with pytest.raises(res1_noise.NoiseError, match="first p1"):
        res1_noise.held_readings(phases(falling_edge(40), first_slot=4), 1.8, 30)


def test_noisy_copy_puts_the_source_in_series_with_the_inputs():
    text = (res1_noise.ROOT / "spice" / "kerbp_res1.sp").read_text()
    copy = res1_noise.noisy_resonator(text)
    lines = copy.splitlines()
    assert lines[0].startswith(".subckt kerbp_res1_noisy ") and lines[0].endswith(" noise")
    assert "enoisep sp_noisy sp noise 0 0.5" in lines
    assert "enoisen sn_noisy sn noise 0 -0.5" in lines
    assert any(line.startswith("xota sp_noisy sn_noisy outp outn ") for line in lines)
    assert lines[-1] == ".ends kerbp_res1_noisy"
    with pytest.raises(res1_noise.NoiseError):
        res1_noise.noisy_resonator(text.replace("kerbp_ota1", "kerbp_ota9"))
