"""Injection strength of the loaded tank at the corner, from two transistor runs of drifting pulses."""

import argparse
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lastide import edges, spice, waveform
from model import fit, tuning

FREF = 250e6
# The tank is held this far above and below the reference's 32nd harmonic, so successive pulses
# land about an eighth of a tank cycle apart and six of them sweep more than the sine law's
# half-cycle period. On a detuned tank the fitted gamma moves with the detune, nearly in
# proportion (0.044, 0.128 and 0.160 at -25, +12.5 and +25 MHz at tt), so the runs on both sides
# share one gamma and quiet point, each with its own drift, and read the tank near lock.
DETUNE = 30e6
DETUNES = (DETUNE, -DETUNE)
PULSES = 6
# the first reference edge at the source, as benches/tank.inc places it
FIRST_EDGE = 1e-9
# the first pulse is left out, because it meets the tank at its unpulsed swing, about 3% above
# the swing that the pulses hold from the second on
SETTLE = 2.5e-9
TMAX = 2.5e-12
TAIL = 1e-9
SWEEP = 0.5
DISTINCT = 5
# two offsets this close on the half-cycle circle count as one
APART = 0.02
# a pulse's centroid must lie this far before the run's end, for its window and the next crossings
END = 0.2e-9
# the pulse generator's tail idles near 0.1 mA and peaks at 4 to 7 mA
FLOOR = 0.5e-3
CURRENTS = ("@q.xvco.xq_ip.qnpn13g2[ic]", "@q.xvco.xq_in.qnpn13g2[ic]")
SAVED = ("v(tp)", "v(tn)", "v(refc)", *CURRENTS)
INJECTION_OFF = "vinj_in inj_in 0 {vdd}"
INJECTION_ON = "vinj_in inj_in 0 0"


@dataclass(frozen=True)
class Strength:
    """Sine-law fit of one run, with the pulses' misalignment x in tank cycles."""

    gamma: float
    quiet: float
    drift: float
    x: np.ndarray
    frequency: float
    swept: float

    def summary(self):
        return (f"gamma {self.gamma:.4f}, quiet point {self.quiet:+.4f} cycle, drift {self.drift:+.4f} cycle "
                f"a reference cycle, over {self.x.size} pulses sweeping {self.swept:.2f} cycle "
                f"(tank {self.frequency / 1e9:.5f} GHz)")


@dataclass(frozen=True)
class Shared:
    """gamma and quiet point fitted over runs on both sides of the harmonic, each with its own drift."""

    gamma: float
    quiet: float
    drifts: tuple
    runs: tuple

    @property
    def x(self):
        return np.concatenate([run.x for run in self.runs])

    def summary(self):
        return (f"gamma {self.gamma:.4f}, quiet point {self.quiet:+.4f} cycle over {self.x.size} pulses of "
                f"{len(self.runs)} runs (drifts " + ", ".join(f"{drift:+.4f}" for drift in self.drifts)
                + " cycle a reference cycle)")


def shared(runs):
    """One gamma and quiet point from runs held on both sides of the harmonic."""
    if len(runs) < 2 or not any(run.drift > 0 for run in runs) or not any(run.drift < 0 for run in runs):
        raise ValueError("gamma near lock needs runs that drift both ways, drifts "
                         + ", ".join(f"{run.drift:+.4f}" for run in runs))
    if distinct(np.concatenate([run.x for run in runs])) < DISTINCT:
        raise ValueError(f"the runs together hold fewer than {DISTINCT} distinct timing offsets")
    gamma, quiet, drifts = fit.injection_runs([(run.x, np.zeros(run.x.size - 1)) for run in runs])
    return Shared(gamma, quiet, drifts, tuple(runs))


def tank_text():
    """benches/tank.inc with the pulse generator enabled."""
    text = (spice.ROOT / "benches" / "tank.inc").read_text()
    if text.count(INJECTION_OFF) != 1:
        raise ValueError(f"benches/tank.inc does not hold '{INJECTION_OFF}' exactly once")
    return text.replace(INJECTION_OFF, INJECTION_ON)


def stop_time(pulses=PULSES, settle=SETTLE):
    """End of the run: 1 ns after the last pulse's edge at the source, which covers the ref buffer,
    the pulse path and the tank crossings after the pulse."""
    skipped = int(np.ceil((settle - FIRST_EDGE) * FREF))
    return FIRST_EDGE + (skipped + pulses - 1) / FREF + TAIL


def deck(code, vctrl, vdd, stop, nodeset=None, tmax=TMAX):
    return tuning.kicked_deck(f"lastide injection strength, code {code}, vctrl {vctrl:.4f} V",
                              "* benches/tank.inc with the pulse generator enabled", tank_text(), code, vctrl, vdd,
                              nodeset, SAVED, tmax, stop, "gamma.txt", "gamma run done")


def column(columns, name):
    if name not in columns:
        raise ValueError(f"the run wrote no {name} column")
    return columns[name]


def analyse(t, tank, refc, current, vdd, settle=SETTLE, minimum=PULSES, offsets=DISTINCT):
    """gamma, quiet point and drift from a run of drifting pulses; fails on too few or no pulses."""
    t, tank, refc, current = waveform.arrays(t, tank, refc, current)
    ref = edges.crossings(t, refc, vdd / 2, "rise")
    ref = ref[ref >= settle]
    if ref.size < 1:
        raise ValueError(f"no reference edge at the pfd after {settle * 1e9:.1f} ns")
    # the run stops before the edge after the last pulse, so its end closes the last cycle
    ref = np.append(ref, t[-1])
    idle = np.median(current[(t >= ref[0]) & (t <= ref[-1])])
    for first, last in zip(ref[:-1], ref[1:]):
        peak = np.max(current[(t >= first) & (t < last)]) - idle
        if peak < FLOOR:
            raise ValueError(f"the injection current peaks {peak * 1e3:.3f} mA above idle after "
                             f"{first * 1e9:.2f} ns, under the {FLOOR * 1e3:.1f} mA of a pulse")
    centres = fit.centroids(t, current, ref, ref[0], ref[-1])
    if centres[-1] > t[-1] - END:
        raise ValueError(f"the last pulse at {centres[-1] * 1e9:.3f} ns lies within {END * 1e12:.0f} ps of "
                         "the run's end")
    if centres.size < minimum:
        raise ValueError(f"{centres.size} pulses after {settle * 1e9:.1f} ns, at least {minimum} are needed")

    crossings = edges.crossings(t, tank, 0.0, "both")
    frequency = edges.frequency(t, tank, 0.0, ref[0], ref[-1])
    x = fit.misalignment(centres, crossings, 1 / frequency)
    swept = float(abs(np.sum(fit.wrap(np.diff(x), 0.5))))
    if swept < SWEEP:
        raise ValueError(f"the pulses sweep {swept:.3f} of a tank cycle, under the {SWEEP} of the sine law's "
                         "period; the tank is too near the reference's harmonic")
    if distinct(x) < offsets:
        raise ValueError(f"{distinct(x)} distinct timing offsets, at least {offsets} are needed")
    gamma, quiet, drift = fit.injection(x, np.zeros(x.size - 1))
    return Strength(gamma, quiet, drift, x, frequency, swept)


def distinct(x, span=0.5):
    """Offsets that lie more than APART from each other on the circle of the sine law's period."""
    kept = []
    for value in np.sort(np.asarray(x) % span):
        if all(abs(fit.wrap(value - other, span)) > APART for other in kept):
            kept.append(value)
    return len(kept)


def placed(x, dtheta):
    """gamma, quiet point and constant shift from pulses placed one a run, each against its own tank.

    x is each pulse's misalignment and dtheta the phase it left on the tank, both in cycles; the
    sine law of fit.injection with the constant taking the place of the drift.
    """
    x = np.asarray(x, dtype=float)
    dtheta = np.asarray(dtheta, dtype=float)
    if x.shape != dtheta.shape or x.ndim != 1 or x.size < 5:
        raise ValueError(f"{x.size} offsets and {dtheta.size} shifts; at least 5 pairs are needed")
    if distinct(x) < DISTINCT:
        raise ValueError(f"{distinct(x)} distinct timing offsets, at least {DISTINCT} are needed")
    angle = 4 * np.pi * x
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    (constant, a, b), *_ = np.linalg.lstsq(basis, dtheta, rcond=None)
    gamma = 4 * np.pi * np.hypot(a, b)
    quiet = np.arctan2(b, -a) / (4 * np.pi)
    return float(gamma), float(quiet), float(constant)


def detuned(vctrl, kvco, detune=DETUNE):
    if kvco <= 0:
        raise ValueError(f"Kvco must be positive, got {kvco / 1e6:.0f} MHz/V")
    return round(vctrl + detune / kvco, 4)


@dataclass(frozen=True)
class Run:
    """One gamma run: the fit, where the tank was held, and what the run cost."""

    strength: Strength
    code: int
    vctrl: float
    stop: float
    points: int
    cpu: float
    folder: Path | None = None

    def summary(self):
        return (f"band {self.code}, vctrl held at {self.vctrl:.4f} V, {self.stop * 1e9:.0f} ns in {self.points} "
                f"time points, {self.cpu:.0f} CPU s")


@dataclass(frozen=True)
class Runs:
    """The runs on both sides of the harmonic and their shared fit."""

    runs: tuple
    strength: Shared
    code: int

    def summary(self):
        return "; ".join(f"{run.summary()}: {run.strength.summary()}" for run in self.runs)


def cost(log):
    """Accepted time points and analysis CPU seconds from the rusage lines of a run's log."""
    points = re.findall(r"^Transient timepoints = (\d+)", log, re.M)
    seconds = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    if len(points) != 1 or len(seconds) != 1:
        raise ValueError("the run's log holds no single rusage figure for its time points and CPU")
    return int(points[0]), float(seconds[0])


def run_once(setup, code, held, pulses=PULSES, tmax=TMAX):
    """One run of the loaded tank at band code with its vctrl held at held."""
    folder = Path(setup.folder) / "gamma" / f"code{code:02d}_{held:.4f}"
    stop = stop_time(pulses)
    log = spice.run(deck(code, held, setup.vdd, stop, tuning.guess(setup), tmax), folder, setup.header,
                    setup.netlist)
    if "gamma run done" not in log:
        raise RuntimeError(f"{folder}: ngspice stopped before writing the run")
    t, columns = waveform.read_wrdata(folder / "gamma.txt")
    tank = column(columns, "v(tp)") - column(columns, "v(tn)")
    current = sum(column(columns, name) for name in CURRENTS)
    try:
        # the five distinct offsets are asked of both runs together, which the shared fit takes
        strength = analyse(t, tank, column(columns, "v(refc)"), current, setup.vdd, minimum=pulses, offsets=3)
        points, seconds = cost(log)
    except ValueError as failure:
        raise ValueError(f"{folder}: {failure}") from failure
    return Run(strength, code, held, stop, points, seconds, folder)


def measure(setup, code, vctrl, kvco, pulses=PULSES, tmax=TMAX):
    """Strength of the loaded tank at band code, its vctrl held DETUNE above and below vctrl on the
    slope kvco, one run after the other."""
    runs = tuple(run_once(setup, code, detuned(vctrl, kvco, detune), pulses, tmax) for detune in DETUNES)
    try:
        return Runs(runs, shared([run.strength for run in runs]), code)
    except ValueError as failure:
        raise ValueError(f"{Path(setup.folder) / 'gamma'}: {failure}") from failure


def main(argv=None):
    parser = argparse.ArgumentParser(description="injection strength of the loaded tank at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="operating point's vctrl (V)")
    parser.add_argument("--kvco", type=float, default=415e6, help="slope there (Hz/V)")
    parser.add_argument("--pulses", type=int, default=PULSES)
    parser.add_argument("--tmax", type=float, default=TMAX)
    parser.add_argument("--out", help="run folder (default build/gamma/CORNER)")
    args = parser.parse_args(argv)
    from benches import loopdeck

    begin = time.process_time()
    setup = loopdeck.setup("gamma", args.corner, (), args.out)
    runs = measure(setup, args.code, args.vctrl, args.kvco, args.pulses, args.tmax)
    print(runs.summary())
    print(f"shared fit: {runs.strength.summary()}")
    print("x (cycles): " + " ".join(f"{value:+.4f}" for value in runs.strength.x))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {time.process_time() - begin + usage.ru_utime + usage.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
