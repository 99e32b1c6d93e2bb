"""Behavioural 1-bit loop of the kerbp modulator, from the loop equations."""

import numpy as np

from .spectrum import G1, G2


def run(x, g1=G1, g2=G2):
    """Decisions v[n] = +-1 for input x[n] in full-scale units, at fs.

    Paths A and B take alternate samples, each a second-order loop mapped by
    z^-1 -> -z^-2:
        y1[k] = -y1[k-1] - g1 (x[k-1] - v[k-1])
        y2[k] = -y2[k-1] + g2 (y1[k] + v[k-1])
        v[k]  = sign(y2[k])
    """
    x = np.asarray(x, dtype=float)
    n = x.size
    y1 = np.zeros(n + 2)
    y2 = np.zeros(n + 2)
    v = np.zeros(n + 2)
    xs = np.concatenate([np.zeros(2), x])
    for i in range(2, n + 2):
        y1[i] = -y1[i - 2] - g1 * (xs[i - 2] - v[i - 2])
        y2[i] = -y2[i - 2] + g2 * (y1[i] + v[i - 2])
        v[i] = 1.0 if y2[i] >= 0 else -1.0
    return v[2:], y1[2:], y2[2:]
