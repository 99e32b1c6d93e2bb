"""Reader for ngspice binary raw files of real (transient or DC) analyses."""

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read."""


def read(path):
    """Return {vector name (lower case): float array} for the first plot in path."""
    with open(path, "rb") as handle:
        data = handle.read()
    header_end = data.find(b"Binary:\n")
    if header_end < 0:
        raise RawError(f"{path}: no binary section (was filetype=binary set?)")
    header = data[:header_end].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks variable or point counts") from None
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[header_end + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected (truncated)")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, i].copy() for i, name in enumerate(names)}
