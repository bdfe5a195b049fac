"""Fit of the phase oscillator and divider chain to transistor runs of the same corner."""

import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lastide import edges

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "oscillator.va"
FREF = 250e6
RATIO = 32
FNOM = RATIO * FREF


@dataclass(frozen=True)
class Oscillator:
    """Parameters of model/oscillator.va and of the divider chain's toggles."""

    f0: float
    kv1: float
    kv2: float = 0.0
    vmid: float = 0.6
    gamma: float = 0.0
    charge: float = 100e-15
    quiet: float = 0.0
    idle: float = 0.0
    theta0: float = 0.0
    lag: float = 0.0
    tspc: tuple = (50e-12, 50e-12, 50e-12)
    fnom: float = FNOM
    # the model's own injection current, spread over the tank phase about its centroid (spread())
    spread: complex = 1.0

    def frequency(self, vctrl):
        offset = np.asarray(vctrl, dtype=float) - self.vmid
        return self.f0 + self.kv1 * offset + self.kv2 * offset**2

    def vctrl(self, frequency):
        """vctrl that gives frequency, on the branch of the fit through vmid."""
        if self.kv1 <= 0:
            raise ValueError(f"the fitted tuning falls with vctrl ({self.kv1 / 1e6:.0f} MHz/V)")
        error = frequency - self.f0
        if self.kv2 == 0:
            return self.vmid + error / self.kv1
        root = self.kv1**2 + 4 * self.kv2 * error
        if root < 0:
            raise ValueError(f"the fitted tuning never reaches {frequency / 1e9:.4f} GHz")
        return self.vmid + 2 * error / (self.kv1 + np.sqrt(root))

    def with_(self, **changes):
        return replace(self, **changes)

    def pull(self):
        """gamma and quiet point of the model card, whose pull at each instant of the current gives,
        over the model's spread pulse, the fitted sine law about the pulse's centroid."""
        gamma = self.gamma / abs(self.spread)
        if gamma >= 1:
            raise ValueError(f"gamma {self.gamma:.4f} over a pulse spread of {abs(self.spread):.3f} needs "
                             f"{gamma:.3f} on the model card, at or above the card's limit of 1")
        return gamma, self.quiet + float(np.angle(self.spread)) / (4 * np.pi)

    def cards(self, span=None):
        """Model card and delay parameters, with span the run's step limit for the edge bound."""
        gamma, quiet = self.pull()
        card = {"gamma": gamma, "quiet": quiet}
        names = ("fnom", "vmid", "f0", "kv1", "kv2", "gamma", "charge", "quiet", "idle", "theta0", "lag")
        values = " ".join(f"{name}={card.get(name, getattr(self, name)):.12g}" for name in names)
        if span is not None:
            values += f" span={span:.6g}"
        delays = " ".join(f"tspc{stage}={delay:.6g}" for stage, delay in enumerate(self.tspc, 1))
        return [f".model oscillator_fit oscillator {values}", f".param {delays}"]

    def theta(self, t, departure):
        """Tank phase in cycles, rising zero crossings at whole numbers."""
        return self.theta0 + self.fnom * np.asarray(t) + np.asarray(departure)


def compile_model(folder):
    """Build model/oscillator.va with OpenVAF into folder and return the OSDI file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "oscillator.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def tuning(points, vmid):
    """f0, kv1 and kv2 about vmid from (vctrl, frequency) points of one band.

    Two points give a line and three or more a parabola.
    """
    points = sorted({round(float(v), 6): float(f) for v, f in points}.items())
    if len(points) < 2:
        raise ValueError(f"the tuning fit needs two vctrl points, got {len(points)}")
    v, f = (np.array(column) for column in zip(*points))
    degree = min(2, len(points) - 1)
    coefficients = np.polyfit(v - vmid, f, degree)[::-1]
    f0, kv1, kv2 = (*coefficients, 0.0)[:3]
    return float(f0), float(kv1), float(kv2)


def misalignment(pulses, crossings, period):
    """Pulse centre less the nearest tank zero crossing, in tank cycles."""
    pulses = np.asarray(pulses, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2 or pulses.size == 0:
        raise ValueError(f"{pulses.size} pulses and {crossings.size} crossings, both are needed")
    if pulses.min() < crossings[0] or pulses.max() > crossings[-1]:
        raise ValueError("a pulse lies outside the recorded tank crossings")
    index = np.clip(np.searchsorted(crossings, pulses), 1, crossings.size - 1)
    before, after = crossings[index - 1], crossings[index]
    nearest = np.where(pulses - before < after - pulses, before, after)
    return (pulses - nearest) / period


def centroids(t, current, ref_edges, start, stop, span=50e-12):
    """Centroid of the injection current in each reference cycle between start and stop.

    The pulse is timed by its current, the quantity that pulls the tank: the current above its
    median within span of the cycle's peak is weighted by time. A voltage marker such as injp's
    extremum moves with the tank's swing, so it would squeeze the timing offsets of a fit.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    ref = ref[(ref >= start) & (ref <= stop)]
    if ref.size < 2:
        raise ValueError(f"fewer than two reference edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    idle = np.median(current[(t >= start) & (t <= stop)])
    found = []
    for first, last in zip(ref[:-1], ref[1:]):
        inside = np.flatnonzero((t >= first) & (t < last))
        if inside.size < 3:
            raise ValueError(f"too few samples between {first * 1e9:.3f} and {last * 1e9:.3f} ns")
        peak = t[inside[np.argmax(current[inside])]]
        inside = inside[np.abs(t[inside] - peak) <= span]
        weight = np.maximum(current[inside] - idle, 0.0)
        total = np.trapezoid(weight, t[inside])
        if inside.size < 3 or total <= 0:
            raise ValueError(f"no injection current after {first * 1e9:.3f} ns")
        found.append(np.trapezoid(weight * t[inside], t[inside]) / total)
    return np.array(found)


def spread(t, current, theta, ref_edges, start, stop, idle):
    """Mean of exp(4 pi i u) over the current above idle, u the tank phase from each pulse's centroid.

    The model pulls its phase by gamma sin(4 pi (theta - quiet)) / (4 pi) at each instant of the
    injection current. A pulse that spreads over u therefore pulls like one at its centroid with
    gamma times |S| and its quiet point moved by -arg S / (4 pi); at slow the model's own pulse
    gives |S| about 0.26. Oscillator.pull() divides by S, so that the model's pull per pulse is
    the sine law fitted about the transistors' current centroids (design review R36).
    """
    t = np.asarray(t, dtype=float)
    theta = np.asarray(theta, dtype=float)
    weight = np.maximum(np.asarray(current, dtype=float) - idle, 0.0)
    ref = np.asarray(ref_edges, dtype=float)
    ref = ref[(ref >= start) & (ref <= stop)]
    centres = centroids(t, current, ref, start, stop)
    values = []
    for first, last, centre in zip(ref[:-1], ref[1:], centres):
        inside = (t >= first) & (t < last)
        total = np.trapezoid(weight[inside], t[inside])
        u = theta[inside] - np.interp(centre, t, theta)
        values.append(np.trapezoid(weight[inside] * np.exp(4j * np.pi * u), t[inside]) / total)
    value = complex(np.mean(values))
    if abs(value) < 0.05:
        raise ValueError(f"the injection current spreads over the tank cycle (|S| {abs(value):.3f}), so it "
                         "has no pulse position to pull about")
    return value


def wrap(value, span):
    return (np.asarray(value) + span / 2) % span - span / 2


def circular_mean(values, span=0.5):
    """Mean of values that repeat every span, taken on the circle so the wrap does not split them."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to average")
    vector = np.mean(np.exp(2j * np.pi * values / span))
    if abs(vector) < 1e-3:
        raise ValueError("the values spread evenly around the circle and have no mean")
    return float(np.angle(vector) * span / (2 * np.pi))


def injection(x, jumps):
    """gamma, quiet point and drift from the misalignment x of successive pulses, in cycles.

    jumps[k] is the move of pulse k + 1 against pulse k that the delay code made, in cycles. Each
    pulse is taken to pull x by -gamma sin(4 pi (x - quiet)) / (4 pi), and the tank to drift by a
    constant share of a cycle between pulses, so the step of x is linear in sin 4 pi x and cos 4 pi x.
    """
    x = np.asarray(x, dtype=float)
    if x.size < 5:
        raise ValueError(f"{x.size} pulses, at least 5 are needed")
    gamma, quiet, (drift,) = injection_runs([(x, jumps)])
    return gamma, quiet, drift


def injection_runs(runs):
    """gamma and quiet point shared by several runs of pulses, each run with its own drift.

    runs holds (x, jumps) pairs as injection() takes them. Returns gamma, the quiet point and the
    drift of each run.
    """
    rows, steps = [], []
    for index, (x, jumps) in enumerate(runs):
        x = np.asarray(x, dtype=float)
        jumps = np.asarray(jumps, dtype=float)
        if x.size < 3 or jumps.size != x.size - 1:
            raise ValueError(f"{x.size} pulses with {jumps.size} jumps; at least 3 pulses and one jump each")
        angle = 4 * np.pi * x[:-1]
        own = np.zeros((angle.size, len(runs)))
        own[:, index] = 1.0
        rows.append(np.column_stack([own, np.sin(angle), np.cos(angle)]))
        steps.append(wrap(np.diff(x) - jumps, 0.5))
    if not rows:
        raise ValueError("no runs to fit")
    basis = np.vstack(rows)
    if np.linalg.matrix_rank(basis) < basis.shape[1] or basis.shape[0] < basis.shape[1] + 1:
        raise ValueError("the pulses do not spread over enough of the tank cycle to fit gamma")
    solution, *_ = np.linalg.lstsq(basis, np.concatenate(steps), rcond=None)
    a, b = solution[-2:]
    gamma = 4 * np.pi * np.hypot(a, b)
    quiet = np.arctan2(b, -a) / (4 * np.pi)
    return float(gamma), float(quiet), tuple(float(value) for value in solution[:-2])


def delays(before, after):
    """Mean time from each edge of after back to the latest edge of before."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    after = after[after > before[0]] if before.size else after
    if before.size == 0 or after.size == 0:
        raise ValueError("no edge pairs to measure a delay on")
    index = np.searchsorted(before, after) - 1
    return float(np.mean(after - before[index]))


def chain(t, tank, c2, c4, c8, fb, vdd, start):
    """lag of the c2 edges after the tank's rising crossings, in cycles, and the three tspc delays."""
    tank_edges = edges.crossings(t, tank, 0.0, "rise")
    rising = [edges.crossings(t, signal, vdd / 2, "rise") for signal in (c2, c4, c8)]
    both = [edges.crossings(t, signal, vdd / 2, "both") for signal in (c4, c8, fb)]
    tank_edges = tank_edges[tank_edges > start]
    period = float(np.median(np.diff(tank_edges)))
    c2_edges = rising[0][rising[0] > tank_edges[0]]
    lag = np.mean(c2_edges - tank_edges[np.searchsorted(tank_edges, c2_edges) - 1]) / period
    stages = tuple(delays(clock[clock > start], output[output > start])
                   for clock, output in zip(rising, both))
    return float(lag), stages
