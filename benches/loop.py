"""Closed loop on transistors from preset codes, with a 50 ps phase error at the reference."""

import argparse
import sys
from functools import lru_cache

import numpy as np

from benches import loopdeck
from benches.loopdeck import FREF, RATIO, TREF, Result, Run
from lastide import lock

STEP = 50e-12
RELEASE = 40e-9
SETTLE = 600e-9


def oscillator(setup):
    """Tank frequency of a band code at a held vctrl, with injection, pump and dividers off."""

    @lru_cache(maxsize=None)
    def frequency(band, vctrl):
        run = Run(stop=8e-9, band=band, delay=32, vctrl=round(vctrl, 5), injection=False,
                  detector=False, pump=False, save_from=2e-9)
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


def settle_offset(result, release):
    """fb against the reference once the dividers run, and the tank period, with the pfd held."""
    fb = result.fb_edges[result.fb_edges > release + 8e-9]
    if fb.size < 3:
        raise RuntimeError(f"only {fb.size} fb edges after the release at {release * 1e9:.1f} ns")
    offsets = np.array([result.offset(edge) for edge in fb[-3:]])
    period = result.period(result.t[-1] - 20e-9, result.t[-1])
    if abs(period * RATIO * FREF - 1) > 1e-3:
        raise RuntimeError(f"tank period {period * 1e12:.2f} ps is not locked to the injection")
    return float(np.mean(offsets)), period


def wrap(value, span):
    return (value + span / 2) % span - span / 2


def calibrate(setup, band, vctrl):
    """Delay code, divider release and start polarity that put fb on the reference under injection.

    The pfd is held and injection is on, so the tank follows the pulses. Moving the release by whole
    oscillator periods moves fb by the same, and the delay code moves the tank, and fb, by its own
    step. Injection can hold the tank on either zero crossing, half a period apart, and which one it
    takes depends on the starting phase, so the start polarity is the last choice.
    """
    period = 1 / (RATIO * FREF)

    def measure(delay, release, kick, attempt):
        run = Run(stop=release + 28e-9, band=band, delay=delay, vctrl=vctrl, release=release,
                  kick=kick, save_from=release - 5e-9)
        result = Result(loopdeck.simulate(setup, run, f"calibrate{attempt}"), setup.vdd)
        offset, _ = settle_offset(result, release)
        print(f"calibration {attempt}: delay code {delay}, release {release * 1e9:.4f} ns, "
              f"kick {kick:+.2f} V, fb offset {offset * 1e12:.1f} ps")
        return offset

    # step of the delay code, on half periods
    first = measure(32, RELEASE, 0.3, 0)
    release = RELEASE - round(first / period) * period
    second = measure(40, release, 0.3, 1)
    slope = wrap(second - first, period / 2) / 8
    if abs(slope) < 0.5e-12:
        raise RuntimeError(f"delay code moves fb by only {slope * 1e12:.2f} ps a code")

    # code that cancels the residual, within the line's range
    wanted = 32 - wrap(first, period / 2) / slope
    while wanted > 63:
        wanted -= period / 2 / abs(slope)
    while wanted < 0:
        wanted += period / 2 / abs(slope)
    delay = int(round(wanted))

    # start polarity that lands fb on the reference
    for attempt, kick in enumerate((0.3, -0.3), start=2):
        offset = measure(delay, release, kick, attempt)
        whole = round(offset / period)
        residual = offset - whole * period
        if abs(residual) < period / 4:
            break
    else:
        raise RuntimeError("neither start polarity puts fb within a quarter period of the reference")
    release -= whole * period

    # last trim of the code
    if abs(residual) > 1.5 * abs(slope):
        delay = int(np.clip(delay - round(residual / slope), 0, 63))
        offset = measure(delay, release, kick, attempt + 1)
        if abs(offset) > period / 4:
            raise RuntimeError(f"trimmed code {delay} leaves fb {offset * 1e12:.1f} ps off")
    return delay, release, kick, slope


def main():
    parser = argparse.ArgumentParser(description="closed transistor loop at one corner")
    parser.add_argument("--corner", help="hand runs only; signoff sets the corner")
    parser.add_argument("--behavioural", default="", help="cells taken from model/behavioural/")
    args = parser.parse_args()
    behavioural = [name for name in args.behavioural.split(",") if name]
    setup = loopdeck.setup("loop", args.corner, behavioural)

    # band and vctrl from the held tank
    frequency = oscillator(setup)
    middle = setup.vdd / 2
    band = band_search(frequency, middle)
    vctrl, error, slope = solve_vctrl(frequency, band, middle, 0.3, setup.vdd - 0.3)
    print(f"band code {band}, preset vctrl {vctrl:.4f} V, held error {error / 1e6:.2f} MHz, "
          f"Kvco {slope / 1e6:.0f} MHz/V")

    # delay code and release
    delay, release, kick, step = calibrate(setup, band, vctrl)
    print(f"delay code {delay} ({step * 1e12:.2f} ps a code), divider release {release * 1e9:.4f} ns, "
          f"kick {kick:+.2f} V")

    # closed loop with the phase step
    first_fb = release + 20e-9
    close = loopdeck.reference_edges(Run(stop=first_fb + TREF, band=0, delay=0, vctrl=0))
    close = float(close[close > first_fb][0]) - TREF / 2
    run = Run(stop=close + SETTLE, band=band, delay=delay, vctrl=vctrl, release=release,
              close=close, step=STEP, step_at=close, kick=kick, save_from=close - 20e-9)
    result = Result(loopdeck.simulate(setup, run, "closed"), setup.vdd)

    ref = result.ref_edges[result.ref_edges > close]
    cycles = lock.cycles(ref, result.fb_edges, result.osc_edges)
    cells = f"behavioural {', '.join(behavioural)}" if behavioural else "every block on transistors"
    print(f"source: lock_ns, count_error, correction_sign and power_mw come from the closed loop run "
          f"at this corner, {cells}")

    # phase error and first corrections
    initial = cycles.offset[0]
    before = np.interp(close, result.t, result.vctrl)
    early = (result.t > close + TREF / 2) & (result.t < close + 4 * TREF)
    change = float(np.mean(result.vctrl[early]) - before)
    wanted = np.sign(initial) * np.sign(slope)
    sign = 1 if np.sign(change) == wanted and change != 0 else -1
    print(f"initial offset {initial * 1e12:.1f} ps, vctrl change over four cycles {change * 1e3:.3f} mV")

    # supply power over the last 100 ns
    late = result.t > result.t[-1] - 100e-9
    power = np.mean(setup.vcc * result.icc[late] + setup.vdd * result.idd[late])

    try:
        locked = lock.lock_time(cycles)
    except ValueError as error:
        print(f"no lock: {error}")
        locked = None
    if locked is not None:
        print(f"lock_ns = {(locked - close) * 1e9:.1f}")
        print(f"count_error = {lock.count_error(cycles, locked)}")
    print(f"correction_sign = {sign}")
    print(f"power_mw = {power * 1e3:.2f}")

    plot(result, cycles, close, setup.folder / "lock.png")
    return 0


def plot(result, cycles, close, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    time = (cycles.start - close) * 1e9
    top.plot(time, cycles.offset * 1e12, ".-", markersize=3)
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
