"""Noise budget of the injection-locked loop: sources from the kit's devices, shaped by the loop.

Every spectrum here is one-sided. S_phi is in rad^2/Hz of the 8 GHz output's phase, and
L(f) = S_phi(f) / 2 is the single-sideband phase noise.
"""

import argparse
import re
import resource
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from lastide import edges, spice, waveform
from model import noise_decks

FREF = 250e6
RATIO = 32
START = 10e3
STOP = 100e6
KICK_CHARGE = 5e-15
KICK_COUNT = 20
KICK_START = 3.5e-9
KICK_SPACING = 0.8e-9
SETTLE = 0.3e-9
BIAS_POINTS = 12
SOURCES = ("oscillator", "pump", "filter", "pulse path")


@dataclass
class Loop:
    """The PLL as the model bench measures it: pump current, tuning gain and the vctrl node."""

    icp: float
    kvco: float
    frequencies: np.ndarray
    impedance: np.ndarray
    ratio: int = RATIO

    def z(self, f):
        f = np.asarray(f, dtype=float)
        table = np.asarray(self.frequencies, dtype=float)
        if np.any(np.diff(table) <= 0) or table[0] <= 0:
            raise ValueError("the impedance table's frequencies must be positive and rising")
        if np.min(f) < table[0] * (1 - 1e-9) or np.max(f) > table[-1] * (1 + 1e-9):
            raise ValueError(f"Z(f) is tabulated from {table[0]:g} to {table[-1]:g} Hz only")
        real = np.interp(np.log(f), np.log(self.frequencies), self.impedance.real)
        imag = np.interp(np.log(f), np.log(self.frequencies), self.impedance.imag)
        return real + 1j * imag

    def open_loop(self, f):
        """G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp / (2 * np.pi) * self.z(f) * 2 * np.pi * self.kvco / s / self.ratio

    def current_to_phase(self, f):
        """Output phase per ampere into vctrl, open loop: Z(s) * 2 pi Kvco / s."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.z(f) * 2 * np.pi * self.kvco / s


def filter_impedance(f, r, c1, c2):
    """R in series with C1, both in parallel with C2."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = r + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def hand_loop(frequencies=None):
    """Loop values for hand runs: 400 uA, 430 MHz/V and the first-cut filter with C2 on the loaded node."""
    if frequencies is None:
        frequencies = np.logspace(3, 9, 241)
    return Loop(400e-6, 430e6, frequencies, filter_impedance(frequencies, 7.5e3, 26.5e-12, 3.9e-12))


def injection_alpha(f, gamma, fref=FREF):
    """alpha(jw) of the pulse-injected tank.

    Frequency Locking Techniques Based on Envelope Detection for Injection-Locked Signal Sources,
    chapter 4, Phase Noise Analysis, equation (4-4):
    alpha = gamma / (1 + (gamma - 1) exp(-jwT)) * exp(-jwT/2) * sinc(wT/2), T = 1/fref.
    """
    if not 0 < gamma <= 1:
        raise ValueError(f"gamma must be in (0, 1], got {gamma}")
    w = 2 * np.pi * np.asarray(f, dtype=float)
    period = 1 / fref
    delay = np.exp(-1j * w * period)
    # np.sinc is sin(pi x)/(pi x)
    hold = np.exp(-1j * w * period / 2) * np.sinc(w * period / 2 / np.pi)
    return gamma / (1 + (gamma - 1) * delay) * hold


def transfers(f, loop, gamma):
    """Transfers to the output phase of the oscillator, of a current into vctrl and of the pulse timing.

    Frequency Locking Techniques Based on Envelope Detection for Injection-Locked Signal Sources,
    chapter 4, Phase Noise Analysis, gives the tank's output phase under pulse injection as
    alpha N theta_inj + (1 - alpha) theta_vco. Here theta_vco is the oscillator's own phase,
    which the PLL steers through the pfd on the divided output:
        theta_vco = theta_n + K_i i_n - G theta_out,   K_i = Z 2 pi Kvco / s,
    and solving for theta_out gives, with D = 1 + (1 - alpha) G,
        oscillator noise   (1 - alpha) / D
        vctrl current      (1 - alpha) K_i / D  (rad/A)
        injected timing    alpha w0 / D         (rad/s, w0 = 2 pi N fref)
    """
    alpha = injection_alpha(f, gamma)
    gain = loop.open_loop(f)
    denominator = 1 + (1 - alpha) * gain
    w0 = 2 * np.pi * loop.ratio * FREF
    return {
        "oscillator": (1 - alpha) / denominator,
        "current": (1 - alpha) * loop.current_to_phase(f) / denominator,
        "timing": alpha * w0 / denominator,
    }


def integrate(f, spectrum, start=START, stop=STOP):
    """Trapezoid on a log grid of a one-sided spectrum between start and stop."""
    f = np.asarray(f, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if f.shape != spectrum.shape or f.size < 2:
        raise ValueError("frequency and spectrum must be arrays of one length, at least two points")
    if np.any(np.diff(f) <= 0) or f[0] > start * (1 + 1e-9) or f[-1] < stop * (1 - 1e-9):
        raise ValueError(f"the grid must rise and span {start:g} to {stop:g} Hz")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise ValueError("the spectrum holds a negative or non-finite value")
    inside = (f >= start * (1 - 1e-9)) & (f <= stop * (1 + 1e-9))
    return float(np.trapezoid(spectrum[inside], f[inside]))


def level_dbc(f, phase_spectrum, offset=1e6):
    """Single-sideband phase noise L (dBc/Hz) at offset, from a one-sided S_phi on a rising grid.

    The spectrum is interpolated on log axes, so a power law between two grid points reads exactly.
    """
    f = np.asarray(f, dtype=float)
    phase_spectrum = np.asarray(phase_spectrum, dtype=float)
    if f.shape != phase_spectrum.shape or f.ndim != 1 or f.size < 2:
        raise ValueError("frequency and spectrum must be arrays of one length, at least two points")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("the grid must be positive and rising")
    if not f[0] * (1 - 1e-9) <= offset <= f[-1] * (1 + 1e-9):
        raise ValueError(f"{offset:g} Hz lies outside the spectrum's {f[0]:g} to {f[-1]:g} Hz")
    if not np.all(np.isfinite(phase_spectrum)) or np.any(phase_spectrum <= 0):
        raise ValueError("the spectrum holds a non-positive or non-finite value")
    density = np.exp(np.interp(np.log(offset), np.log(f), np.log(phase_spectrum)))
    return float(10 * np.log10(density / 2))


def free_running_dbc(sources, offset=1e6, baseband=True):
    """The tank's own phase noise at offset, before the injection and the loop shape it."""
    f = np.logspace(np.log10(START), np.log10(STOP), 400)
    return level_dbc(f, sources.oscillator(f, baseband), offset)


def jitter_seconds(f, phase_spectrum, carrier=RATIO * FREF):
    """rms jitter of a one-sided phase spectrum S_phi (rad^2/Hz) at the carrier."""
    return np.sqrt(integrate(f, phase_spectrum)) / (2 * np.pi * carrier)


@dataclass
class Sensitivity:
    """Phase shift per kicked charge against the phase of the kick, rising tp - tn crossing at 0."""

    phases: np.ndarray
    values: np.ndarray
    period: float

    def folded(self):
        """The kicks with their mirror half a cycle on, of opposite sign.

        Swapping tp and tn maps the tank onto itself half a cycle later and turns the kick around,
        so h(theta + pi) = -h(theta) for a symmetric tank.
        """
        phases = np.concatenate([self.phases, (self.phases + np.pi) % (2 * np.pi)])
        values = np.concatenate([self.values, -self.values])
        order = np.argsort(phases)
        return phases[order], values[order]

    def at(self, theta):
        phases, values = self.folded()
        return np.interp(np.asarray(theta) % (2 * np.pi), phases, values, period=2 * np.pi)

    def mean_square(self):
        theta = np.linspace(0, 2 * np.pi, 720, endpoint=False)
        return float(np.mean(self.at(theta) ** 2))


def phase_steps(t, difference, kicks, charge, settle=SETTLE, margin=20e-12, before=0.4e-9):
    """Sensitivity of the tank's phase to each kick, from the zero crossings of tp - tn.

    The crossings in a window before each kick and in one from settle after it to the next kick
    are fitted by one line of the tank's own period with a step between them; the step in time
    gives the phase shift, a positive shift when the crossings come earlier.
    """
    t, difference = waveform.arrays(t, difference)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2:
        raise ValueError("at least two kicks are needed")
    crossings = edges.crossings(t, difference, 0.0)
    rising = edges.crossings(t, difference, 0.0, "rise")
    ends = np.append(kicks[1:], t[-1] + margin)
    starts = np.insert(kicks[:-1] + settle, 0, kicks[0] - before)
    phases, values, periods = [], [], []
    for kick, end, begin in zip(kicks, ends, starts):
        first = (crossings > max(kick - before, begin)) & (crossings < kick - margin)
        second = (crossings > kick + settle) & (crossings < end - margin)
        if first.sum() < 4 or second.sum() < 4:
            raise ValueError(f"too few tank crossings around the kick at {kick * 1e9:.3f} ns")
        index = np.arange(crossings.size)
        chosen = first | second
        design = np.column_stack([np.ones(chosen.sum()), index[chosen], second[chosen].astype(float)])
        (_, half, step), *_ = np.linalg.lstsq(design, crossings[chosen], rcond=None)
        period = 2 * half
        previous = rising[rising <= kick]
        if previous.size == 0:
            raise ValueError(f"no rising crossing before the kick at {kick * 1e9:.3f} ns")
        centre = kick + noise_decks.KICK_WIDTH / 2
        phases.append(2 * np.pi * ((centre - previous[-1]) / period % 1.0))
        values.append(-2 * np.pi * step / period / charge)
        periods.append(period)
    return Sensitivity(np.array(phases), np.array(values), float(np.median(periods)))


def swing_change(t, difference, at, window=0.5e-9):
    """Relative change of the peak-to-peak swing between the two windows before time at."""
    t, difference = waveform.arrays(t, difference)
    early = (t >= at - 2 * window) & (t < at - window)
    late = (t >= at - window) & (t < at)
    if at - 2 * window < t[0] or at > t[-1] or early.sum() < 10 or late.sum() < 10:
        raise ValueError(f"the waveform does not cover {2 * window * 1e9:.1f} ns before {at * 1e9:.2f} ns")
    return float(np.ptp(difference[late]) / np.ptp(difference[early]) - 1)


def bias_points(t, columns, at, count=BIAS_POINTS):
    """tp, tn and core base voltages at count phases of the cycle that starts before time at."""
    t, tp, tn, b1, b2 = waveform.arrays(
        t, columns["v(tp)"], columns["v(tn)"], columns["v(xvco.b1)"], columns["v(xvco.b2)"])
    rising = edges.crossings(t, tp - tn, 0.0, "rise")
    rising = rising[rising < at]
    if rising.size < 3:
        raise ValueError(f"the tank has fewer than three cycles before {at * 1e9:.2f} ns")
    start, period = rising[-2], rising[-1] - rising[-2]
    times = start + period * np.arange(count) / count
    phases = 2 * np.pi * np.arange(count) / count
    points = [tuple(float(np.interp(time, t, signal)) for signal in (tp, tn, b1, b2)) for time in times]
    return phases, points


def read_spectrum(path, minimum=1):
    """Frequency and onoise_spectrum (A/sqrt(Hz) or V/sqrt(Hz)) of a wrdata file, as a density squared."""
    f, columns = waveform.read_wrdata(path)
    if "onoise_spectrum" not in columns:
        raise ValueError(f"{path}: no onoise_spectrum column")
    density = columns["onoise_spectrum"]
    if f.size < minimum or np.any(density < 0) or np.any(f <= 0):
        raise ValueError(f"{path}: too few points, or a negative density or frequency")
    return f, density**2


def integrated_contributions(log, stage):
    """Per-device integrated output noise (V rms) of one .noise run, printed between stage markers.

    A device's noise is the power sum of its parts (names that extend its own with '_'), and its
    own line only where it has no parts, because the OSDI devices print an input-referred figure
    on that line.
    """
    begin, end = f"stage {stage} begin", f"stage {stage} end"
    lines = log.splitlines()
    try:
        first = lines.index(begin)
        last = lines.index(end, first)
    except ValueError:
        raise ValueError(f"the log has no noise summary of stage {stage}") from None
    entries = []
    for line in lines[first + 1:last]:
        name, equals, value = line.partition(" = ")
        if not equals or not name.startswith("onoise_total"):
            continue
        try:
            entries.append((name[len("onoise_total_"):], float(value)))
        except ValueError:
            raise ValueError(f"stage {stage}: unreadable value in {line!r}") from None
    if "" not in {name for name, _ in entries}:
        raise ValueError(f"stage {stage}: no onoise_total")
    names = {name for name, _ in entries if name}
    devices = {name for name in names if not any(prefix in names for prefix in prefixes(name))}
    if not devices:
        raise ValueError(f"stage {stage}: no device contributions")
    parts = {device: 0.0 for device in devices}
    counted = set()
    for name, value in entries:
        if not name or name in devices:
            continue
        owner = max((prefix for prefix in prefixes(name) if prefix in devices), key=len)
        parts[owner] += value**2
        counted.add(owner)
    own = dict(entries)
    return {device: float(np.sqrt(parts[device])) if device in counted else own[device]
            for device in devices}


def prefixes(name):
    """Every leading part of name that ends just before an underscore."""
    return [name[:index] for index, character in enumerate(name) if character == "_" and index]


def stage_noise(totals, block, devices):
    """rms output noise of the named devices of one block instance."""
    keys = [f".{block}.{device}." for device in devices]
    chosen = [value for name, value in totals.items() if any(key in name + "." for key in keys)]
    if not chosen:
        raise ValueError(f"no noise contribution of {block} {devices[0]} and the rest")
    return float(np.sqrt(np.sum(np.square(chosen))))


def slew_at(t, signal, level, after):
    """Slope of signal at its first crossing of level after the given time."""
    t, signal = waveform.arrays(t, signal)
    times = edges.crossings(t, signal, level)
    times = times[times > after]
    if times.size == 0:
        raise ValueError(f"no crossing of {level:g} after {after * 1e9:.3f} ns")
    index = int(np.searchsorted(t, times[0]))
    window = slice(max(index - 3, 0), min(index + 3, t.size))
    slope = np.polyfit(t[window], signal[window], 1)[0]
    if slope == 0:
        raise ValueError("zero slope at the crossing")
    return abs(float(slope))


def pulse_middle(t, signal, edge_at):
    """Halfway between a pulse's level before the edge and its extreme after it."""
    t, signal = waveform.arrays(t, signal)
    rest = signal[np.searchsorted(t, edge_at) - 1]
    after = signal[t > edge_at]
    if after.size == 0:
        raise ValueError(f"the waveform ends before {edge_at * 1e9:.3f} ns")
    extreme = after[np.argmax(np.abs(after - rest))]
    return float((rest + extreme) / 2)


@dataclass
class Sources:
    """Noise sources of the budget, each a function of offset frequency."""

    sensitivity: Sensitivity
    carrier: np.ndarray          # A^2/Hz at the carrier, at each bias phase (core and coil)
    baseband_f: np.ndarray
    baseband: np.ndarray         # A^2/Hz, [phase, frequency], core only
    steering: np.ndarray         # sign of the pair's steering at each bias phase
    pump_f: np.ndarray
    pump: np.ndarray             # A^2/Hz into vctrl, averaged over the reference cycle
    filter: np.ndarray           # A^2/Hz into vctrl
    timing: float                # s^2, per injected edge
    stages: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def oscillator(self, f, baseband=True):
        """Free-running phase noise S_phi (rad^2/Hz) of the tank.

        With h(theta) the phase shift per coulomb of a differential kick, white noise of density
        S(theta) at the carrier gives mean(h^2 S) / (2 pi f)^2, the cyclostationary form of the
        impulse sensitivity function. Baseband noise, taken as steered by the pair like the tail
        current, is upconverted by the dc term mean(h sign(vb1 - vb2) sqrt(S_bb(theta, f))).
        """
        f = np.asarray(f, dtype=float)
        h = self.sensitivity.at(self.phases())
        white = np.mean(h**2 * self.carrier)
        logs = np.log(self.baseband_f)
        root = np.sqrt(np.array([np.interp(np.log(f), logs, row) for row in self.baseband]))
        dc = np.mean(h[:, None] * self.steering[:, None] * root, axis=0)
        return (white + (dc**2 if baseband else 0)) / (2 * np.pi * f) ** 2

    def phases(self):
        return 2 * np.pi * np.arange(self.carrier.size) / self.carrier.size

    def current(self, f, name):
        spectrum = {"pump": self.pump, "filter": self.filter}[name]
        return np.exp(np.interp(np.log(f), np.log(self.pump_f), np.log(spectrum)))

    def pulse(self, f, fref=FREF):
        """One-sided timing spectrum (s^2/Hz) of the injected edges, white sampled at fref."""
        return np.full(np.shape(f), 2 * self.timing / fref)


def shaped(sources, loop, gamma, f):
    """Output phase noise S_phi (rad^2/Hz) of each source through the injection and the PLL."""
    transfer = transfers(f, loop, gamma)
    return {
        "oscillator": np.abs(transfer["oscillator"]) ** 2 * sources.oscillator(f),
        "pump": np.abs(transfer["current"]) ** 2 * sources.current(f, "pump"),
        "filter": np.abs(transfer["current"]) ** 2 * sources.current(f, "filter"),
        "pulse path": np.abs(transfer["timing"]) ** 2 * sources.pulse(f),
    }


def budget(sources, loop, gamma, points=400):
    """rms jitter (s) from START to STOP, in total and by source, with the spectra on their grid."""
    f = np.logspace(np.log10(START), np.log10(STOP), points)
    spectra = shaped(sources, loop, gamma, f)
    shares = {name: float(jitter_seconds(f, spectrum)) for name, spectrum in spectra.items()}
    total = float(np.sqrt(sum(value**2 for value in shares.values())))
    return total, shares, f, spectra


FAILURES = ("DC solution failed", "simulation(s) aborted", "no such vector", "failed!")


def simulate(deck, folder, setup):
    """Run one deck at the setup's corner; a failed operating point or measure fails the budget."""
    log = spice.run(deck, folder, setup.header, setup.netlist)
    for marker in FAILURES:
        if marker in log:
            raise RuntimeError(f"ngspice reported '{marker}' in {folder}")
    return log


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tank(setup, full=False, count=KICK_COUNT):
    """Kicked transient of the tank, then .noise at bias points of its cycle."""
    folder = setup.folder / "noise" / "tank"
    kicks = noise_decks.kick_times(count, KICK_START, KICK_SPACING)
    stop = kicks[-1] + KICK_SPACING
    deck = noise_decks.isf_deck(kicks, KICK_CHARGE, stop, full=full)
    simulate(deck, folder / "kicks", setup)
    t, columns = waveform.read_wrdata(folder / "kicks" / "isf.txt")
    change = swing_change(t, columns["v(tp)"] - columns["v(tn)"], kicks[0])
    if abs(change) > 0.02:
        raise ValueError(f"the tank's swing still moves by {change * 100:.1f}% before the first kick")
    sensitivity = phase_steps(t, columns["v(tp)"] - columns["v(tn)"], kicks, KICK_CHARGE)
    phases, points = bias_points(t, columns, kicks[0] - 0.05e-9)
    carrier_frequency = 1 / sensitivity.period
    deck = noise_decks.tank_noise_deck(setup.netlist.read_text(), points, carrier_frequency, full=full,
                                       start=START, stop=STOP)
    simulate(deck, folder / "points", setup)
    _, coil = read_spectrum(folder / "points" / "coil.txt")
    carrier, baseband = [], []
    baseband_f = None
    for index in range(len(points)):
        _, density = read_spectrum(folder / "points" / f"carrier_{index}.txt")
        carrier.append(density[0] + coil[0])
        f, density = read_spectrum(folder / "points" / f"baseband_{index}.txt", minimum=2)
        if baseband_f is not None and not np.allclose(f, baseband_f):
            raise ValueError("the bias points' baseband grids differ")
        baseband_f = f
        baseband.append(density)
    steering = np.sign([b1 - b2 for _, _, b1, b2 in points])
    amplitude = float(np.max([abs(tp - tn) for tp, tn, _, _ in points])) / 2
    notes = {
        "swing_change_pct": change * 100,
        "carrier_ghz": carrier_frequency / 1e9,
        "amplitude_v": amplitude,
        "isf_rms": float(np.sqrt(sensitivity.mean_square())),
        "coil_density": float(np.sqrt(coil[0])),
        "carrier_density": [float(np.sqrt(value)) for value in carrier],
    }
    return sensitivity, np.array(carrier), baseband_f, np.array(baseband), steering, notes


def gated(on, idle, duty):
    """Baseband density of a current that is on for a share duty of every reference cycle.

    Gating a noise with a periodic window of duty d folds its density at every harmonic of the
    window onto baseband. Its slow (flicker) part keeps d^2 of its density, and the white part,
    taken as each density's last point, comes to d in all, so d (1 - d) of it arrives by folding.
    """
    on = np.asarray(on, dtype=float)
    idle = np.asarray(idle, dtype=float)
    if not 0 < duty < 1:
        raise ValueError(f"duty must be in (0, 1), got {duty}")
    return (duty**2 * on + duty * (1 - duty) * on[-1]
            + (1 - duty) ** 2 * idle + duty * (1 - duty) * idle[-1])


def run_pump(setup, overlap, top=1e9):
    """Pump and filter noise into vctrl held at vdd/2, the pump's on share set by the pfd overlap."""
    folder = setup.folder / "noise" / "pump"
    simulate(noise_decks.pump_noise_deck(start=START, stop=top), folder, setup)
    f, idle = read_spectrum(folder / "pump_idle.txt", minimum=2)
    f_on, on = read_spectrum(folder / "pump_on.txt", minimum=2)
    f_filter, filtered = read_spectrum(folder / "filter.txt", minimum=2)
    if not (np.allclose(f, f_on) and np.allclose(f, f_filter)) or f[-1] < top * (1 - 1e-6):
        raise ValueError("the pump's and filter's grids differ or stop short")
    # both currents reach vctrl only while up and dn overlap
    return f, gated(on, idle, overlap * FREF), filtered


def run_pulse_path(setup, edge_at=0.5e-9):
    """Timing variance of the injected edge, and each stage's share in s rms."""
    folder = setup.folder / "noise" / "pulse"
    netlist = setup.netlist.read_text()
    log = simulate(noise_decks.pulse_path_deck(netlist, edge_at=edge_at, start=START), folder / "edge", setup)
    mean = re.findall(r"^mean = (\S+)$", log, re.M)
    if len(mean) != 1:
        raise ValueError("the pulse path deck printed no mean base level of the cml pair")
    held = simulate(noise_decks.pulse_path_deck(netlist, held=float(mean[0]), start=START), folder / "held",
                    setup)
    log = log + held
    for index, (_, output, _, _) in enumerate(noise_decks.PULSE_STAGES):
        if noise_decks.trip_of(output) == noise_decks.HELD:
            balance = re.findall(r"^v\(refp,refn\) = (\S+)$", held, re.M)
            if len(balance) != 1 or abs(float(balance[0])) > 0.01:
                raise ValueError(f"the held cml pair is not balanced ({balance})")
            break
    t, columns = waveform.read_wrdata(folder / "edge" / "edge.txt")
    stages = {}
    for index, (name, output, block, devices) in enumerate(noise_decks.PULSE_STAGES):
        totals = integrated_contributions(log, index)
        voltage = stage_noise(totals, block, devices)
        signal = columns[noise_decks.node(output)]
        if name in noise_decks.PULSES:
            level = pulse_middle(t, signal, edge_at)
        else:
            level = setup.vdd / 2 if output[1] is None else 0.0
        slope = slew_at(t, signal, level, edge_at)
        stages[name] = voltage / slope
    variance = float(sum(value**2 for value in stages.values()))
    return variance, stages


def measure(setup, overlap=0.6e-9, full=False, count=KICK_COUNT):
    """Every source of the budget, simulated at the setup's corner."""
    begin = child_seconds()
    sensitivity, carrier, baseband_f, baseband, steering, notes = run_tank(setup, full, count)
    tank = child_seconds()
    pump_f, pump, filtered = run_pump(setup, overlap)
    pump_done = child_seconds()
    timing, stages = run_pulse_path(setup)
    notes["overlap_ps"] = overlap * 1e12
    notes["cpu_tank_s"] = tank - begin
    notes["cpu_pump_s"] = pump_done - tank
    notes["cpu_pulse_path_s"] = child_seconds() - pump_done
    return Sources(sensitivity, carrier, baseband_f, baseband, steering, pump_f, pump, filtered, timing,
                   stages, notes)


def estimate(setup, gamma, icp, kvco, frequencies, impedance, overlap, full=False, count=KICK_COUNT):
    """The model bench's entry: jitter (s rms) and each source's share at the setup's corner.

    frequencies and impedance tabulate Z(f) of the loaded vctrl node, and overlap is the pfd's
    up and dn overlap at the corner.
    """
    sources = measure(setup, overlap, full, count)
    loop = Loop(icp, kvco, np.asarray(frequencies, dtype=float), np.asarray(impedance, dtype=complex))
    total, shares, f, spectra = budget(sources, loop, gamma)
    picture = setup.folder / "noise" / "phase_noise.png"
    plot(picture, f, spectra, f"phase noise by source at {setup.corner} (model estimate)")
    return total, shares, sources, picture


def plot(path, f, spectra, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    total = sum(spectra.values())
    for name, spectrum in spectra.items():
        axes.semilogx(f, 10 * np.log10(np.maximum(spectrum / 2, 1e-30)), label=name)
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(10 * np.log10(np.min(total / 2)) - 40, -200))
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def report(total, shares, sources, gamma, loop):
    lines = [
        f"jitter_ps = {total * 1e12:.4f}",
        "jitter_ps is an estimate from the model's noise budget: device noise from .noise of the kit's "
        "devices and the tank's impulse sensitivity from kicked transients, shaped by the linear loop "
        f"(gamma {gamma:g}, Icp {loop.icp * 1e6:.0f} uA, Kvco {loop.kvco / 1e6:.0f} MHz/V), "
        f"{START / 1e3:g} kHz to {STOP / 1e6:g} MHz, reference excluded, no divider or pfd noise",
    ]
    for name in SOURCES:
        lines.append(f"share {name}: {shares[name] * 1e12:.4f} ps rms")
    for name, value in sources.stages.items():
        lines.append(f"pulse path stage {name}: {value * 1e15:.1f} fs rms per edge")
    lines.append(f"pulse path per edge: {np.sqrt(sources.timing) * 1e15:.1f} fs rms")
    lines.append(f"free-running tank at 1 MHz: {free_running_dbc(sources):.1f} dBc/Hz, "
                 f"{free_running_dbc(sources, baseband=False):.1f} dBc/Hz from the noise at the carrier alone")
    for key, value in sources.notes.items():
        if isinstance(value, list):
            value = " ".join(f"{item:.3g}" for item in value)
        elif isinstance(value, float):
            value = f"{value:.4g}"
        lines.append(f"{key}: {value}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise budget of the loop at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--gamma", type=float, default=0.1,
                        help="injection strength of this hand run; the model testbench takes the one that "
                             "model/gamma.py measures at the corner")
    parser.add_argument("--icp", type=float, default=400e-6)
    parser.add_argument("--kvco", type=float, default=430e6)
    parser.add_argument("--overlap", type=float, default=0.6e-9, help="pfd up and dn overlap (s)")
    parser.add_argument("--kicks", type=int, default=KICK_COUNT)
    parser.add_argument("--full-loads", action="store_true", help="i/q divider and comparator on the tank")
    args = parser.parse_args(argv)
    from benches import loopdeck

    begin = child_seconds() + time.process_time()
    setup = loopdeck.setup("noise", args.corner)
    sources = measure(setup, args.overlap, args.full_loads, args.kicks)
    loop = hand_loop()
    loop.icp, loop.kvco = args.icp, args.kvco
    total, shares, f, spectra = budget(sources, loop, args.gamma)
    picture = setup.folder / "noise" / "phase_noise.png"
    plot(picture, f, spectra, f"phase noise by source at {setup.corner} (model estimate)")
    print(report(total, shares, sources, args.gamma, loop))
    print(f"plot: {picture}")
    print(f"cpu_s = {child_seconds() + time.process_time() - begin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
