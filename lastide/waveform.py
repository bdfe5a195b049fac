"""Read ngspice waveforms and check sampled signals before they are measured."""

from pathlib import Path

import numpy as np


def arrays(t, *values, minimum=2):
    """Return t and values as float arrays, or raise ValueError if they are not one waveform."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1:
        raise ValueError(f"time must be one-dimensional, got shape {t.shape}")
    if t.size < minimum:
        raise ValueError(f"waveform has {t.size} samples, at least {minimum} are needed")
    result = [t]
    for index, value in enumerate(values):
        value = np.asarray(value, dtype=float)
        if value.shape != t.shape:
            raise ValueError(f"signal {index} has shape {value.shape}, time has {t.shape}")
        result.append(value)
    for array in result:
        if not np.all(np.isfinite(array)):
            raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return result


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time column and a dict from vector name to samples.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    _, names = lines[0]
    if len(names) < 2:
        raise ValueError(f"{path}: header must name the time column and at least one vector")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: first row holds numbers, so wr_vecnames was not set")
    if len(set(names)) != len(names):
        duplicates = sorted({name for name in names if names.count(name) > 1})
        hint = ", so wr_singlescale was not set" if names[0] in duplicates else ""
        raise ValueError(f"{path}: duplicate vector names {duplicates}{hint}")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    data = np.empty((len(lines) - 1, len(names)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {' '.join(fields)!r}") from None
        if not np.all(np.isfinite(data[row])):
            raise ValueError(f"{path}:{number}: non-finite field in {' '.join(fields)!r}")

    t = data[:, 0]
    step = np.diff(t)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 1
        raise ValueError(f"{path}:{lines[row + 1][0]}: time is not strictly increasing")
    return t, {name: data[:, column] for column, name in enumerate(names) if column > 0}
