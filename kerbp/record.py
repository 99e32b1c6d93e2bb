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


def settled_from(instants, waves, targets, tolerance):
    """First instant from which every wave stays within tolerance of its target.

    instants are strobe times (one clock phase, so that switching ripple is
    not read as a level), waves the levels at those instants, one row each.
    Raises RecordError if a wave is still away from its target at the last
    instant, since the record then does not show it settled.
    """
    instants = np.asarray(instants, dtype=float)
    waves = np.atleast_2d(np.asarray(waves, dtype=float))
    targets = np.asarray(targets, dtype=float).reshape(-1, 1)
    if waves.shape[1] != instants.size or targets.shape[0] != waves.shape[0]:
        raise RecordError("levels, targets and instants do not match")
    if instants.size == 0:
        raise RecordError("no strobe instant in the record")
    away = np.any(np.abs(waves - targets) >= tolerance, axis=0)
    if away[-1]:
        raise RecordError("a level is still away from its target at the end of the record")
    if not away.any():
        return instants[0]
    return instants[np.flatnonzero(away)[-1] + 1]
