"""Behavioural 1-bit loop of the kerbp modulator, from the loop equations."""

import numpy as np

from .spectrum import FS, G1, G2

NOISE_SEED = 17


def tone(count, freq, amplitude, phase=0.0, skew=0.0):
    """Input of `run` for a sine, each path sampled at its own instant.

    Sample n is taken at n / fs, path B's (odd n) `skew` seconds later. A
    late path B (positive skew) gives an image of about +j 2 pi freq skew / 2
    in the convention of kerbp.spectrum.image_ratio.
    """
    instants = np.arange(count) / FS
    instants[1::2] += skew
    return amplitude * np.cos(2 * np.pi * freq * instants + phase)


def run(x, g1=G1, g2=G2, g1_b=None, noise_rms=0.0, seed=NOISE_SEED):
    """Decisions v[n] = +-1 for input x[n] in full-scale units, at fs.

    Paths A and B take alternate samples (A on even n), each a second-order
    loop mapped by z^-1 -> -z^-2:
        y1[k] = -y1[k-1] - g1 (x[k-1] - v[k-1])
        y2[k] = -y2[k-1] + g2 (y1[k] + v[k-1])
        v[k]  = sign(y2[k])
    Input and DAC share one Cs per path, so g1 scales both terms. Path B
    takes g1_b (g1 unless given), which is where its trim acts. Each x[n]
    must already be sampled at its own path's instant (see `tone`).
    `noise_rms` adds white noise at the input from a fixed seed, which breaks
    up idle tones. Returns the decisions, y1 and y2 as arrays.
    """
    x = _input(x, noise_rms, seed)
    decisions, first, second = _loop(x.tolist(), g1, g1 if g1_b is None else g1_b, g2)
    return np.array(decisions), np.array(first), np.array(second)


def decisions(x, g1=G1, g2=G2, g1_b=None, noise_rms=0.0, seed=NOISE_SEED):
    """The decisions of `run` alone, as the fs-rate +-1 stream (A first), three times faster."""
    x = _input(x, noise_rms, seed)
    count = x.size
    if count % 2:
        x = np.append(x, 0.0)
    return np.array(_decide(x.tolist(), g1, g1 if g1_b is None else g1_b, g2)[:count])


def _input(x, noise_rms, seed):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError("the loop input must be a 1-D sequence")
    if noise_rms:
        x = x + np.random.default_rng(seed).normal(0.0, noise_rms, x.size)
    return x


def _loop(x, g1_a, g1_b, g2):
    decisions, first, second = [], [], []
    y1_a = y2_a = v_a = x_a = 0.0
    y1_b = y2_b = v_b = x_b = 0.0
    for n in range(0, len(x), 2):
        y1_a = -y1_a - g1_a * (x_a - v_a)
        y2_a = -y2_a + g2 * (y1_a + v_a)
        v_a = 1.0 if y2_a >= 0 else -1.0
        x_a = x[n]
        decisions.append(v_a)
        first.append(y1_a)
        second.append(y2_a)
        if n + 1 == len(x):
            break

        y1_b = -y1_b - g1_b * (x_b - v_b)
        y2_b = -y2_b + g2 * (y1_b + v_b)
        v_b = 1.0 if y2_b >= 0 else -1.0
        x_b = x[n + 1]
        decisions.append(v_b)
        first.append(y1_b)
        second.append(y2_b)
    return decisions, first, second


def _decide(x, g1_a, g1_b, g2):
    # Same equations as _loop on plain floats with no states kept, because
    # this loop sets the run time of the trim tests
    out = []
    append = out.append
    y1_a = y2_a = v_a = x_a = 0.0
    y1_b = y2_b = v_b = x_b = 0.0
    samples = iter(x)
    for next_a, next_b in zip(samples, samples):
        y1_a = -y1_a - g1_a * (x_a - v_a)
        y2_a = -y2_a + g2 * (y1_a + v_a)
        v_a = 1.0 if y2_a >= 0 else -1.0
        x_a = next_a

        y1_b = -y1_b - g1_b * (x_b - v_b)
        y2_b = -y2_b + g2 * (y1_b + v_b)
        v_b = 1.0 if y2_b >= 0 else -1.0
        x_b = next_b

        append(v_a)
        append(v_b)
    return out
