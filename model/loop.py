"""Settling run of the loop with the fitted phase oscillator and toggle dividers."""

from dataclasses import dataclass

import numpy as np

from benches import loopdeck
from benches.loopdeck import TREF, Run, pulse_centres
from lastide import edges, spice, waveform
from model.fit import FNOM, centroids, circular_mean, spread, wrap

RELEASE = 20e-9
RSENSE = 1.0


class ModelResult:
    """Edges and levels of one run of the settling top."""

    def __init__(self, path, vdd, oscillator):
        self.t, columns = waveform.read_wrdata(path)
        self.vdd = vdd
        self.oscillator = oscillator
        self.theta = oscillator.theta(self.t, columns["v(xtop.phase)"])
        if np.any(np.diff(self.theta) <= 0):
            raise ValueError(f"{path}: the oscillator's phase does not advance at every sample")
        self.refc = columns["v(xtop.refc)"]
        self.fb = columns["v(fb)"]
        self.vctrl = columns["v(vctrl)"]
        self.injp = columns["v(xtop.injp)"]
        self.current = (columns["v(vcc)"] - columns["v(xtop.xtank.sense)"]) / RSENSE
        self.pin = columns.get("i(vpin)")
        self.icc = -columns["i(vvcc)"]
        self.idd = -columns["i(vvdd)"]
        whole = np.arange(np.ceil(self.theta[0]), np.floor(self.theta[-1]) + 1)
        self.osc_edges = np.interp(whole, self.theta, self.t)
        self.ref_edges = edges.crossings(self.t, self.refc, vdd / 2, "rise")
        self.fb_edges = edges.crossings(self.t, self.fb, vdd / 2, "rise")

    def pulses(self, start, stop):
        return pulse_centres(self.t, self.injp, self.ref_edges, start, stop)

    def misalignment(self, times):
        """Tank phase at the given times against the nearest zero crossing, in cycles."""
        return wrap(np.interp(times, self.t, self.theta), 0.5)

    def offset(self, fb_edge):
        nearest = self.ref_edges[np.argmin(np.abs(self.ref_edges - fb_edge))]
        return fb_edge - nearest

    def windows(self, start, stop):
        """Windows of one reference period centred on each reference edge between start and stop."""
        ref = self.ref_edges[(self.ref_edges - TREF / 2 >= start) & (self.ref_edges + TREF / 2 <= stop)]
        if ref.size == 0:
            raise ValueError(f"no whole reference cycle between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        return ref

    def means(self, signal, start, stop):
        """Mean of signal over the window of each reference edge, and those edges."""
        ref = self.windows(start, stop)
        means = []
        for edge in ref:
            inside = (self.t >= edge - TREF / 2) & (self.t <= edge + TREF / 2)
            span = self.t[inside][-1] - self.t[inside][0]
            means.append(np.trapezoid(signal[inside], self.t[inside]) / span)
        return ref, np.array(means)

    def fb_offsets(self, ref):
        """Nearest fb edge less each reference edge."""
        index = np.clip(np.searchsorted(self.fb_edges, ref), 1, self.fb_edges.size - 1)
        before, after = self.fb_edges[index - 1], self.fb_edges[index]
        return np.where(np.abs(before - ref) < np.abs(after - ref), before, after) - ref

    def pulse_charge(self, start, stop):
        """Charge of each injection pulse above the pair's standing current, and that current."""
        inside = (self.t >= start) & (self.t <= stop)
        idle = float(np.median(self.current[inside]))
        _, means = self.means(np.maximum(self.current - idle, 0.0), start, stop)
        return float(np.mean(means) * TREF), idle

    def current_centres(self, start, stop, span=50e-12):
        """Centroid of the injection current in each reference cycle (model.fit.centroids)."""
        return centroids(self.t, self.current, self.ref_edges, start, stop, span)

    def centroids(self, start, stop):
        return self.current_centres(start, stop)


@dataclass
class Pump:
    """The pump's static offset and net-charge gain, and the injection pulse seen by the model."""

    static_offset: float
    charge: float
    idle: float
    fb_shift: float
    spread: complex = 1.0


@dataclass
class Phase:
    """fb and the pulses against a free-running oscillator at N times the reference."""

    oscillator: object
    delay: int
    offset: float
    error: float
    result: object


@dataclass
class Start:
    """Codes, divider release and oscillator phase that start the settling run in lock."""

    oscillator: object
    delay: int
    release: float
    vctrl: float
    residual: float


def close_time(release, wait=8e-9):
    """Half a reference cycle before the first reference edge that comes wait after the release."""
    reference = loopdeck.reference_edges(Run(stop=release + wait + 2 * TREF, band=0, delay=0, vctrl=0))
    return float(reference[reference > release + wait][0]) - TREF / 2


# The ten transistor cycles and the settling run close the loop before the same reference edge,
# the ninth from the start, so both hold the same cycles before the step. The ninth edge comes at
# least 8 ns after the latest divider release that a start can ask for.
CLOSE_EDGE = 8
LATEST_RELEASE = RELEASE + 2.5e-9


def shared_close(release, shift=0.0, wait=8e-9):
    """Half a reference cycle before reference edge CLOSE_EDGE, at least wait after the release."""
    if release > LATEST_RELEASE:
        raise ValueError(f"divider release at {release * 1e9:.3f} ns, later than {LATEST_RELEASE * 1e9:.1f} ns")
    reference = loopdeck.reference_edges(Run(stop=(CLOSE_EDGE + 2) * TREF, band=0, delay=0, vctrl=0,
                                             shift=shift))
    close = float(reference[CLOSE_EDGE]) - TREF / 2
    if close < release + wait - TREF / 2:
        raise ValueError(f"the loop would close {(close - release) * 1e9:.2f} ns after the divider release")
    return close


def simulate(setup, run, name, timeout=3600):
    folder = setup.folder / name
    for method in ("trap", "gear"):
        try:
            spice.run(loopdeck.deck(run, setup.vdd, "lastide settling", method), folder, setup.header,
                      setup.netlist, timeout=timeout, osdi=[setup.osdi])
            break
        except RuntimeError as failure:
            if method == "gear" or "Timestep too small" not in str(failure):
                raise
            print(f"model run {name}: time-step failure under trap, run again with gear")
    return ModelResult(folder / "loop.txt", setup.vdd, run.model)


def phase(setup, oscillator, band, delay, vctrl, name="model_phase"):
    """fb and the pulses against the oscillator, run at exactly N times the reference with no pull."""
    free = oscillator.with_(gamma=0.0, theta0=0.0, f0=FNOM, vmid=vctrl)
    stop = RELEASE + 6 * TREF
    result = simulate(setup, Run(stop=stop, band=band, delay=delay, vctrl=vctrl, pinned=True,
                                 release=RELEASE, model=free), name)
    fb = result.fb_edges[result.fb_edges > RELEASE + 2e-9]
    if fb.size < 2:
        raise RuntimeError(f"only {fb.size} fb edges after the divider release in the model")
    pulses = result.centroids(stop - 3 * TREF - 1e-12, stop)
    return Phase(free, delay, result.offset(fb[-1]), circular_mean(result.misalignment(pulses)), result)


def pump(setup, tuning, band, delay, vctrl, wait=72):
    """The pump's static offset at vctrl, with the oscillator at exactly N times the reference there.

    A first run puts fb on the reference with the pfd held. The second holds the filter's
    integrating node with a source and runs the pfd, so vctrl ripples as in lock and its
    proportional path pulls fb to where the pump's net charge is zero, the static offset. The
    pump's bias lines take 150 ns (tt) to 300 ns (fast) to settle after the pfd starts, so the
    offset is read from the last cycles, and two successive windows must agree within 1.5 ps.
    """
    period = 1 / FNOM
    first = phase(setup, tuning, band, delay, vctrl, "pump_phase")
    window = (first.result.t[-1] - 3 * TREF - 1e-12, first.result.t[-1])
    charge, idle = first.result.pulse_charge(*window)
    result = first.result
    pulse_spread = spread(result.t, result.current, result.theta, result.ref_edges, *window, idle)

    # fb on the reference, then the pfd released
    turn = first.offset / period
    release = RELEASE - turn * period
    close = close_time(release)
    stop = close + wait * TREF
    second = simulate(setup, Run(stop=stop, band=band, delay=delay, vctrl=vctrl, pinned=True,
                                 release=release, close=close, model=first.oscillator.with_(theta0=turn)),
                      "pump_charge")
    if second.pin is None:
        raise RuntimeError("the charge run did not write the test pin's current")

    # offset and tank phase at the end against the held start
    last = second.windows(stop - 8.5 * TREF, stop)
    before = second.windows(stop - 16.5 * TREF, stop - 8 * TREF)
    static = float(np.mean(second.fb_offsets(last)))
    change = float(np.mean(second.fb_offsets(before))) - static
    _, current = second.means(second.pin, stop - 8.5 * TREF, stop)
    if abs(change) > 1.5e-12:
        raise RuntimeError(f"fb still moves {change * 1e12:.2f} ps in eight cycles at the end of the charge run")
    departure = np.interp(last, second.t, second.theta) - second.oscillator.theta0 - FNOM * last
    moved = float(np.mean(departure))
    fb_shift = static + moved * period
    print(f"model pump: static offset {static * 1e12:.2f} ps with {np.mean(current) * 1e6:.3f} uA of net "
          f"current left; the running pump moves fb {fb_shift * 1e12:+.2f} ps against the tank; pulse "
          f"charge {charge * 1e15:.1f} fC above {idle * 1e3:.3f} mA, spread over the tank phase |S| "
          f"{abs(pulse_spread):.3f} at {np.angle(pulse_spread):+.3f} rad")
    return Pump(static, charge, idle, float(fb_shift), pulse_spread)


def place(fitted, pump, phase, start):
    """Oscillator phase and divider release that put the settling run on the shared start.

    start gives the delay code, vctrl and the pulses' residual from the quiet point. The
    oscillator's phase puts the pulses there with the pfd held, and of the half cycles that do so
    the one that puts fb nearest the pump's static offset with the pump running. Moving the
    oscillator's phase and the divider release together keeps the same c2 edge first after the
    release.
    """
    period = 1 / FNOM
    first = float(wrap(fitted.quiet + start.residual - phase.error, 0.5))
    halves = round(2 * ((phase.offset + pump.fb_shift - pump.static_offset) / period - first))
    turn = first + halves / 2
    oscillator = fitted.with_(theta0=turn, idle=pump.idle, charge=pump.charge, spread=pump.spread)
    return Start(oscillator, start.delay, RELEASE - turn * period, start.vctrl, start.residual * period)


def settle(setup, begin, band, step, length, sequenced=False, name="model_settling", timeout=3600):
    """Closed loop from begin with the reference moved by step at loop closure.

    sequenced raises pump_en with the pfd release, as the sequencer drives them; otherwise the pump
    is enabled from the start and the run closes on a pump whose bias has settled.
    """
    close = shared_close(begin.release)
    run = Run(stop=close + length, band=band, delay=begin.delay, vctrl=begin.vctrl,
              pump_on=close if sequenced else None, release=begin.release, hold=close, close=close,
              step=step, step_at=close, save_from=close - 20e-9, model=begin.oscillator)
    return simulate(setup, run, name, timeout), close
