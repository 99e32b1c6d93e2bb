"""Channel decimation and spectra."""

import numpy as np

from .spectrum import FS, RecordError, read_bits

CENTRE_HZ = FS / 4
RATE = 107
OUTPUT_RATE = FS / RATE
CHANNEL_HZ = 200e3

# Kaiser-window lowpass of 16 taps a phase. Aliases of the 400 kS/s output
# land in the channel only from 300 kHz off fs/4 and beyond, so the cutoff
# sits half way from the 100 kHz channel edge. The response is flat within
# 2e-5 dB to 100 kHz and at least 119 dB down from 300 kHz. Even a stream of
# full power could fold no more than -113 dBFS into the channel. From the
# ideal loop's spectrum at -6 dBFS the folded noise comes to about -170 dBFS,
# against -82 dBFS of the channel's own noise. The beta is Kaiser's rule for
# 120 dB.
PHASES = 16
TAPS = PHASES * RATE
CUTOFF_HZ = 200e3
FILTER_BETA = 12.27

# Kaiser window of the channel spectra. Leakage is below -129 dBc from 6 bins
# off a tone, so SNDR excludes 7 bins each side of it.
WINDOW_BETA = 16.0
TONE_BINS = 7

MIN_OUTPUTS = 64
MIN_LENGTH = TAPS + (MIN_OUTPUTS - 1) * RATE
DELAY = (TAPS - 1) / 2


def _lowpass():
    offsets = np.arange(TAPS) - DELAY
    taps = np.sinc(2 * CUTOFF_HZ / FS * offsets) * np.kaiser(TAPS, FILTER_BETA)
    return taps / taps.sum()


LOWPASS = _lowpass()


def check_stream(stream, length=None, analog=False):
    """Return the record as a float array, or raise RecordError.

    A record of decisions must hold only +1 and -1 (the rules of
    kerbp.spectrum.read_bits). With analog=True any finite values are taken,
    for a model's output or a test signal. Either way the record must be
    exactly `length` samples long when a length is given, and at least
    MIN_LENGTH samples long (TAPS for the filter and 63 more outputs).
    """
    if analog:
        try:
            values = np.asarray(stream, dtype=float)
        except (TypeError, ValueError) as err:
            raise RecordError(f"garbled record: {err}") from None
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise RecordError("garbled record: it must be a 1-D sequence of finite values")
        if length is not None and values.size != length:
            raise RecordError(f"record has {values.size} samples, {length} expected (truncated record)")
    else:
        values = read_bits(stream, length)
    if values.size < MIN_LENGTH:
        raise RecordError(
            f"record has {values.size} samples, the decimation needs at least {MIN_LENGTH} (truncated record)")
    return values


def _offset(freq):
    offset = freq - CENTRE_HZ
    if abs(offset) > CHANNEL_HZ / 2:
        raise ValueError(f"{freq:.6g} Hz lies outside the channel of fs/4 +-{CHANNEL_HZ / 2:.6g} Hz")
    return offset


def instants(count):
    """Stream index on which each baseband sample is centred (the filter's own delay)."""
    return np.arange(count) * RATE + DELAY


def baseband(stream, length=None, analog=False):
    """Complex channel at OUTPUT_RATE (400 kS/s), from an fs-rate record.

    The record is mixed down by fs/4 (exp(-j pi n / 2), n = 0 on the first
    sample, which is a path A decision), lowpass filtered and decimated by
    RATE (107). The gain is 2, so a sine A cos(2 pi (fs/4 + f) n / fs + phi)
    becomes A exp(j phi) exp(j 2 pi f t) at +f, with t the stream index of
    each output (see `instants`). A component at fs/4 - f lands at -f, which
    is where the image of a tone at fs/4 + f is found. Output m is the first
    full filter window from sample m * RATE.
    """
    values = check_stream(stream, length, analog)
    mix = np.array([1, -1j, -1, 1j])
    mixed = values * mix[np.arange(values.size) % 4]

    count = (values.size - TAPS) // RATE + 1
    blocks = mixed[:(count + PHASES - 1) * RATE].reshape(-1, RATE)
    kernel = 2 * LOWPASS[::-1].reshape(PHASES, RATE)

    # Sum the filter one phase block at a time. einsum keeps to one thread,
    # where a matrix product would spread over every core for no gain.
    out = np.zeros(count, dtype=complex)
    for phase in range(PHASES):
        out += np.einsum("ij,j->i", blocks[phase:phase + count], kernel[phase])
    return out


def phasor(stream, freq, length=None, analog=False):
    """Complex amplitude of a tone at `freq` (Hz, absolute) in the record.

    A sine A cos(2 pi freq n / fs + phi), n = 0 on the first sample, reads
    A exp(j phi). The tone need not be coherent with the record: the channel
    is weighted by a Kaiser window (beta 16) and correlated at exactly `freq`.
    The frequency must lie within fs/4 +-100 kHz.
    """
    channel = baseband(stream, length, analog)
    return _correlate(channel, _offset(freq))


def _correlate(channel, offset):
    window = np.kaiser(channel.size, WINDOW_BETA)
    turns = np.exp(-2j * np.pi * offset / FS * instants(channel.size))
    return np.sum(window * channel * turns) / window.sum()


def image_ratio(stream, tone_hz, image_hz=None, length=None, analog=False):
    """Image against the tone as a complex ratio, demodulated against the tone's phase.

    The image is taken at fs/2 - tone_hz unless `image_hz` is given. The sign
    convention is that of kerbp.spectrum.image_ratio: the record starts on a
    path A sample, and a gain larger in path A than in path B gives a
    positive real part.
    """
    if image_hz is None:
        image_hz = FS / 2 - tone_hz
    channel = baseband(stream, length, analog)
    tone = _correlate(channel, _offset(tone_hz))
    image = _correlate(channel, _offset(image_hz))
    if abs(tone) < 1e-6:
        raise RecordError(f"no tone at {tone_hz:.6g} Hz in the record")
    return image * tone / abs(tone) ** 2


def _spectrum(channel):
    window = np.kaiser(channel.size, WINDOW_BETA)
    bins = np.fft.fftshift(np.fft.fft(window * channel))
    offsets = np.fft.fftshift(np.fft.fftfreq(channel.size, RATE / FS))
    return offsets, bins, window


def sndr_db(stream, tone_hz, band_hz=CHANNEL_HZ, length=None, analog=False):
    """SNDR in fs/4 +-band_hz/2, in dB.

    The tone is the power within TONE_BINS (7) bins of its frequency in the
    windowed channel spectrum. Everything else in the band is noise and
    distortion, the tone's image included.
    """
    channel = baseband(stream, length, analog)
    offset = _offset(tone_hz)
    if not 0 < band_hz <= CHANNEL_HZ:
        raise ValueError(f"band of {band_hz:.6g} Hz must lie within the {CHANNEL_HZ:.6g} Hz channel")
    offsets, bins, window = _spectrum(channel)
    power = np.abs(bins) ** 2 / (channel.size * np.sum(window**2))
    resolution = OUTPUT_RATE / channel.size
    in_band = np.abs(offsets) <= band_hz / 2
    tone = np.abs(offsets - offset) <= TONE_BINS * resolution
    noise = power[in_band & ~tone].sum()
    if noise <= 0 or power[tone].sum() <= 0:
        raise RecordError("no tone or no noise in the band")
    return 10 * np.log10(power[tone].sum() / noise)


def spectrum_dbfs(stream, length=None, analog=False):
    """Channel spectrum for plots: offsets from fs/4 in Hz and levels in dBFS.

    A sine of amplitude A on a bin reads 20 log10(A). Noise reads per bin of
    OUTPUT_RATE / outputs, with the window's noise bandwidth of 2.3 bins.
    """
    channel = baseband(stream, length, analog)
    offsets, bins, window = _spectrum(channel)
    level = np.abs(bins) / window.sum()
    return offsets, 20 * np.log10(np.maximum(level, 1e-15))
