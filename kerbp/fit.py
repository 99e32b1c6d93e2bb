"""Resonator coefficients of each slot class, fitted on sampled outputs."""

import numpy as np

PERIOD = 4
MIN_ROWS = 12


class FitError(ValueError):
    pass


def _least_squares(target, columns):
    matrix = np.column_stack(columns + [np.ones(target.size)])
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def slot_classes(y1, y2, x, decision):
    """Fit both resonators on each class of slots n mod 4.

    y1[n] = pole y1[n-2] + input x[n-1] + late x[n-2] + dac v[n-1] + offset
    y2[n] = pole y2[n-2] + input y1[n-1] + dac v[n-2] + offset

    The storage pairs swap every path cycle, so slots n and n + 4 share both
    the path and the orientation of its storage pair.
    """
    arrays = [np.asarray(a, dtype=float) for a in (y1, y2, x, decision)]
    length = arrays[0].size
    if any(a.ndim != 1 or a.size != length for a in arrays) or not all(np.all(np.isfinite(a)) for a in arrays):
        raise FitError("the four records must be finite, one-dimensional and of one length")
    y1, y2, x, decision = arrays
    steps = np.arange(PERIOD, length)
    classes = []
    for cls in range(PERIOD):
        rows = steps[steps % PERIOD == cls]
        if rows.size < MIN_ROWS:
            raise FitError(f"class {cls} has {rows.size} slots, at least {MIN_ROWS} are needed")
        first, rms1 = _least_squares(y1[rows], [y1[rows - 2], x[rows - 1], x[rows - 2], decision[rows - 1]])
        second, rms2 = _least_squares(y2[rows], [y2[rows - 2], y1[rows - 1], decision[rows - 2]])
        classes.append({
            "res1": dict(zip(("pole", "input", "late", "dac", "offset"), first)) | {"rms": rms1},
            "res2": dict(zip(("pole", "input", "dac", "offset"), second)) | {"rms": rms2},
        })
    return classes
