"""Closed loop from preset codes, with a 50 ps phase error at the reference."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import loopdeck
from benches.loopdeck import FREF, RATIO, TREF, Result, Run
from lastide import cpu, edges, lock, spectrum
from model import fit, tuning
from model import loop as model_loop

STEP = 50e-12
# the bias lines settle within 5 ns, and the varactor gate is held while the tank starts
RELEASE = 20e-9
SWITCH = 16e-9
# after the held cycles the code climbs STAIR codes a reference cycle for STAIRS cycles, so the pulses
# sweep more than the half tank cycle over which the pull repeats and gamma is fitted over eight offsets
STAIR = 3
STAIRS = 8
PERIOD = 1 / (RATIO * FREF)
CHECK_CYCLES = 10
SETTLE = 600e-9
MODEL_SETTLE = 700e-9
MODEL_SETTLE_LONG = 900e-9
FULL_TIMEOUT = 4 * 3600
# the two runs' pulse misalignment at closure agree within this
START_LIMIT = 0.5e-12


def preset(setup, workers=2):
    """Band code, vctrl, frequency error and Kvco that put the loaded tank on N times the reference."""
    return tuning.operating_point(setup, RATIO * FREF, workers)


def wrap(value, span):
    return (value + span / 2) % span - span / 2


def calibrate(setup, band, vctrl):
    """Where fb, the pulses and the tank sit with the pfd held and injection on, and the delay step.

    One run at the preset vctrl gives fb against the reference and the pulses (each timed by the
    injection pair's current centroid) against the tank's zero crossings, and from a staircase of
    codes in the same run the delay step and the pulls that the fit takes gamma from. The same start
    and kick give the same tank in the next run, so the closed run can move the pulses and the
    reference against it by known amounts.
    """
    switch = RELEASE + SWITCH
    stop = switch + STAIRS * TREF
    changes = tuple((switch + step * TREF, 32 + STAIR * (step + 1)) for step in range(STAIRS))
    run = Run(stop=stop, band=band, delay=32, vctrl=vctrl, release=RELEASE,
              delay_changes=changes, save_from=RELEASE - 10e-9)
    result = Result(loopdeck.simulate(setup, run, "calibrate"), setup.vdd)

    # fb against the reference before the code change
    fb = result.fb_edges[(result.fb_edges > RELEASE + 6e-9) & (result.fb_edges < switch)]
    if fb.size < 2:
        raise RuntimeError(f"only {fb.size} fb edges between the release and the code change")
    offset = result.offset(fb[-1])
    whole = round(offset / PERIOD)
    shift = offset - whole * PERIOD

    # pulses against the tank, and the delay step over the staircase
    before = result.centroids(switch - 4 * TREF - 1e-12, switch)
    pulses = result.centroids(switch - 4 * TREF - 1e-12, stop)
    ref = result.ref_edges[np.searchsorted(result.ref_edges, pulses) - 1]
    codes = np.array([code_at(changes, edge) for edge in ref])
    slope = float(np.polyfit(codes, pulses - ref, 1)[0])
    if abs(slope) < 0.5e-12:
        raise RuntimeError(f"the delay code moves the pulse by only {slope * 1e12:.2f} ps a code")
    # the tank may still be drifting toward its lock point here, so the pulse that goes with fb's
    # last edge gives where the tank sits for that edge
    held = float(result.misalignment(before)[np.argmin(np.abs(before - fb[-1]))])
    error = wrap(held * PERIOD, PERIOD / 2)

    delay = delay_code(error, shift, slope)
    drift = 1 / result.period(RELEASE + 6e-9, switch) - RATIO * FREF
    print(f"calibration: fb {offset * 1e12:.1f} ps after the reference, pulse current centroid "
          f"{error * 1e12:.2f} ps after a zero crossing, delay step {slope * 1e12:.2f} ps a code, tank "
          f"{drift / 1e6:+.2f} MHz off N times the reference under injection at {vctrl:.4f} V")
    return Calibration(delay, RELEASE - whole * PERIOD, shift, slope, error, result, offset, held)


def code_at(changes, time, first=32):
    """Delay code in force at time, from the run's (time, code) changes in order."""
    code = first
    for when, value in changes:
        if when <= time:
            code = value
    return code


def delay_code(error, shift, slope):
    """Delay code that puts the pulses, moved with the reference by shift, on the zero crossings."""
    move = wrap(error + shift, PERIOD / 2)
    wanted = 32 - move / slope
    while wanted > 63:
        wanted -= PERIOD / 2 / abs(slope)
    while wanted < 0:
        wanted += PERIOD / 2 / abs(slope)
    return int(round(wanted))


@dataclass
class Calibration:
    """delay, release and shift put fb on the reference with the pulses on the zero crossings."""

    delay: int
    release: float
    shift: float
    slope: float
    error: float
    result: Result
    offset: float = 0.0
    held: float = 0.0
    fb_phase: float = 0.0


def fit_oscillator(points, vctrl, calibration):
    """The phase oscillator and toggle dividers fitted to the held and calibration runs.

    points are the loaded tank's (vctrl, frequency) at the band. The calibration run's pulses, each
    timed by the injection current's centroid, give gamma, the quiet point and the tank's drift
    under injection, which moves f0 from the held fit.
    """
    f0, kv1, kv2 = fit.tuning(points, vctrl)
    result = calibration.result
    start = RELEASE - 8e-9
    pulses = result.centroids(start, result.t[-1])
    crossings = edges.crossings(result.t, result.tank, 0.0, "both")
    period = result.period(start, result.t[-1])
    x = fit.misalignment(pulses, crossings, period)
    jumps = np.diff(pulses) - TREF
    gamma, quiet, drift = fit.injection(x, jumps * fit.FNOM)
    injected = fit.FNOM + drift / TREF
    lag, tspc = fit.chain(result.t, result.tank, *result.chain, result.fb, result.vdd, start)
    calibration.fb_phase = fb_phase(result.fb_edges[result.fb_edges > start], crossings_rising(result), period)
    print(f"oscillator fit: f0 {f0 / 1e9:.5f} GHz held and {injected / 1e9:.5f} GHz under injection "
          f"at {vctrl:.4f} V, Kvco {kv1 / 1e6:.1f} MHz/V, curvature {kv2 / 1e6:.1f} MHz/V2, gamma "
          f"{gamma:.4f} (sine law about the current centroid, {x.size} pulses), quiet point "
          f"{quiet * period * 1e12:+.2f} ps after a zero crossing, lag {lag:.3f} cycles, tspc delays "
          + " ".join(f"{delay * 1e12:.1f}" for delay in tspc) + " ps")
    return fit.Oscillator(f0=injected, kv1=kv1, kv2=kv2, vmid=vctrl, gamma=gamma,
                          quiet=quiet, lag=lag, tspc=tspc)


def crossings_rising(result):
    return edges.crossings(result.t, result.tank, 0.0, "rise")


def fb_phase(fb, rising, period):
    """Where fb's rising edges fall in the tank cycle after its latest rising crossing, in cycles."""
    fb = np.asarray(fb, dtype=float)
    fb = fb[(fb > rising[0]) & (fb < rising[-1])]
    if fb.size == 0:
        raise ValueError("no fb edge inside the recorded tank crossings")
    after = (fb - rising[np.searchsorted(rising, fb) - 1]) / period
    return fit.circular_mean(after, 1.0) % 1.0


def divider_delay(model_phase, transistor_phase):
    """Time by which the model's fb rising edge trails the transistors' against the tank, in s.

    The tspc toggles rise about 45 ps sooner than they fall and the fit keeps the mean of both, and
    the model's last stage adds its bridge and kit inverter, so the model's fb rising edge sits off
    the transistors' by up to half a tank period until the last stage's delay takes up the difference.
    """
    return float(fit.wrap(model_phase - transistor_phase, 1.0)) * PERIOD


@dataclass
class Plan:
    """The start that the ten transistor cycles and the settling run share.

    With the pfd held, fb sits at fb and the pulse current's centroid at held (tank cycles after a
    zero crossing), the quiet point plus residual, where vctrl's free-running error balances the
    pull. With the pfd running, the pump's ripple moves fb onto the pump's static offset.
    """

    delay: int
    vctrl: float
    residual: float
    held: float
    fb: float
    shift: float
    release: float


def plan(calibration, fitted, static, fb_shift=0.0):
    """Delay code, vctrl, reference shift and release that start the transistor loop in lock.

    The closed run keeps the calibration run's tank: the reference and the release move fb onto the
    pump's static offset less the shift that the running pump gives it, and the code places the
    pulses on the tank at the quiet point, modulo half a tank period because the pull repeats every
    half cycle. vctrl then puts the free-running frequency where the pull on the code's residual
    balances it, so the held tank stays where the pulses put it.
    """
    fb = static - fb_shift
    whole = round((calibration.offset - fb) / PERIOD)
    shift = calibration.offset - fb - whole * PERIOD
    move = (fitted.quiet - calibration.held) * PERIOD - shift
    options = [32 + (move + half * PERIOD / 2) / calibration.slope for half in range(-8, 9)]
    options = [value for value in options if 0 <= round(value) <= 63]
    if not options:
        raise ValueError(f"no delay code moves the pulses by {move * 1e12:.1f} ps")
    exact = min(options, key=lambda value: abs(value - 32))
    code = int(round(exact))
    residual = (code - exact) * calibration.slope / PERIOD
    pull = fitted.gamma * np.sin(4 * np.pi * residual) / (4 * np.pi) / TREF
    vctrl = float(fitted.vctrl(fit.FNOM + pull))
    return Plan(code, vctrl, float(residual), float(fitted.quiet + residual), fb, float(shift),
                RELEASE - whole * PERIOD)


def held_state(result, close, release, count=3):
    """fb offset over the fb edges after the release and pulse misalignment (tank cycles) over the
    last count cycles before closure."""
    # the dividers' first edge after the release comes about 38 ps late (tt), so it is left out
    fb = result.fb_edges[(result.fb_edges > release) & (result.fb_edges < close)][1:][-count:]
    if fb.size == 0:
        raise ValueError("no fb edge after the first one between the divider release and the loop closure")
    offsets = [result.offset(edge) for edge in fb]
    ref = result.ref_edges[result.ref_edges < close - 1e-12][-count - 1:]
    pulses = result.centroids(ref[0], close)
    return float(np.mean(offsets)), fit.circular_mean(result.misalignment(pulses))


def held_frequency(result, close, count=3):
    """Tank frequency's offset from N times the reference over the last count cycles before closure."""
    ref = result.ref_edges[result.ref_edges < close - 1e-12][-count - 1:]
    inside = result.osc_edges[(result.osc_edges >= ref[0]) & (result.osc_edges <= ref[-1])]
    if inside.size < 2:
        raise ValueError("no tank cycle over the held cycles before closure")
    return (inside.size - 1) / (inside[-1] - inside[0]) - fit.FNOM


def main():
    parser = argparse.ArgumentParser(description="closed loop at one corner")
    parser.add_argument("--corner", help="hand runs only; signoff sets the corner")
    parser.add_argument("--behavioural", default="", help="cells taken from model/behavioural/")
    parser.add_argument("--out", help="run folder of a hand run (default build/loop/CORNER)")
    parser.add_argument("--full", action="store_true",
                        help="settle the whole transistor loop for 600 ns (also LOOP_RUN=full)")
    args = parser.parse_args()
    full = args.full or os.environ.get("LOOP_RUN") == "full"
    behavioural = [name for name in args.behavioural.split(",") if name]
    setup = loopdeck.setup("loop", args.corner, behavioural, args.out)
    started = time.process_time()

    # band and vctrl from the loaded tank
    band, vctrl, error, kvco, points = preset(setup)
    print(f"band code {band}, preset vctrl {vctrl:.4f} V, loaded tank error {error / 1e6:.2f} MHz, "
          f"Kvco {kvco / 1e6:.0f} MHz/V")

    cells = f"behavioural {', '.join(behavioural)}" if behavioural else "every block on transistors"
    if full:
        calibration = calibrate(setup, band, vctrl)
        start = plan(calibration, fit_oscillator(points, vctrl, calibration), 0.0)
        report_plan(start)
        closed = closed_loop(setup, band, start, SETTLE, FULL_TIMEOUT, sequenced=True)
        report_full(setup, closed, cells)
    else:
        # the model's pump run beside the calibration, then the ten transistor cycles and the
        # model's settling run from one planned start
        setup.osdi = fit.compile_model(setup.folder)
        held = fit.Oscillator(*fit.tuning(points, vctrl), vmid=vctrl)
        with ThreadPoolExecutor(max_workers=2) as pool:
            pending = pool.submit(model_loop.pump, setup, held, band, 32, vctrl)
            calibration = calibrate(setup, band, vctrl)
            fitted = fit_oscillator(points, vctrl, calibration)
            pump = rest(pending)
            if pump is None:
                start = plan(calibration, fitted, 0.0)
            else:
                start = plan(calibration, fitted, pump.static_offset, pump.fb_shift)
            report_plan(start)
            transistors = pool.submit(closed_loop, setup, band, start, (CHECK_CYCLES + 1) * TREF)
            settling = None if pump is None else pool.submit(settle_model, setup, fitted, pump, band, start,
                                                             calibration.fb_phase)
            closed = transistors.result()
            try:
                if settling is None:
                    raise RuntimeError("the pump run failed")
                lock_ns, model_offsets, length, model_held = settling.result()
            except (RuntimeError, ValueError) as failure:
                print(f"model settling failed, so lock_ns and step_error_pct are not measured: {failure}")
                lock_ns, model_offsets, length, model_held = None, None, MODEL_SETTLE, None
        report_cycles(setup, closed, cells, kvco)
        print(f"source: lock_ns comes from the settling run of the fitted phase oscillator and toggle "
              f"dividers with every other block on transistors, pump_en raised with the pfd release "
              f"as the sequencer drives them, {length * 1e9:.0f} ns after the phase step")
        if lock_ns is None:
            print("no lock_ns from the settling run")
        else:
            print(f"lock_ns = {lock_ns:.1f}")
        if model_offsets is not None:
            report_start_gap(closed.held, model_held)
            report_agreement(closed.cycles.offset, model_offsets)
    print(cpu.command(started))
    return 0


def rest(pending_pump):
    """The model's pump run, or None where it failed and the transistor run starts with fb on the reference."""
    try:
        pump = pending_pump.result()
    except (RuntimeError, ValueError) as failure:
        print(f"the pump run failed, so the ten transistor cycles start with fb on the reference: {failure}")
        return None
    print(f"the runs start with fb {pump.static_offset * 1e12:+.2f} ps after the reference, the pump's "
          f"static offset from the model's charge run")
    return pump


def report_plan(start):
    print(f"shared start: delay code {start.delay}, vctrl {start.vctrl:.5f} V, pulses "
          f"{start.residual * PERIOD * 1e12:+.2f} ps from the quiet point in lock; with the pfd held fb "
          f"{start.fb * 1e12:+.2f} ps after the reference and the pulse current centroid "
          f"{start.held * PERIOD * 1e12:+.2f} ps after a zero crossing; transistor reference moved "
          f"{start.shift * 1e12:+.2f} ps, divider release {start.release * 1e9:.4f} ns")


@dataclass
class Closed:
    result: Result
    cycles: lock.Cycles
    close: float
    held: float = 0.0


def closed_loop(setup, band, start, settle, timeout=3600, sequenced=False):
    """The transistor loop from the shared start, closed with the reference moved by STEP.

    sequenced raises pump_en with the pfd release, as the sequencer drives them; otherwise the pump
    is enabled from the start.
    """
    close = model_loop.shared_close(start.release, start.shift)
    run = Run(stop=close + settle, band=band, delay=start.delay, vctrl=start.vctrl,
              pump_on=close if sequenced else None, release=start.release, hold=close, close=close, step=STEP, step_at=close,
              shift=start.shift, save_from=close - 20e-9)
    result = Result(loopdeck.simulate(setup, run, "closed", timeout), setup.vdd)
    fb, held = held_state(result, close, start.release)
    report_start("transistor", start, fb, held, held_frequency(result, close))
    ref = result.ref_edges[result.ref_edges > close]
    return Closed(result, lock.cycles(ref, result.fb_edges, result.osc_edges), close, held)


def report_start(name, start, fb, held, error):
    miss = float(fit.wrap(held - start.held, 0.5)) * PERIOD
    print(f"{name} start at closure: tank {error / 1e6:+.3f} MHz off N times the reference, "
          f"fb {fb * 1e12:+.2f} ps after the reference (planned "
          f"{start.fb * 1e12:+.2f}), pulse current centroid {held * PERIOD * 1e12:+.2f} ps after a zero "
          f"crossing (planned {start.held * PERIOD * 1e12:+.2f}, {miss * 1e12:+.2f} ps off the plan"
          + (", more than 0.5 ps" if abs(miss) > START_LIMIT else "") + ")")


def start_gap(transistor, model):
    """Pulse misalignment of the model's start less the transistors', in seconds."""
    return float(fit.wrap(model - transistor, 0.5)) * PERIOD


def report_start_gap(transistor, model):
    gap = start_gap(transistor, model)
    print(f"start_gap_ps = {gap * 1e12:.2f}")
    if abs(gap) > START_LIMIT:
        print(f"the two runs start {gap * 1e12:+.2f} ps apart in pulse misalignment, more than "
              f"{START_LIMIT * 1e12:.1f} ps, so step_error_pct compares different starts")


def correction_sign(result, cycles, close, kvco):
    """1 where vctrl first moves so as to undo the initial offset, else -1."""
    initial = cycles.offset[0]
    before = np.interp(close, result.t, result.vctrl)
    early = (result.t > close + TREF / 2) & (result.t < close + 4 * TREF)
    change = float(np.mean(result.vctrl[early]) - before)
    wanted = np.sign(initial) * np.sign(kvco)
    print(f"initial offset {initial * 1e12:.1f} ps, vctrl change over four cycles {change * 1e3:.3f} mV")
    return 1 if np.sign(change) == wanted and change != 0 else -1


def power(setup, result, close):
    """Supply power over the last 100 ns or the whole closed part of the run."""
    late = result.t > max(result.t[-1] - 100e-9, close)
    return float(np.mean(setup.vcc * result.icc[late] + setup.vdd * result.idd[late]))


def report_cycles(setup, closed, cells, kvco):
    result, cycles = closed.result, closed.cycles
    print(f"source: count_error, correction_sign and power_mw come from {CHECK_CYCLES} reference "
          f"cycles of the closed loop started in lock at this corner, {cells}")
    print("offsets over the checked cycles (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in cycles.offset[:CHECK_CYCLES]))
    fb = result.fb_edges[result.fb_edges > closed.close][:CHECK_CYCLES + 1]
    counts = np.diff(np.searchsorted(result.osc_edges, fb))
    print("oscillator cycles per fb cycle: " + " ".join(str(count) for count in counts))
    print("oscillator cycles per reference cycle: "
          + " ".join(str(count) for count in cycles.count[:CHECK_CYCLES]))
    print(f"count_error = {int(np.max(np.abs(cycles.count[:CHECK_CYCLES] - RATIO)))}")
    print(f"correction_sign = {correction_sign(result, cycles, closed.close, kvco)}")
    print(f"power_mw = {power(setup, result, closed.close) * 1e3:.2f}")
    print(f"ripple_mv = {vctrl_ripple(result, closed.close) * 1e3:.2f}")


def vctrl_ripple(result, close):
    """vctrl's fundamental at the reference rate over the cycles after the first one of the closed loop."""
    late = result.t >= close + TREF
    return spectrum.ripple(result.t[late], result.vctrl[late], FREF)


def report_full(setup, closed, cells):
    result, cycles, close = closed.result, closed.cycles, closed.close
    print(f"source: every figure comes from the closed loop run of {SETTLE * 1e9:.0f} ns after "
          f"the phase step at this corner, {cells}, pump_en raised with the pfd release")
    try:
        locked = lock.lock_time(cycles)
    except ValueError as failure:
        print(f"no lock: {failure}")
        locked = None
    if locked is not None:
        print(f"lock_ns = {(locked - close) * 1e9:.1f}")
        print(f"count_error = {lock.count_error(cycles, locked)}")
    print(f"power_mw = {power(setup, result, close) * 1e3:.2f}")
    late = result.t >= result.t[-1] - 16 * TREF
    print(f"ripple_mv = {spectrum.ripple(result.t[late], result.vctrl[late], FREF) * 1e3:.2f}")
    plot(result.t, result.vctrl, cycles, close, setup.folder / "lock.png",
         f"whole transistor loop at {setup.corner}")


def settle_model(setup, fitted, pump, band, start, transistor_phase):
    """Settling runs of the fitted model from the shared start.

    The step run enables the pump before the pfd release, as the ten transistor cycles do, and its
    offsets are compared with theirs. The lock run raises pump_en with the pfd release, as the
    sequencer drives them, and gives the lock time. Returns the lock time in ns or None, the step
    run's offsets, the lock run's length and the step run's pulse misalignment at closure.
    """
    phase = model_loop.phase(setup, fitted, band, start.delay, start.vctrl)
    rising = np.interp(np.arange(np.ceil(phase.result.theta[0]), np.floor(phase.result.theta[-1]) + 1),
                       phase.result.theta, phase.result.t)
    late = phase.result.fb_edges[phase.result.fb_edges > phase.result.t[-1] - 3 * TREF]
    delay = divider_delay(fb_phase(late, rising, PERIOD), transistor_phase)
    first, second, third = fitted.tspc
    if third - delay <= 0:
        raise RuntimeError(f"the model's fb trails the transistors' by {delay * 1e12:.1f} ps, more than its "
                           f"last toggle's {third * 1e12:.1f} ps")
    fitted = fitted.with_(tspc=(first, second, third - delay))
    phase.offset -= delay
    print(f"model divider: fb rises {delay * 1e12:+.2f} ps off the transistors' against the tank, so the "
          f"last toggle's delay is {(third - delay) * 1e12:.1f} ps")
    begin = model_loop.place(fitted, pump, phase, start)

    # the step run, over the checked cycles
    response, close = model_loop.settle(setup, begin, band, STEP, (CHECK_CYCLES + 1) * TREF,
                                        name="model_step")
    step = lock.cycles(response.ref_edges[response.ref_edges > close], response.fb_edges,
                       response.osc_edges)
    fb, held = held_state(response, close, begin.release)
    report_start("model", start, fb, held, held_frequency(response, close))

    # the lock run
    result, close, cycles, length = settle_to_lock(setup, begin, band)
    print("model lock run offsets every fourth cycle (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in cycles.offset[::4]))
    plot(result.t, result.vctrl, cycles, close, setup.folder / "lock.png",
         f"settling run at {setup.corner}, pump_en raised with the pfd release: phase oscillator and "
         f"toggle dividers, other blocks on transistors")
    try:
        locked = lock.lock_time(cycles)
        print(f"model lock run: count error {lock.count_error(cycles, locked)} from lock on, final "
              f"offset {np.median(cycles.offset[-8:]) * 1e12:.2f} ps")
    except ValueError as failure:
        print(f"model lock run: {failure}")
        locked = None
    return (None if locked is None else (locked - close) * 1e9), step.offset, length, held


def settle_to_lock(setup, begin, band):
    """The lock run, stopped MODEL_SETTLE after the step and repeated to MODEL_SETTLE_LONG without lock.

    pump_en rises with the pfd release, as the sequencer drives them. MODEL_SETTLE holds the lock and
    32 locked cycles after it at every corner, with a margin.
    """
    length = MODEL_SETTLE
    result, close = model_loop.settle(setup, begin, band, STEP, length, sequenced=True, name="model_lock")
    cycles = lock.cycles(result.ref_edges[result.ref_edges > close], result.fb_edges, result.osc_edges)
    try:
        lock.lock_time(cycles)
    except ValueError as failure:
        print(f"model lock run: {failure} in {length * 1e9:.0f} ns, so the run is repeated to "
              f"{MODEL_SETTLE_LONG * 1e9:.0f} ns")
        length = MODEL_SETTLE_LONG
        result, close = model_loop.settle(setup, begin, band, STEP, length, sequenced=True,
                                          name="model_lock")
        cycles = lock.cycles(result.ref_edges[result.ref_edges > close], result.fb_edges, result.osc_edges)
    return result, close, cycles, length


def report_agreement(transistor, model):
    """The model's response to the phase step against the transistors' over the checked cycles."""
    print(f"source: step_error_pct compares the offsets of the first {CHECK_CYCLES} cycles after the "
          f"{STEP * 1e12:.0f} ps step in the ten transistor cycles and in the settling run, each less "
          f"its first cycle; both start in lock at the pump's static offset")
    print("model offsets over the checked cycles (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in model[:CHECK_CYCLES]))
    print(f"step_error_pct = {lock.step_error(transistor, model, STEP, CHECK_CYCLES):.1f}")


def plot(t, vctrl, cycles, close, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # vctrl per reference cycle, because its ripple hides the slow movement
    bounds = np.append(cycles.start, cycles.start[-1] + TREF)
    rows = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        inside = (t >= first) & (t <= last)
        rows.append((vctrl[inside].min(), np.trapezoid(vctrl[inside], t[inside]) / (t[inside][-1] - t[inside][0]),
                     vctrl[inside].max()))
    low, mean, high = (np.array(column) * 1e3 for column in zip(*rows))
    x = (cycles.start - close) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.set_title(title, fontsize=9)
    top.plot(x, cycles.offset * 1e12, ".-", markersize=3)
    top.set_ylabel("fb - ref (ps)")
    top.grid(True)
    bottom.fill_between(x, low, high, alpha=0.3, label="range in the cycle")
    bottom.plot(x, mean, label="mean over the cycle")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time from loop closure (ns)")
    bottom.legend(fontsize=8)
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    sys.exit(main())
