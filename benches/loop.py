"""Closed loop from preset codes, with a 50 ps phase error at the reference."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import loopdeck
from benches.loopdeck import FREF, RATIO, TREF, Result, Run
from lastide import edges, lock, spectrum
from model import fit, tuning
from model import loop as model_loop

STEP = 50e-12
# The release stays at 40 ns although the bias lines settle within 5 ns, because the tank under
# injection still drifts (0.2 MHz at 34 ns) and an earlier release moves the fitted gamma and the
# ripple of the ten cycles.
RELEASE = 40e-9
SWITCH = 16e-9
PERIOD = 1 / (RATIO * FREF)
CHECK_CYCLES = 10
SETTLE = 600e-9
MODEL_SETTLE = 700e-9
MODEL_SETTLE_LONG = 900e-9
FULL_TIMEOUT = 4 * 3600


def preset(setup, workers=2):
    """Band code, vctrl, frequency error and Kvco that put the loaded tank on N times the reference."""
    return tuning.operating_point(setup, RATIO * FREF, workers)


def wrap(value, span):
    return (value + span / 2) % span - span / 2


def calibrate(setup, band, vctrl):
    """Delay code, divider release and reference shift that start the loop in lock.

    One run with the pfd held and injection on gives where fb falls against the reference, where
    the pulses fall against the tank's zero crossings, and, from a code change in the same run, the
    delay step. The release then moves fb by whole oscillator periods and the reference moves by the
    rest, and the code puts the pulses back on the zero crossings. The same start and kick give the
    same tank in the next run, whether the injection pulls it or not.
    """
    switch = RELEASE + SWITCH
    stop = switch + 8 * TREF
    run = Run(stop=stop, band=band, delay=32, vctrl=vctrl, release=RELEASE,
              delay_changes=((switch, 40),), save_from=RELEASE - 10e-9)
    result = Result(loopdeck.simulate(setup, run, "calibrate"), setup.vdd)

    # fb against the reference before the code change
    fb = result.fb_edges[(result.fb_edges > RELEASE + 6e-9) & (result.fb_edges < switch)]
    if fb.size < 2:
        raise RuntimeError(f"only {fb.size} fb edges between the release and the code change")
    offset = result.offset(fb[-1])
    whole = round(offset / PERIOD)
    shift = offset - whole * PERIOD

    # pulses against the tank, and the delay step
    before = result.pulses(switch - 4 * TREF - 1e-12, switch)
    after = result.pulses(switch + 2 * TREF, stop)
    ref_before = result.ref_edges[np.searchsorted(result.ref_edges, before) - 1]
    ref_after = result.ref_edges[np.searchsorted(result.ref_edges, after) - 1]
    slope = (np.mean(after - ref_after) - np.mean(before - ref_before)) / 8
    if abs(slope) < 0.5e-12:
        raise RuntimeError(f"the delay code moves the pulse by only {slope * 1e12:.2f} ps a code")
    crossings = edges.crossings(result.t, result.tank, 0.0, "both")
    error = wrap(before[-1] - crossings[np.argmin(np.abs(crossings - before[-1]))], PERIOD / 2)

    delay = delay_code(error, shift, slope)
    drift = 1 / result.period(RELEASE + 6e-9, switch) - RATIO * FREF
    print(f"calibration: fb {offset * 1e12:.1f} ps after the reference, pulse {error * 1e12:.1f} ps "
          f"after a zero crossing, delay step {slope * 1e12:.2f} ps a code, tank "
          f"{drift / 1e6:+.2f} MHz off N times the reference under injection; delay code {delay}, "
          f"divider release {(RELEASE - whole * PERIOD) * 1e9:.4f} ns, reference moved {shift * 1e12:.1f} ps")
    return Calibration(delay, RELEASE - whole * PERIOD, shift, slope, error, result)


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
    delay: int
    release: float
    shift: float
    slope: float
    error: float
    result: Result


def fit_oscillator(points, vctrl, calibration):
    """The phase oscillator and toggle dividers fitted to the held and calibration runs.

    points are the loaded tank's (vctrl, frequency) at the band. The calibration run's pulses give
    gamma, the quiet point and the tank's drift under injection, which moves f0 from the held fit.
    """
    f0, kv1, kv2 = fit.tuning(points, vctrl)
    result = calibration.result
    start = RELEASE - 8e-9
    pulses = result.pulses(start, result.t[-1])
    crossings = edges.crossings(result.t, result.tank, 0.0, "both")
    period = result.period(start, result.t[-1])
    x = fit.misalignment(pulses, crossings, period)
    jumps = np.diff(pulses) - TREF
    gamma, quiet, drift = fit.injection(x, jumps * fit.FNOM)
    injected = fit.FNOM + drift / TREF
    lag, tspc = fit.chain(result.t, result.tank, *result.chain, result.fb, result.vdd, start)
    print(f"oscillator fit: f0 {f0 / 1e9:.5f} GHz held and {injected / 1e9:.5f} GHz under injection "
          f"at {vctrl:.4f} V, Kvco {kv1 / 1e6:.1f} MHz/V, curvature {kv2 / 1e6:.1f} MHz/V2, gamma "
          f"{gamma:.4f}, quiet point {quiet * period * 1e12:+.2f} ps after the pulse centre, lag "
          f"{lag:.3f} cycles, tspc delays " + " ".join(f"{delay * 1e12:.1f}" for delay in tspc) + " ps")
    return fit.Oscillator(f0=injected, kv1=kv1, kv2=kv2, vmid=vctrl, gamma=gamma,
                          quiet=quiet, lag=lag, tspc=tspc)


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
        closed = closed_loop(setup, band, vctrl, calibration, SETTLE, FULL_TIMEOUT)
        report_full(setup, closed, cells)
    else:
        # the model's pump run, then the ten transistor cycles and the model's settling run, each
        # beside a transistor run
        setup.osdi = fit.compile_model(setup.folder)
        held = fit.Oscillator(*fit.tuning(points, vctrl), vmid=vctrl)
        with ThreadPoolExecutor(max_workers=2) as pool:
            pump = pool.submit(model_loop.pump, setup, held, band, 32, vctrl)
            calibration = calibrate(setup, band, vctrl)
            transistors = pool.submit(closed_loop, setup, band, vctrl, calibration,
                                      (CHECK_CYCLES + 1) * TREF, offset=rest(pump))
            settling = pool.submit(settle_model, setup, points, pump, band, vctrl, calibration)
            closed = transistors.result()
            try:
                lock_ns, model_offsets, length = settling.result()
            except (RuntimeError, ValueError) as failure:
                print(f"model settling failed, so lock_ns and step_error_pct are not measured: {failure}")
                lock_ns, model_offsets, length = None, None, MODEL_SETTLE
        report_cycles(setup, closed, cells, kvco)
        print(f"source: lock_ns comes from the settling run of the fitted phase oscillator and toggle "
              f"dividers with every other block on transistors, {length * 1e9:.0f} ns after "
              f"the phase step")
        if lock_ns is None:
            print("no lock_ns from the settling run")
        else:
            print(f"lock_ns = {lock_ns:.1f}")
        if model_offsets is not None:
            report_agreement(closed.cycles.offset, model_offsets)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {time.process_time() - started + children.ru_utime + children.ru_stime:.0f} s "
          f"with the ngspice runs")
    return 0


def rest(pending_pump):
    """The pump's static offset, where the transistor run starts, or 0 where the pump run failed."""
    try:
        static = pending_pump.result().static_offset
    except (RuntimeError, ValueError) as failure:
        print(f"the pump run failed, so the ten transistor cycles start with fb on the reference: {failure}")
        return 0.0
    print(f"the ten transistor cycles start with fb {static * 1e12:+.2f} ps after the reference, the pump's "
          f"static offset from the model's charge run")
    return static


@dataclass
class Closed:
    result: Result
    cycles: lock.Cycles
    close: float
    kvco: float = 0.0


def closed_loop(setup, band, vctrl, calibration, settle, timeout=3600, offset=0.0):
    """The transistor loop started in lock, closed with the reference moved by STEP.

    fb starts offset after the reference (the pump's static offset, where the loop rests), with the
    delay code moved to keep the pulses on the zero crossings.
    """
    shift = calibration.shift - offset
    delay = delay_code(calibration.error, shift, calibration.slope)
    edges = loopdeck.reference_edges(Run(stop=calibration.release + 20e-9, band=0, delay=0, vctrl=0,
                                         shift=shift))
    close = float(edges[edges > calibration.release + 8e-9][0]) - TREF / 2
    run = Run(stop=close + settle, band=band, delay=delay, vctrl=vctrl,
              release=calibration.release, hold=close, close=close, step=STEP, step_at=close,
              shift=shift, save_from=close - 20e-9)
    result = Result(loopdeck.simulate(setup, run, "closed", timeout), setup.vdd)
    ref = result.ref_edges[result.ref_edges > close]
    return Closed(result, lock.cycles(ref, result.fb_edges, result.osc_edges), close)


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
          f"the phase step at this corner, {cells}")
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


def settle_model(setup, points, pending_pump, band, vctrl, calibration):
    """Settling run of the fitted model after the phase step: lock time in ns or None, offsets, length."""
    fitted = fit_oscillator(points, vctrl, calibration)
    pump = pending_pump.result()
    phase = model_loop.phase(setup, fitted, band, calibration.delay, vctrl)
    begin = model_loop.place(fitted, pump, phase, calibration.slope)
    result, close, cycles, length = settle_to_lock(setup, begin, band)

    print("model settling offsets every fourth cycle (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in cycles.offset[::4]))
    plot(result.t, result.vctrl, cycles, close, setup.folder / "lock.png",
         f"settling run at {setup.corner}: phase oscillator and toggle dividers, other blocks on transistors")
    try:
        locked = lock.lock_time(cycles)
        print(f"model settling: count error {lock.count_error(cycles, locked)} from lock on, final "
              f"offset {np.median(cycles.offset[-8:]) * 1e12:.2f} ps")
    except ValueError as failure:
        print(f"model settling: {failure}")
        locked = None

    # the start, before the pfd is released
    ref = result.ref_edges[(result.ref_edges > begin.release + 4e-9) & (result.ref_edges < close)]
    offset = float(np.mean(result.fb_offsets(ref)))
    pulses = result.pulses(ref[0], ref[-1] + TREF / 2)
    error = fit.circular_mean(result.misalignment(pulses) - fitted.quiet) / fit.FNOM
    print(f"model settling start: delay code {begin.delay}, vctrl {begin.vctrl:.5f} V, fb "
          f"{offset * 1e12:.2f} ps after the reference against a pump static offset of "
          f"{pump.static_offset * 1e12:.2f} ps, pulses {error * 1e12:+.2f} ps from the quiet point "
          f"({begin.residual * 1e12:+.2f} ps planned)")
    if abs(offset - pump.static_offset) > 5e-12 or abs(error - begin.residual) > 5e-12:
        raise RuntimeError("the settling run did not start where it was placed")
    return (None if locked is None else (locked - close) * 1e9), cycles.offset, length


def settle_to_lock(setup, begin, band):
    """The settling run, stopped MODEL_SETTLE after the step and repeated to MODEL_SETTLE_LONG without lock.

    MODEL_SETTLE holds the lock and 32 locked cycles after it at every corner, with a margin.
    """
    length = MODEL_SETTLE
    result, close = model_loop.settle(setup, begin, band, STEP, length)
    cycles = lock.cycles(result.ref_edges[result.ref_edges > close], result.fb_edges, result.osc_edges)
    try:
        lock.lock_time(cycles)
    except ValueError as failure:
        print(f"model settling: {failure} in {length * 1e9:.0f} ns, so the run is repeated to "
              f"{MODEL_SETTLE_LONG * 1e9:.0f} ns")
        length = MODEL_SETTLE_LONG
        result, close = model_loop.settle(setup, begin, band, STEP, length)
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
