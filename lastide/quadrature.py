"""Quadrature error and duty cycle of differential divider outputs."""

import numpy as np

from lastide.edges import crossings, differential
from lastide.waveform import arrays

MINIMUM_CYCLES = 3


def _edges(t, p, n, direction):
    t, p, n = arrays(t, p, n)
    edges = crossings(t, differential(p, n), 0.0, direction)
    if edges.size < MINIMUM_CYCLES + 1:
        raise ValueError(f"{max(edges.size - 1, 0)} whole cycles, at least {MINIMUM_CYCLES} are needed")
    return edges


def _phase(leading, lagging):
    """Circular mean, in radians, of how far each lagging edge falls after the leading edge before it."""
    index = np.searchsorted(leading, lagging, side="right") - 1
    usable = (index >= 0) & (index < leading.size - 1)
    if np.count_nonzero(usable) < MINIMUM_CYCLES:
        raise ValueError("too few edges of the two signals overlap")
    index = index[usable]
    period = leading[index + 1] - leading[index]
    angle = 2 * np.pi * (lagging[usable] - leading[index]) / period
    return np.angle(np.mean(np.exp(1j * angle)))


def lag_deg(t, ip, in_, qp, qn):
    """How far Q lags I in degrees, wrapped to (-180, 180], from rising and falling zero crossings."""
    rise = _phase(_edges(t, ip, in_, "rise"), _edges(t, qp, qn, "rise"))
    fall = _phase(_edges(t, ip, in_, "fall"), _edges(t, qp, qn, "fall"))
    lag = np.degrees(np.angle(np.exp(1j * rise) + np.exp(1j * fall)))
    return 180.0 if lag <= -180.0 else float(lag)


def error_deg(t, ip, in_, qp, qn):
    """Signed quadrature error in degrees, positive when Q lags I by more than 90."""
    lag = lag_deg(t, ip, in_, qp, qn)
    # near 0 or 180 the order of I and Q, and so the sign, cannot be told
    if not 45.0 <= abs(lag) <= 135.0:
        raise ValueError(f"I and Q are {lag:.1f} degrees apart, not a quadrature pair")
    return float(np.sign(lag) * (abs(lag) - 90.0))


def duty_pct(t, p, n):
    """Duty cycle of p - n in percent over the whole cycles between its first and last rising edges."""
    rise = _edges(t, p, n, "rise")
    fall = _edges(t, p, n, "fall")
    # crossings alternate, so each whole cycle holds exactly one falling edge
    index = np.searchsorted(fall, rise[:-1])
    high = fall[index] - rise[:-1]
    return float(100.0 * high.sum() / (rise[-1] - rise[0]))


def worst_duty_pct(values):
    """The duty cycle farthest from 50 percent."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"duty cycles must be finite and non-empty, got {values}")
    return float(values[np.argmax(np.abs(values - 50.0))])
