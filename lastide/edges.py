"""Threshold crossings and frequency of sampled waveforms."""

import numpy as np

from lastide.waveform import arrays

DIRECTIONS = ("rise", "fall", "both")


def crossings(t, v, level, direction="both"):
    """Times at which v crosses level, linearly interpolated between samples."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")
    t, v = arrays(t, v)
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")

    # a sample exactly at the level counts as above it, so a touch is not an edge
    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    if direction == "rise":
        index = np.flatnonzero(rise)
    elif direction == "fall":
        index = np.flatnonzero(fall)
    else:
        index = np.flatnonzero(rise | fall)

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def differential(p, n):
    """Difference p - n of two single-ended signals of equal length."""
    p = np.asarray(p, dtype=float)
    n = np.asarray(n, dtype=float)
    if p.shape != n.shape or p.ndim != 1 or p.size == 0:
        raise ValueError(f"p and n must be non-empty and of one length, got {p.shape} and {n.shape}")
    return p - n


def frequency(t, v, level, start=None, stop=None, minimum_cycles=4):
    """Mean frequency over the whole cycles between rising crossings in [start, stop]."""
    edges = crossings(t, v, level, "rise")
    low = -np.inf if start is None else start
    high = np.inf if stop is None else stop
    if low >= high:
        raise ValueError(f"start {start} is not before stop {stop}")
    edges = edges[(edges >= low) & (edges <= high)]
    if edges.size < minimum_cycles + 1:
        raise ValueError(
            f"{max(edges.size - 1, 0)} whole cycles at level {level}, at least {minimum_cycles} are needed"
        )
    return (edges.size - 1) / (edges[-1] - edges[0])
