"""Closed loop on transistors from preset codes, with a 50 ps phase error at the reference."""

import argparse
import os
import resource
import sys
import time
from functools import lru_cache

import numpy as np

from benches import loopdeck
from benches.loopdeck import FREF, RATIO, TREF, Result, Run
from lastide import edges, lock

STEP = 50e-12
RELEASE = 40e-9
SWITCH = 16e-9
PERIOD = 1 / (RATIO * FREF)
CHECK_CYCLES = 10
SETTLE = 600e-9


def oscillator(setup):
    """Tank frequency of a band code at a held vctrl, with injection off and the pfd held.

    The detector and dividers run as they do in lock, because their loading moves the tank.
    """

    @lru_cache(maxsize=None)
    def frequency(band, vctrl):
        run = Run(stop=8e-9, band=band, delay=32, vctrl=round(vctrl, 5), injection=False,
                  release=0.5e-9, save_from=3.5e-9)
        name = f"band{band:02d}_{vctrl:.4f}"
        result = Result(loopdeck.simulate(setup, run, name), setup.vdd)
        return 1 / result.period(4e-9, 8e-9)

    return frequency


def band_search(frequency, vctrl):
    """The logic's rule: binary search at vdd/2, then the nearer of the two bracketing codes."""
    target = RATIO * FREF
    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        if frequency(trial, vctrl) >= target:
            code = trial
    if code < 31 and abs(frequency(code + 1, vctrl) - target) < abs(frequency(code, vctrl) - target):
        code += 1
    return code


def solve_vctrl(frequency, band, start, low, high):
    """vctrl that puts the held tank on N times the reference, by the secant rule."""
    target = RATIO * FREF
    points = [start, start + 0.05 if start + 0.05 < high else start - 0.05]
    values = [frequency(band, point) - target for point in points]
    for _ in range(5):
        slope = (values[-1] - values[-2]) / (points[-1] - points[-2])
        if not np.isfinite(slope) or slope == 0:
            raise RuntimeError(f"band {band} does not tune: {values} Hz off at {points} V")
        nearest = float(np.clip(points[-1] - values[-1] / slope, low, high))
        points.append(nearest)
        values.append(frequency(band, nearest) - target)
        if abs(values[-1]) < 0.2e6:
            break
    if abs(values[-1]) > 1e6:
        raise RuntimeError(f"band {band} stays {values[-1] / 1e6:.1f} MHz off at vctrl {points[-1]:.4f} V")
    slope = (values[-1] - values[-2]) / (points[-1] - points[-2])
    return points[-1], values[-1], slope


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

    # code that puts the shifted pulses on the zero crossings
    move = wrap(error + shift, PERIOD / 2)
    wanted = 32 - move / slope
    while wanted > 63:
        wanted -= PERIOD / 2 / abs(slope)
    while wanted < 0:
        wanted += PERIOD / 2 / abs(slope)
    delay = int(round(wanted))
    drift = 1 / result.period(RELEASE + 6e-9, switch) - RATIO * FREF
    print(f"calibration: fb {offset * 1e12:.1f} ps after the reference, pulse {error * 1e12:.1f} ps "
          f"after a zero crossing, delay step {slope * 1e12:.2f} ps a code, tank "
          f"{drift / 1e6:+.2f} MHz off N times the reference under injection")
    return delay, RELEASE - whole * PERIOD, shift, slope


def main():
    parser = argparse.ArgumentParser(description="closed transistor loop at one corner")
    parser.add_argument("--corner", help="hand runs only; signoff sets the corner")
    parser.add_argument("--behavioural", default="", help="cells taken from model/behavioural/")
    parser.add_argument("--out", help="run folder of a hand run (default build/loop/CORNER)")
    parser.add_argument("--preset", help="hand runs only: BAND,VCTRL,DELAY,RELEASE_NS,SHIFT_PS,KVCO_MHZ_V "
                        "from an earlier run of the same circuits, to skip the search and calibration")
    parser.add_argument("--full", action="store_true",
                        help="settle for 600 ns and print lock_ns (also LOOP_RUN=full)")
    args = parser.parse_args()
    full = args.full or os.environ.get("LOOP_RUN") == "full"
    behavioural = [name for name in args.behavioural.split(",") if name]
    setup = loopdeck.setup("loop", args.corner, behavioural, args.out)
    started = time.process_time()

    if args.preset:
        values = [float(value) for value in args.preset.split(",")]
        band, delay = int(values[0]), int(values[2])
        vctrl, release, shift, kvco = values[1], values[3] * 1e-9, values[4] * 1e-12, values[5] * 1e6
        print(f"preset from an earlier run: {args.preset}")
    else:
        # band and vctrl from the held tank
        frequency = oscillator(setup)
        band = band_search(frequency, setup.vdd / 2)
        vctrl, error, kvco = solve_vctrl(frequency, band, setup.vdd / 2, 0.3, setup.vdd - 0.3)
        print(f"band code {band}, preset vctrl {vctrl:.4f} V, held error {error / 1e6:.2f} MHz, "
              f"Kvco {kvco / 1e6:.0f} MHz/V")

        # delay code, release and reference shift
        delay, release, shift, _ = calibrate(setup, band, vctrl)
    print(f"delay code {delay}, divider release {release * 1e9:.4f} ns, "
          f"reference moved {shift * 1e12:.1f} ps, preset {band},{vctrl:.5f},{delay},"
          f"{release * 1e9:.4f},{shift * 1e12:.2f},{kvco / 1e6:.1f}")

    # closed loop with the phase step
    settle = SETTLE if full else (CHECK_CYCLES + 1) * TREF
    edges = loopdeck.reference_edges(Run(stop=release + 20e-9, band=0, delay=0, vctrl=0, shift=shift))
    close = float(edges[edges > release + 8e-9][0]) - TREF / 2
    run = Run(stop=close + settle, band=band, delay=delay, vctrl=vctrl, release=release, hold=close,
              close=close, step=STEP, step_at=close, shift=shift, save_from=close - 20e-9)
    result = Result(loopdeck.simulate(setup, run, "closed"), setup.vdd)
    ref = result.ref_edges[result.ref_edges > close]
    cycles = lock.cycles(ref, result.fb_edges, result.osc_edges)

    # phase error and first corrections
    initial = cycles.offset[0]
    before = np.interp(close, result.t, result.vctrl)
    early = (result.t > close + TREF / 2) & (result.t < close + 4 * TREF)
    change = float(np.mean(result.vctrl[early]) - before)
    wanted = np.sign(initial) * np.sign(kvco)
    sign = 1 if np.sign(change) == wanted and change != 0 else -1
    print(f"initial offset {initial * 1e12:.1f} ps, vctrl change over four cycles {change * 1e3:.3f} mV")

    # supply power, over the last 100 ns or the checked cycles
    late = result.t > max(result.t[-1] - 100e-9, close)
    power = np.mean(setup.vcc * result.icc[late] + setup.vdd * result.idd[late])

    cells = f"behavioural {', '.join(behavioural)}" if behavioural else "every block on transistors"
    if full:
        print(f"source: every figure comes from the closed loop run of {settle * 1e9:.0f} ns after "
              f"the phase step at this corner, {cells}")
        try:
            locked = lock.lock_time(cycles)
        except ValueError as failure:
            print(f"no lock: {failure}")
            locked = None
        if locked is not None:
            print(f"lock_ns = {(locked - close) * 1e9:.1f}")
            print(f"count_error = {lock.count_error(cycles, locked)}")
        plot(result, cycles, close, setup.folder / "lock.png")
    else:
        print(f"source: count_error, correction_sign and power_mw come from {CHECK_CYCLES} reference "
              f"cycles of the closed loop started in lock at this corner, {cells}; lock_ns needs "
              f"the settling run, which this run does not make")
        print(f"offsets over the checked cycles (ps): "
              + " ".join(f"{value * 1e12:.1f}" for value in cycles.offset[:CHECK_CYCLES]))
        fb = result.fb_edges[result.fb_edges > close][:CHECK_CYCLES + 1]
        counts = np.diff(np.searchsorted(result.osc_edges, fb))
        print("oscillator cycles per fb cycle: " + " ".join(str(count) for count in counts))
        print("oscillator cycles per reference cycle: "
              + " ".join(str(count) for count in cycles.count[:CHECK_CYCLES]))
        print(f"count_error = {int(np.max(np.abs(cycles.count[:CHECK_CYCLES] - RATIO)))}")
    print(f"correction_sign = {sign}")
    print(f"power_mw = {power * 1e3:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {time.process_time() - started + children.ru_utime + children.ru_stime:.0f} s "
          f"with the ngspice runs")
    return 0


def plot(result, cycles, close, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot((cycles.start - close) * 1e9, cycles.offset * 1e12, ".-", markersize=3)
    top.set_ylabel("fb - ref (ps)")
    top.grid(True)
    keep = result.t >= close - 20e-9
    bottom.plot((result.t[keep] - close) * 1e9, result.vctrl[keep] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time from loop closure (ns)")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    sys.exit(main())
