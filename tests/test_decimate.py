"""Known-answer tests of the channel decimation and the behavioural loop with mismatch."""

import numpy as np
import pytest

from kerbp import decimate, loop, spectrum
from kerbp.spectrum import FS, RecordError

TONE = 10.76e6
IMAGE = FS / 2 - TONE
# One period of the tone and of its image at fs, and even
PERIOD = 2140


def sine(amplitude, freq, count, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq / FS * np.arange(count) + phase)


@pytest.mark.parametrize("freq", [TONE, IMAGE, FS / 4 + 37e3])
def test_tone_level_and_phase(freq):
    phasor = decimate.phasor(sine(0.5, freq, 40000, phase=0.9), freq, analog=True)
    print(f"{freq / 1e6:.3f} MHz reads {20 * np.log10(abs(phasor)):.4f} dBFS at {np.angle(phasor):.5f} rad")
    assert 20 * np.log10(abs(phasor)) == pytest.approx(-6.02, abs=0.05)
    assert abs(phasor) == pytest.approx(0.5, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("offset", [60e3, -60e3])
def test_baseband_gain_and_rotation(offset):
    count = 30000
    channel = decimate.baseband(sine(0.25, FS / 4 + offset, count, phase=-0.4), analog=True)
    expected = 0.25 * np.exp(1j * (2 * np.pi * offset / FS * decimate.instants(channel.size) - 0.4))
    assert channel.size == (count - decimate.TAPS) // decimate.RATE + 1
    assert np.max(np.abs(channel - expected)) < 1e-5


@pytest.mark.parametrize("tone", [TONE, IMAGE])
@pytest.mark.parametrize("ratio", [3e-3 + 2e-3j, -3e-3 + 2e-3j, 3e-3 - 2e-3j, -3e-3 - 2e-3j, 1e-4j])
def test_image_known_answer(tone, ratio):
    # Tone and image with the image's phase mirrored, as a path mismatch makes it
    count = 60000
    record = sine(0.5, tone, count, phase=0.7) + sine(0.5 * abs(ratio), FS / 2 - tone, count,
                                                      phase=np.angle(ratio) - 0.7)
    measured = decimate.image_ratio(record, tone, analog=True)
    print(f"tone {tone / 1e6:.2f} MHz: {ratio:.2e} placed, {measured:.6e} read")
    assert abs(measured - ratio) < 1e-7


@pytest.mark.parametrize("tone", [TONE, IMAGE])
@pytest.mark.parametrize("epsilon", [0.01, -0.003])
def test_image_agrees_with_the_spectrum_on_a_coherent_record(tone, epsilon):
    count = 40 * PERIOD
    record = sine(0.5, tone, count, phase=0.3) * (1 + epsilon * (-1.0) ** np.arange(count))
    reference = spectrum.image_ratio(record, tone, count)
    measured = decimate.image_ratio(record, tone, analog=True)
    assert reference.real == pytest.approx(epsilon, rel=1e-6)
    assert abs(measured - reference) < 1e-7


def test_image_agrees_with_the_spectrum_on_a_loop_record():
    # Coherent loop record with a late path B: the two windows see different noise
    count = 80 * PERIOD
    bits = loop.decisions(loop.tone(count + PERIOD, TONE, 0.5, skew=20e-12))[PERIOD:]
    reference = spectrum.image_ratio(bits, TONE, count)
    measured = decimate.image_ratio(bits, TONE)
    print(f"loop record: spectrum {reference:.4e}, decimation {measured:.4e}")
    assert abs(measured - reference) < 0.02 * abs(reference)


def test_image_of_a_late_path_b():
    record = loop.tone(40000, TONE, 0.5, skew=10e-12)
    measured = decimate.image_ratio(record, TONE, analog=True)
    assert abs(measured.real) < 1e-3 * abs(measured)
    assert measured.imag == pytest.approx(2 * np.pi * TONE * 10e-12 / 2, rel=1e-3)


def test_sndr_of_a_tone_in_white_noise():
    count = 1 << 18
    sigma = 3e-3
    rng = np.random.default_rng(11)
    outputs = (count - decimate.TAPS) // decimate.RATE + 1
    offsets = np.fft.fftfreq(outputs, decimate.RATE / FS)
    in_band = np.abs(offsets) <= 100e3
    tone_bins = np.abs(offsets - (TONE - FS / 4)) <= decimate.TONE_BINS * FS / decimate.RATE / outputs
    # Noise at fs reaches the channel as 4 sigma^2 of its band over fs (gain 2)
    counted = np.sum(in_band & ~tone_bins) / np.sum(in_band)
    expected = 10 * np.log10(0.5**2 / (4 * sigma**2 * 200e3 / FS * counted))

    for scale, drop in [(1, 0.0), (2, 6.02)]:
        record = sine(0.5, TONE, count, phase=1.3) + rng.normal(0, scale * sigma, count)
        measured = decimate.sndr_db(record, TONE, analog=True)
        print(f"noise {scale * sigma:.1e}: SNDR {measured:.2f} dB, {expected - drop:.2f} dB expected")
        assert measured == pytest.approx(expected - drop, abs=0.3)


def test_sndr_counts_the_image():
    count = 1 << 17
    clean = sine(0.5, TONE, count) + np.random.default_rng(3).normal(0, 1e-4, count)
    with_image = clean + sine(0.5 * 10**(-50 / 20), IMAGE, count)
    assert decimate.sndr_db(clean, TONE, analog=True) > 70
    assert decimate.sndr_db(with_image, TONE, analog=True) == pytest.approx(50, abs=0.3)


def test_ideal_loop_sndr_at_minus_6_dbfs():
    bits = loop.decisions(loop.tone((1 << 18) + 4096, TONE, 0.5))[4096:]
    level = 20 * np.log10(abs(decimate.phasor(bits, TONE)))
    sndr = decimate.sndr_db(bits, TONE)
    print(f"ideal loop: tone {level:.2f} dBFS, SNDR {sndr:.2f} dB in the channel")
    assert level == pytest.approx(-6.05, abs=0.1)
    assert 70 <= sndr <= 80


def test_spectrum_reads_a_tone_on_its_bin():
    count = 100000
    outputs = (count - decimate.TAPS) // decimate.RATE + 1
    freq = FS / 4 + 100 * FS / decimate.RATE / outputs
    offsets, level = decimate.spectrum_dbfs(sine(0.25, freq, count), analog=True)
    peak = np.argmax(level)
    assert offsets[peak] == pytest.approx(freq - FS / 4, abs=1e-6)
    assert level[peak] == pytest.approx(20 * np.log10(0.25), abs=0.01)
    assert offsets.min() >= -decimate.OUTPUT_RATE / 2 and offsets.max() < decimate.OUTPUT_RATE / 2
    assert np.all(np.diff(offsets) > 0)


def test_loop_with_mismatch_keeps_its_decisions():
    x = loop.tone(10001, TONE, 0.5, skew=3e-12)
    for options in [{}, {"g1_b": 0.201}, {"noise_rms": 2e-4}]:
        assert np.array_equal(loop.decisions(x, **options), loop.run(x, **options)[0])
    assert not np.array_equal(loop.decisions(x, g1_b=0.201), loop.decisions(x))
    assert np.array_equal(loop.decisions(x, g1_b=0.201)[0::2], loop.decisions(x)[0::2])


def test_bad_records_raise():
    bits = loop.decisions(loop.tone(20000, TONE, 0.5))
    short = bits[:decimate.MIN_LENGTH - 1]
    with pytest.raises(RecordError, match="truncated"):
        decimate.baseband(short)
    with pytest.raises(RecordError, match="truncated"):
        decimate.phasor(bits[:-1], TONE, length=bits.size)
    with pytest.raises(RecordError, match="truncated"):
        decimate.sndr_db(sine(0.5, TONE, 5000), TONE, analog=True)

    garbled = [str(int(value)) for value in bits]
    garbled[97] = "1?"
    with pytest.raises(RecordError, match="garbled"):
        decimate.image_ratio(garbled, TONE)
    with pytest.raises(RecordError, match="other than"):
        decimate.spectrum_dbfs(np.where(bits > 0, 1.0, 0.0))
    with pytest.raises(RecordError, match="non-finite"):
        decimate.phasor(np.append(bits[:-1], np.nan), TONE)
    with pytest.raises(RecordError, match="garbled"):
        decimate.phasor(np.append(sine(0.5, TONE, 19999), np.inf), TONE, analog=True)
    with pytest.raises(RecordError, match="other than"):
        decimate.phasor(sine(0.5, TONE, 20000), TONE)
    with pytest.raises(ValueError, match="outside the channel"):
        decimate.phasor(bits, FS / 4 + 150e3)
