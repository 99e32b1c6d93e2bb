"""Spectrum measurements on kerbp output records."""

import numpy as np

FS = 42.8e6
G1 = 0.2
G2 = 0.25
FULL_SCALE_V = 0.6


class RecordError(ValueError):
    """A record that cannot be measured."""


def read_bits(values, length=None):
    """Return a checked +-1 bitstream as a float array.

    Raises RecordError on a garbled entry, a value other than +1 or -1, or a
    length other than the one asked for.
    """
    try:
        bits = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise RecordError(f"garbled bitstream: {err}") from None
    if bits.ndim != 1 or bits.size == 0:
        raise RecordError("bitstream must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(bits)):
        raise RecordError("garbled bitstream: non-finite entries")
    bad = np.flatnonzero(np.abs(bits) != 1.0)
    if bad.size:
        raise RecordError(f"bitstream holds {bad.size} values other than +1/-1, first at index {bad[0]}")
    if length is not None and bits.size != length:
        raise RecordError(f"bitstream has {bits.size} samples, {length} expected (truncated record)")
    return bits


def read_bits_file(path, length=None):
    """Read a bitstream written one value per line (1/-1 or 1/0 is not accepted)."""
    entries = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                entries.append(float(text))
            except ValueError:
                raise RecordError(f"{path}:{number}: garbled entry {text!r}") from None
    return read_bits(entries, length)


def interleave(path_a, path_b):
    """Merge the two paths' decisions into the fs-rate stream, A first."""
    a = read_bits(path_a)
    b = read_bits(path_b, len(a))
    out = np.empty(2 * a.size)
    out[0::2] = a
    out[1::2] = b
    return out


def linear_stf(freq, fs=FS, g1=G1, g2=G2):
    """Linear STF of the loop, -g1 g2 z^-2 / (1 + (2 - g1 g2 - g2) z^-2 + (1 - g2) z^-4)."""
    zi2 = np.exp(-2j * np.pi * np.asarray(freq) / fs * 2)
    return -g1 * g2 * zi2 / (1 + (2 - g1 * g2 - g2) * zi2 + (1 - g2) * zi2**2)


def stf_db(freq, fs=FS, g1=G1, g2=G2):
    return 20 * np.log10(np.abs(linear_stf(freq, fs, g1, g2)))


def coherent_bin(freq, n, fs=FS):
    """Bin of a tone that is coherent over n samples; anything else is an error."""
    cycles = freq * n / fs
    k = int(round(cycles))
    if abs(cycles - k) > 1e-6 or not 0 < k < n // 2:
        raise RecordError(f"{freq:.6g} Hz is not coherent over {n} samples at {fs:.6g} Hz")
    return k


def _record(values, n):
    record = np.asarray(values, dtype=float)
    if record.ndim != 1 or record.size != n:
        raise RecordError(f"record has {record.size} samples, {n} expected")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds non-finite values")
    return record


def tone_dbfs(values, freq, n, fs=FS):
    """Level of a coherent tone in dBFS (a sine of amplitude 1 is 0 dBFS)."""
    record = _record(values, n)
    k = coherent_bin(freq, n, fs)
    spectrum = np.fft.fft(record)
    return 20 * np.log10(2 * np.abs(spectrum[k]) / n)


def image_ratio(values, freq, n, fs=FS):
    """Image at fs/2 - freq against the tone, demodulated against the tone's phase.

    The record must start with a path A sample. A gain that is larger in path A
    than in path B gives a positive real part.
    """
    record = _record(values, n)
    k = coherent_bin(freq, n, fs)
    k_image = n // 2 - k
    if n % 2 or k_image == k:
        raise RecordError("tone at fs/4 or odd record length: no separate image bin")
    spectrum = np.fft.fft(record)
    tone = spectrum[k]
    if np.abs(tone) == 0:
        raise RecordError("no tone in the record")
    return spectrum[k_image] * tone / np.abs(tone) ** 2


def image_dbc(values, freq, n, fs=FS):
    return 20 * np.log10(np.abs(image_ratio(values, freq, n, fs)))


def sndr_db(values, freq, fs=FS, centre=FS / 4, band=200e3):
    """SNDR in band from a Hann-windowed record, the tone taken as its bin and two on each side."""
    record = np.asarray(values, dtype=float)
    n = record.size
    if record.ndim != 1 or n < 1024 or not np.all(np.isfinite(record)):
        raise RecordError("SNDR needs a finite 1-D record of at least 1024 samples")
    window = np.hanning(n)
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    freqs = np.arange(power.size) * fs / n
    in_band = np.abs(freqs - centre) <= band / 2
    tone = int(round(freq * n / fs))
    if not in_band[tone]:
        raise RecordError(f"tone {freq:.6g} Hz lies outside the band")
    signal = np.zeros_like(in_band)
    signal[max(tone - 2, 0):tone + 3] = True
    noise = power[in_band & ~signal].sum()
    if noise <= 0:
        raise RecordError("no noise in band")
    return 10 * np.log10(power[signal].sum() / noise)


def swing_margin_mv(limits_mv, peaks_mv):
    """Worst margin between each OTA's 60 dB-gain swing and its output peak."""
    if set(limits_mv) != set(peaks_mv) or not limits_mv:
        raise RecordError("swing limits and peaks must name the same OTAs")
    return min(limits_mv[name] - peaks_mv[name] for name in limits_mv)
