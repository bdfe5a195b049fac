"""Linear loop on a measured vctrl node: open-loop gain, unity-gain frequency and phase margin."""

from dataclasses import dataclass

import numpy as np

RATIO = 32
FREF = 250e6
# the pfd samples once a reference period, which acts as a zero-order hold of half a period
SAMPLING_DELAY = 0.5 / FREF


@dataclass(frozen=True)
class Crossover:
    frequency: float
    margin: float


class Node:
    """Impedance table of the vctrl node, interpolated in log frequency on magnitude and phase."""

    def __init__(self, frequency, impedance):
        frequency = np.asarray(frequency, dtype=float)
        impedance = np.asarray(impedance, dtype=complex)
        if frequency.ndim != 1 or frequency.shape != impedance.shape:
            raise ValueError(f"frequency {frequency.shape} and impedance {impedance.shape} differ")
        if frequency.size < 2:
            raise ValueError("the impedance table needs at least two frequencies")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
            raise ValueError("the impedance table holds a non-finite value")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ValueError("the table's frequencies must be positive and rising")
        if np.any(impedance == 0):
            raise ValueError("the impedance table holds a zero")
        self.frequency = frequency
        self.impedance = impedance
        self._log_f = np.log(frequency)
        self._log_z = np.log(np.abs(impedance))
        self._phase = np.unwrap(np.angle(impedance))

    def _check(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0] * (1 - 1e-9)) or np.any(frequency > self.frequency[-1] * (1 + 1e-9)):
            raise ValueError(f"{np.min(frequency):.4g} to {np.max(frequency):.4g} Hz lies outside the table's "
                             f"{self.frequency[0]:.4g} to {self.frequency[-1]:.4g} Hz")
        return np.log(frequency)

    def phase(self, frequency):
        """Phase of Z in radians, continuous from the table's lowest frequency."""
        return np.interp(self._check(frequency), self._log_f, self._phase)

    def __call__(self, frequency):
        log_f = self._check(frequency)
        magnitude = np.exp(np.interp(log_f, self._log_f, self._log_z))
        return magnitude * np.exp(1j * np.interp(log_f, self._log_f, self._phase))


def open_loop(node, frequency, current, kvco, ratio=RATIO, delay=SAMPLING_DELAY):
    """G = Icp/(2 pi) Z(s) 2 pi Kvco/s / N exp(-s delay), with Icp in A and Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return current / (2 * np.pi) * node(frequency) * 2 * np.pi * kvco / s / ratio * np.exp(-s * delay)


def crossover(node, current, kvco, ratio=RATIO, delay=SAMPLING_DELAY, points=4000):
    """Unity-gain frequency and phase margin, at the first fall of |G| through 1.

    Raises ValueError where |G| never falls through 1 inside the table.
    """
    if current <= 0 or kvco <= 0 or ratio <= 0:
        raise ValueError(f"pump current {current}, Kvco {kvco} and ratio {ratio} must be positive")
    grid = np.geomspace(node.frequency[0], node.frequency[-1], points)
    gain = open_loop(node, grid, current, kvco, ratio, delay)
    above = np.abs(gain) >= 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise ValueError(f"|G| never falls through 1 between {grid[0]:.4g} and {grid[-1]:.4g} Hz "
                         f"(from {abs(gain[0]):.3g} to {abs(gain[-1]):.3g})")
    index = falls[0]

    # refine between the two grid points on log magnitude
    low, high = np.log(grid[index]), np.log(grid[index + 1])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(open_loop(node, np.exp(middle), current, kvco, ratio, delay)) >= 1:
            low = middle
        else:
            high = middle
    frequency = float(np.exp((low + high) / 2))

    # phase of Z from the table's own unwrapped phase, less the oscillator's integrator and the delay
    phase = np.degrees(node.phase(frequency)) - 90 - 360 * frequency * delay
    return Crossover(frequency, float(180 + phase))
