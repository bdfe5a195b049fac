"""Injection timing search, reference spur and least-spur delay on the whole loop held by its PLL."""

import argparse
import os
import resource
import sys
import time
from dataclasses import dataclass

import numpy as np

from benches import loop, loopdeck
from benches.loopdeck import FREF, RATIO, TREF, Result, Run
from lastide import edges, lock, spectrum, waveform

CODES = 64
COARSE = 4
GATE = 4
SETTLE = 10
SHORT_SETTLES = (6, 8)
MEASURE = 16
SWEEP = 3
HOLD_CYCLES = 2
HOLD_LIMIT = 3e-12
HOLD_ATTEMPTS = 3
FREE_LIMIT = 0.1e6
RECALIBRATE = 2e6
SETTLE_TOLERANCE = 0.5
READ = 1e-9
BUDGET = 25 * 60
PERIOD = TREF / RATIO
PROBES = ("v(xtop.env)", "v(xtop.vth)")


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclass
class Start:
    band: int
    vctrl: float
    delay: int
    release: float
    shift: float
    delay_step: float
    close: float = 0.0
    hold_shift: float = 0.0

    @property
    def off(self):
        return self.close - 2 * TREF

    @property
    def test(self):
        return self.close + HOLD_CYCLES * TREF


class Ledger:
    """CPU time of every ngspice run of the bench."""

    def __init__(self, folder):
        self.folder = folder
        self.rows = []

    def phase(self, label, since, seconds):
        """Runs that loop's own searches wrote since a moment, billed together."""
        runs = []
        for deck in sorted(self.folder.glob("*/deck.sp")):
            if deck.stat().st_mtime >= since:
                stop = next(float(line.split()[2]) for line in deck.read_text().splitlines()
                            if line.startswith("tran "))
                runs.append(stop)
        self.rows.append((label, len(runs), sum(runs), seconds))
        return len(runs), sum(runs)

    def run(self, setup, run, name, changes, probes=PROBES):
        before = cpu()
        path = loopdeck.simulate_switched(setup, run, name, changes, probes)
        self.rows.append((name, 1, run.stop, cpu() - before))
        return path

    def report(self):
        print("cpu: run, runs, simulated ns, cpu s")
        for label, count, simulated, seconds in self.rows:
            print(f"  {label:24s} {count:3d} {simulated * 1e9:8.1f} {seconds:8.1f}")
        total = sum(row[3] for row in self.rows)
        simulated = sum(row[2] for row in self.rows)
        print(f"  {'total':24s} {sum(row[1] for row in self.rows):3d} {simulated * 1e9:8.1f} "
              f"{total:8.1f} ({total / 60:.1f} min against a budget of {BUDGET / 60:.0f})")


# waveform measurements

def record(path, vdd):
    result = Result(path, vdd)
    _, columns = waveform.read_wrdata(path)
    result.env = columns["v(xtop.env)"]
    result.vth = columns["v(xtop.vth)"]
    return result


def peaks(t, v):
    """Largest |v| of every half cycle between zero crossings, and its time."""
    index = np.searchsorted(t, edges.crossings(t, v, 0.0))
    times, values = [], []
    for low, high in zip(index[:-1], index[1:]):
        if high > low:
            top = low + int(np.argmax(np.abs(v[low:high])))
            times.append(t[top])
            values.append(abs(v[top]))
    return np.array(times), np.array(values)


def amplitude(times, values, start, stop):
    inside = values[(times >= start) & (times < stop)]
    if inside.size < 4:
        raise ValueError(f"only {inside.size} tank peaks between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return inside


def dip_pct(result, start):
    """Deepest drop of the tank amplitude over one logic cycle of injection, against the held amplitude."""
    times, values = peaks(result.t, result.tank)
    baseline = amplitude(times, values, start.test - TREF, start.test + TREF / 2).mean()
    lowest = amplitude(times, values, start.test + TREF / 2, start.test + GATE * TREF + READ).min()
    return 100 * (1 - lowest / baseline)


def depth_pct(result, start):
    """Threshold depth below the envelope, as a share of the single-ended tank amplitude."""
    times, values = peaks(result.t, result.tank)
    baseline = amplitude(times, values, start.test - TREF, start.test + TREF / 2).mean()
    held = (result.t >= start.test - TREF) & (result.t < start.test + TREF / 2)
    return 100 * np.mean(result.env[held] - result.vth[held]) / (baseline / 2)


def flag_at(result, moment):
    return float(np.interp(moment, result.t, result.flag)) > result.vdd / 2


def phases(result, sources):
    """Tank zero crossings against the N-times-reference grid, late in each given reference cycle.

    The window of each cycle starts 1 ns after the reference edge at the source, after the pulse
    that this edge makes, and ends before the next pfd comparison.
    """
    crossings = edges.crossings(result.t, result.tank, 0.0)
    half = PERIOD / 2
    angles = []
    for source in sources:
        inside = crossings[(crossings > source + 1e-9) & (crossings < source + TREF - 0.5e-9)]
        if inside.size < 8:
            raise ValueError(f"{inside.size} tank crossings in the cycle from {source * 1e9:.2f} ns")
        angles.append(np.angle(np.mean(np.exp(2j * np.pi * (inside - sources[0]) / half))))
    return np.unwrap(angles) * half / (2 * np.pi)


def first_step(result, run, start):
    """Tank phase step made by the first pulse, less the held drift over the cycle before."""
    sources = loopdeck.reference_edges(run)
    first = int(np.searchsorted(sources, start.test))
    before, held, after = phases(result, sources[first - 2 : first + 1])
    return (after - held) - (held - before)


def spur(result, begin, cycles=MEASURE):
    """spur_dbc over cycles reference cycles from begin, cut on sample boundaries just outside."""
    low = max(int(np.searchsorted(result.t, begin)) - 1, 0)
    high = int(np.searchsorted(result.t, begin + cycles * TREF)) + 1
    return spectrum.spur_dbc(result.t[low:high], result.tank[low:high], FREF, RATIO * FREF, cycles)


# runs from the start

def base(start, stop, save_from, code=None):
    # the hold correction moves the reference after injection is off, so the start is untouched
    changes = () if code is None or code == start.delay else ((start.close, code),)
    return Run(stop=stop, band=start.band, delay=start.delay, vctrl=start.vctrl,
               release=start.release, close=start.close, shift=start.shift, step=start.hold_shift,
               step_at=start.close - TREF / 4, save_from=save_from, clear=(start.test - 2e-9,),
               delay_changes=changes)


def hold_run(setup, ledger, start, name):
    stop = start.test + (SETTLE + MEASURE) * TREF
    run = base(start, stop, start.off - 1e-9)
    path = ledger.run(setup, run, name, {"inj_en": [(start.off, False)]})
    return record(path, setup.vdd)


def gated_run(setup, ledger, start, code):
    stop = start.test + GATE * TREF + READ
    run = base(start, stop, start.test - 2 * TREF, code)
    changes = {"inj_en": [(start.off, False), (start.test, True), (start.test + GATE * TREF, False)]}
    return record(ledger.run(setup, run, f"gated{code:02d}", changes), setup.vdd), run


def spur_run(setup, ledger, start, code, settle):
    stop = start.test + (settle + MEASURE) * TREF
    run = base(start, stop, start.test - 2 * TREF, code)
    changes = {"inj_en": [(start.off, False), (start.test, True)]}
    return record(ledger.run(setup, run, f"spur{code:02d}_{settle}", changes), setup.vdd), run


# steps of the bench

def begin(setup, ledger):
    """Band code, vctrl, delay code, release and reference shift as the loop bench finds them."""
    before = cpu()
    try:
        band, vctrl, error, kvco, _ = loop.preset(setup)
    finally:
        ledger.rows.append(("band and vctrl", 0, 0.0, cpu() - before))
    print(f"band code {band}, preset vctrl {vctrl:.4f} V, loaded tank error {error / 1e6:.2f} MHz, "
          f"Kvco {kvco / 1e6:.0f} MHz/V")

    start = Start(band, vctrl, 0, 0.0, 0.0, 0.0)
    calibrate(setup, ledger, start)
    _, runs, simulated, seconds = ledger.rows[-1]
    if runs == 0 or simulated <= 0:
        raise RuntimeError("the calibration run left no deck to bill its cost to")
    per_ns = seconds / (simulated * 1e9)
    print(f"cost of the top cell: {per_ns:.2f} cpu s a simulated ns, from the calibration run")
    return start, per_ns, kvco


def calibrate(setup, ledger, start):
    """Delay code, divider release and reference shift from the loop bench, and the closing time."""
    since, before = time.time(), cpu()
    try:
        found = loop.calibrate(setup, start.band, start.vctrl)
        delay, release, shift, step = found.delay, found.release, found.shift, found.slope
    finally:
        ledger.phase("calibration", since - 1, cpu() - before)
    print(f"start: delay code {delay}, divider release {release * 1e9:.4f} ns, reference moved "
          f"{shift * 1e12:.1f} ps; delay step {step * 1e12:.2f} ps a code, from the pulse times on "
          f"injp before and after a code change in the calibration run")
    start.delay, start.release, start.shift, start.delay_step = delay, release, shift, step
    sources = loopdeck.reference_edges(Run(stop=release + 40e-9, band=0, delay=0, vctrl=0, shift=shift))
    start.close = float(sources[sources > release + 8e-9][0]) - TREF / 2


def plan(start, per_ns):
    """Runs that the bench will make at most, and their cost at the measured rate."""
    gated = start.test + GATE * TREF + READ
    held = start.test + (SETTLE + MEASURE) * TREF
    items = [
        ("calibration", 2, loop.RELEASE + loop.SWITCH + 8 * TREF),
        ("pll hold check", HOLD_ATTEMPTS, held),
        ("gated search", CODES // COARSE + 2 * (COARSE - 1), gated),
        ("spur sweep", 2 * SWEEP + 1, held),
    ]
    print("plan: step, runs at most, simulated ns each, projected cpu min")
    total = 0.0
    for label, count, length in items:
        minutes = count * length * 1e9 * per_ns / 60
        total += minutes
        print(f"  {label:16s} {count:3d} {length * 1e9:7.1f} {minutes:8.1f}")
    print(f"  projected at most {total:.0f} cpu min for the runs after the band search, "
          f"budget {BUDGET / 60:.0f} min")
    if total > BUDGET / 60:
        print("  the plan does not fit: the coarse scan stops at the first complete window, and the "
              "sweep settles for fewer cycles where a printed check allows it")


def hold(setup, ledger, start, kvco):
    """PLL alone from the start: fb against the reference over every cycle that the tests use.

    A failed check is retried twice. The first retry moves vctrl by the free-running error seen
    while the pfd was still held, and calibrates again when that error is large; the next moves the
    reference to meet fb where the PLL took it.
    """
    for attempt in range(HOLD_ATTEMPTS):
        result = hold_run(setup, ledger, start, f"hold{attempt}")
        error = 1 / result.period(start.off + 1e-9, start.close + TREF / 2) - RATIO * FREF
        ref = result.ref_edges[result.ref_edges > start.close]
        cycles = lock.cycles(ref, result.fb_edges, result.osc_edges)
        counts, offsets = cycles.count, cycles.offset
        slipped = offsets.size < HOLD_CYCLES + SETTLE + MEASURE - 1 or np.any(counts != RATIO)
        drift = offsets - offsets[0]
        worst = float(drift[np.argmax(np.abs(drift))])
        print(f"pll hold {attempt}: vctrl {start.vctrl:.4f} V, reference moved "
              f"{start.hold_shift * 1e12:+.2f} ps, fb offset {offsets[0] * 1e12:+.2f} ps at closure and "
              f"{offsets[-1] * 1e12:+.2f} ps after {offsets.size} cycles, largest drift "
              f"{worst * 1e12:+.2f} ps, free-running error {error / 1e6:+.3f} MHz"
              + (f", counts {counts.tolist()}" if slipped else ""))
        if not slipped and abs(worst) <= HOLD_LIMIT:
            return result, worst

        if attempt == 0 and abs(error) > FREE_LIMIT:
            start.vctrl = round(start.vctrl - error / kvco, 5)
            if abs(error) > RECALIBRATE:
                calibrate(setup, ledger, start)
        elif slipped:
            raise RuntimeError("PLL alone does not hold the count of 32 over the cycles of the tests")
        else:
            start.hold_shift += offsets[0] - offsets[-1]
    raise RuntimeError(f"PLL alone lets fb drift {worst * 1e12:.2f} ps, more than "
                       f"{HOLD_LIMIT * 1e12:.0f} ps, over the cycles of the tests")


def search(setup, ledger, start):
    """Gated test of every fourth code, then single codes at both edges of the first complete quiet window."""
    tested = {}

    def flagged(code):
        if code not in tested:
            result, _ = gated_run(setup, ledger, start, code)
            if flag_at(result, start.test):
                margin = np.interp(start.test, result.t, result.env - result.vth)
                raise RuntimeError(f"code {code}: flag set again after the clear and before injection, "
                                   f"env {margin * 1e3:+.1f} mV against vth")
            tested[code] = (flag_at(result, result.t[-1]), dip_pct(result, start), depth_pct(result, start))
            state = "flagged" if tested[code][0] else "quiet"
            print(f"gated code {code:2d}: {state}, dip {tested[code][1]:.2f} %, "
                  f"threshold depth {tested[code][2]:.2f} %")
        return tested[code][0]

    # coarse scan
    # it stops at the first complete window, because the codes above cannot move that window
    below, low, high, above = None, None, None, None
    for code in range(0, CODES, COARSE):
        if flagged(code):
            if low is not None:
                above = code
                break
            below = code
        elif below is not None:
            low = code if low is None else low
            high = code
    if low is None:
        flags = [tested[code][0] for code in tested]
        if all(flags):
            reason = "every coarse code flags"
        elif not any(flags):
            reason = "no coarse code flags"
        else:
            reason = "the only quiet codes touch code 0"
        raise RuntimeError(f"no complete quiet window: {reason}")

    # single codes at both edges
    for code in range(low - 1, below, -1):
        if flagged(code):
            break
        low = code
    for code in range(high + 1, CODES if above is None else above):
        if flagged(code):
            break
        high = code
    if high == CODES - 1:
        raise RuntimeError(f"quiet window {low} to {high} touches the end of the range")
    centre = (low + high) // 2
    skipped = "" if above is None or above == CODES - COARSE else f", coarse codes above {above} not run"
    print(f"quiet window {low} to {high}, calibrated code {centre}, {len(tested)} codes tested{skipped}")
    return centre, tested


def settle_check(runs):
    """Shortest settling whose spur stays within the tolerance of the full settling in every run."""
    chosen = SETTLE
    for settle in sorted(SHORT_SETTLES, reverse=True):
        changes = [spur(result, start_test + settle * TREF) - value for result, start_test, value in runs]
        worst = max(changes, key=abs)
        print(f"settling check: {settle} cycles against {SETTLE} moves the spur by up to {worst:+.2f} dB")
        if abs(worst) > SETTLE_TOLERANCE:
            break
        chosen = settle
    return chosen


def measure(setup, ledger, start, code, settle):
    """Spur, first-pulse step, flag after one logic cycle and first dip of one spur run."""
    result, run = spur_run(setup, ledger, start, code, settle)
    row = (spur(result, start.test + settle * TREF), first_step(result, run, start),
           flag_at(result, start.test + GATE * TREF + READ), dip_pct(result, start), settle)
    print(f"spur code {code:2d}: {row[0]:.2f} dBc after {settle} cycles, first-pulse step "
          f"{row[1] * 1e12:+.3f} ps, flag after one logic cycle {'set' if row[2] else 'clear'}, "
          f"first dip {row[3]:.2f} %")
    return result, row


def sweep(setup, ledger, start, centre):
    """Spur of the calibrated code and its neighbours, injection on from the held state."""
    codes = [code for code in range(centre - SWEEP, centre + SWEEP + 1) if 0 <= code < CODES]
    ends = [centre, codes[0], codes[-1]]
    rows, full = {}, []
    for code in ends:
        result, rows[code] = measure(setup, ledger, start, code, SETTLE)
        full.append((result, start.test, rows[code][0]))
    settle = settle_check(full)
    for code in codes:
        if code not in rows:
            _, rows[code] = measure(setup, ledger, start, code, settle)
    return codes, rows


def full_sweep(setup, ledger, start, rows):
    for code in range(CODES):
        if code not in rows or rows[code][4] != SETTLE:
            _, rows[code] = measure(setup, ledger, start, code, SETTLE)
    print("full sweep: code, spur dBc, first-pulse step ps, flag after one logic cycle, first dip %")
    for code in range(CODES):
        value, step, flag, dip, _ = rows[code]
        print(f"  {code:2d} {value:8.2f} {step * 1e12:+8.3f} {'set' if flag else 'clear':5s} {dip:6.2f}")
    least = min(range(CODES), key=lambda code: rows[code][0])
    print(f"full sweep: least spur {rows[least][0]:.2f} dBc at code {least}")


def main():
    parser = argparse.ArgumentParser(description="injection timing and reference spur on the held loop")
    parser.add_argument("--corner", help="hand runs only; signoff sets the corner")
    parser.add_argument("--behavioural", default="", help="cells taken from model/behavioural/")
    args = parser.parse_args()
    behavioural = [name for name in args.behavioural.split(",") if name]
    setup = loopdeck.setup("injection", args.corner, behavioural)
    ledger = Ledger(setup.folder)
    if behavioural:
        print(f"source: whole loop with behavioural {', '.join(behavioural)}; these are not transistor figures")
    else:
        print("source: whole transistor loop at this corner, schematic with wire estimates")

    try:
        start, per_ns, kvco = begin(setup, ledger)
        plan(start, per_ns)
        held, drift = hold(setup, ledger, start, kvco)
        pump_spur = spur(held, start.test + SETTLE * TREF)
        print(f"PLL alone: spur {pump_spur:.2f} dBc with injection off")

        centre, tested = search(setup, ledger, start)
        codes, rows = sweep(setup, ledger, start, centre)
        print(f"spur_dbc = {rows[centre][0]:.2f}")

        # the first-pulse step against the code has a slope of gamma times the delay step
        slope, offset = np.polyfit(codes, [rows[code][1] for code in codes], 1)
        gamma = slope / start.delay_step
        print(f"first-pulse step is zero at code {-offset / slope:.2f}")
        print(f"gamma_measured = {gamma:.3f}")
        print(f"dip_aligned_pct = {rows[centre][3]:.2f}")
        print(f"dip_largest_pct = {max(value[1] for value in tested.values()):.2f}")
        print(f"threshold_depth_pct = {np.mean([value[2] for value in tested.values()]):.2f}")

        if os.environ.get("SWEEP") == "full":
            full_sweep(setup, ledger, start, rows)

        least = min(codes, key=lambda code: rows[code][0])
        if least in (codes[0], codes[-1]):
            raise RuntimeError(f"least spur at code {least}, an end of the sweep {codes[0]} to {codes[-1]}")
        print(f"least-spur code {least}; fb drifted {drift * 1e12:+.2f} ps over the held cycles, "
              f"which moves the least-spur delay by about as much")
        print(f"timing_error_ps = {(centre - least) * start.delay_step * 1e12:.2f}")
    except (RuntimeError, ValueError) as error:
        print(f"injection bench failed: {error}")
        ledger.report()
        return 1
    ledger.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
