"""Cycle count of every divided period and the duty cycle of a clock, from sampled waveforms."""

import numpy as np

from lastide.edges import crossings
from lastide.waveform import arrays


def period_counts(t, divided, tank, level, start):
    """Rising edges of divided after start, and the tank cycles in each period between them.

    A period's count is its length in tank periods, rounded, so a drift of the divider chain's delay
    by less than half a tank cycle a period leaves it whole, while a swallowed or added tank edge
    moves it by one.
    """
    t, divided, tank = arrays(t, divided, tank)
    edges = crossings(t, divided, level, "rise")
    edges = edges[edges > start]
    if edges.size < 2:
        raise ValueError(f"the divided clock has {edges.size} rising edges after {start:g} s, so no period")
    cycles = crossings(t, tank, 0.0, "rise")
    if cycles.size < 3:
        raise ValueError(f"the tank has {cycles.size} rising crossings, so no tank period")
    period = float(np.median(np.diff(cycles)))
    counts = np.rint(np.diff(edges) / period).astype(int)
    return edges, counts


def stopped(edges, end, ratio, frequency, slack=1.5):
    """True where the last divided edge lies more than slack nominal periods before end."""
    return end - edges[-1] > slack * ratio / frequency


def duty_by_period(t, clock, level, windows):
    """Mean duty cycle of clock in percent over the whole clock cycles inside each window (start, stop)."""
    t, clock = arrays(t, clock)
    rises = crossings(t, clock, level, "rise")
    falls = crossings(t, clock, level, "fall")
    duties = []
    for start, stop in windows:
        inside = rises[(rises >= start) & (rises <= stop)]
        if inside.size < 2:
            raise ValueError(f"clock has {inside.size} rising edges from {start:g} to {stop:g} s, so no whole cycle")
        high = 0.0
        for rise, following in zip(inside[:-1], inside[1:]):
            fall = falls[(falls > rise) & (falls < following)]
            if fall.size != 1:
                raise ValueError(f"clock falls {fall.size} times in the cycle from {rise:g} s")
            high += fall[0] - rise
        duties.append(100.0 * high / (inside[-1] - inside[0]))
    return np.array(duties)


def worst_from(duties, centre=50.0):
    """The value farthest from centre, the first one on a tie."""
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0:
        raise ValueError("no duty cycles to choose from")
    return float(duties[np.argmax(np.abs(duties - centre))])
