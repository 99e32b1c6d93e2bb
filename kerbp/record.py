"""Measurements on the transistor-level tone record of the whole modulator."""

import numpy as np

from .spectrum import RecordError


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level, interpolated, in the given direction."""
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def sample(time, wave, instants):
    """Values of wave at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RecordError("sampling instant outside the record")
    return np.interp(instants, time, wave)


def capture(time, clock, outputs, threshold, start, count):
    """Bits of each output at the first count rising clock edges after start.

    Returns an array of shape (count, len(outputs)) of +-1: 1 above threshold.
    """
    edges = crossings(time, clock, threshold)
    edges = edges[edges > start]
    if edges.size < count:
        raise RecordError(f"only {edges.size} clock edges after {start:.4g} s, {count} needed")
    edges = edges[:count]
    columns = []
    for wave in outputs:
        level = sample(time, wave, edges)
        columns.append(np.where(level > threshold, 1.0, -1.0))
    return np.column_stack(columns), edges


def average_power(time, pairs, start, stop):
    """Mean of sum(v * i) over [start, stop]; each pair is (volts, amps delivered)."""
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError("power window outside the record")
    keep = (time >= start) & (time <= stop)
    t = time[keep]
    total = np.zeros_like(t)
    for volts, amps in pairs:
        total += np.asarray(volts)[keep] * np.asarray(amps)[keep]
    return np.trapezoid(total, t) / (t[-1] - t[0])
