"""Injection pulse of the loaded tank through the delay line, and the tank's step from an inj_en toggle."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import loopdeck
from lastide import cpu, edges, spice, waveform
from model import gamma as strength, tuning

FREQUENCY = 8.0e9
FREF = 250e6
STEP = 2.5e-12
# one logic cycle of the timing search
BURST = 16e-9
TOGGLE_AT = 2e-9
EDGE = 100e-12
# the hold node settles within about 1.5 ns after inj_en falls
SETTLE = 0.5e-9
WINDOW = 1.5e-9
STOP = TOGGLE_AT + BURST + SETTLE + WINDOW
REFERENCE = "vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)"
INJECTION = "vinj_in inj_in 0 {vdd}"
PULSE = "xpulse delp deln injp injn inj_en ib_pulse vcc 0 pulse_generator"
LV = re.compile(r"sg13_lv_[np]mos", re.I)
# a pulse's current is read this far either side of its peak
SPAN = 100e-12
FLOOR = 0.5e-3
# one pulse a reference cycle, so the search for the next starts this far after a peak
HOLDOFF = 1e-9
# a falling edge's charge is read over two tank cycles against a baseline of one cycle either side,
# so the tank's ripple on the pair currents cancels
FALLING_SPAN = 125e-12
BASELINE = 125e-12


def tank_text(toggled):
    """benches/tank.inc with the reference held low, inj_en toggled for one burst or held low, and the
    pulse generator on its own vcc source."""
    text = (spice.ROOT / "benches" / "tank.inc").read_text()
    for line in (REFERENCE, INJECTION, PULSE):
        if text.count(line) != 1:
            raise ValueError(f"benches/tank.inc does not hold '{line}' exactly once")
    # inj_in is inverted onto inj_en, and both runs get the same breakpoints
    low = 0 if toggled else "{vdd}"
    times = (0.0, TOGGLE_AT, TOGGLE_AT + EDGE, TOGGLE_AT + BURST, TOGGLE_AT + BURST + EDGE)
    values = ("{vdd}", "{vdd}", low, low, "{vdd}")
    points = " ".join(f"{at:.6e} {value}" for at, value in zip(times, values))
    text = text.replace(REFERENCE, "vref_source ref_source 0 0")
    text = text.replace(INJECTION, f"vinj_in inj_in 0 pwl({points})")
    return text.replace(PULSE, PULSE.replace(" vcc 0 ", " vccp 0 ") + "\nvvcc_pulse vccp 0 {vcc}")


def subcircuit(netlist, name):
    """Ports and instance lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] == [".ends"]:
                    return fields[2:], body
                body.append(inner.split(";")[0].strip())
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"the netlist holds no subcircuit {name}")


def lv_devices(netlist, instance, outside):
    """Each sg13_lv device of the instance as (name, nodes of its four terminals as saved vectors).

    outside maps the subcircuit's ports to the nets of the deck; ground is None.
    """
    ports, body = subcircuit(netlist, "pulse_generator")
    if set(ports) != set(outside):
        raise ValueError(f"pulse_generator ports {ports} against {sorted(outside)}")
    found = []
    for line in body:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        if not LV.fullmatch(fields[5]):
            continue
        nodes = []
        for node in fields[1:5]:
            net = outside[node] if node in outside else f"{instance}.{node}"
            nodes.append(None if net == "0" else f"v({net})")
        found.append((fields[0], tuple(nodes)))
    if not found:
        raise ValueError("pulse_generator holds no sg13_lv device")
    return found


def largest_lv(columns, devices):
    """Largest voltage between any two terminals of any device, with the device's name."""
    worst, where = -1.0, None
    for name, nodes in devices:
        signals = []
        for node in nodes:
            if node is None:
                signals.append(0.0)
            elif node not in columns:
                raise ValueError(f"the run wrote no {node} column")
            else:
                signals.append(np.asarray(columns[node], dtype=float))
        for first in range(4):
            for second in range(first + 1, 4):
                value = float(np.max(np.abs(np.asarray(signals[first] - signals[second]))))
                if value > worst:
                    worst, where = value, name
    return worst, where


def cycle_peaks(t, tank, start, stop):
    """Crossing times between start and stop, and the largest |tank| between consecutive ones."""
    t, tank = waveform.arrays(t, tank)
    crossings = edges.crossings(t, tank, 0.0, "both")
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    peaks = []
    for first, last in zip(crossings[:-1], crossings[1:]):
        inside = (t > first) & (t < last)
        if not np.any(inside):
            raise ValueError(f"no sample between crossings at {first * 1e9:.4f} and {last * 1e9:.4f} ns")
        peaks.append(np.max(np.abs(tank[inside])))
    return crossings, np.array(peaks)


def toggle_step(t, held, toggled, start, stop, minimum=8):
    """Phase (s, positive when the toggled tank crosses later) and relative amplitude step of the
    toggled tank against the held one, over the half cycles between start and stop."""
    base, base_peaks = cycle_peaks(t, held, start, stop)
    if base.size < minimum + 1:
        raise ValueError(f"{base.size} held crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                         f"at least {minimum + 1} are needed")
    period = 2 * np.median(np.diff(base))
    moved, moved_peaks = cycle_peaks(t, toggled, start - period / 4, stop + period / 4)
    if moved.size < 2:
        raise ValueError("the toggled tank does not cross zero in the window")
    index = np.clip(np.searchsorted(moved, base), 1, moved.size - 1)
    nearest = np.where(np.abs(moved[index - 1] - base) < np.abs(moved[index] - base), index - 1, index)
    shift = moved[nearest] - base
    if np.max(np.abs(shift)) > period / 4 or np.unique(nearest).size != base.size:
        raise ValueError(f"the toggled tank's crossings do not pair with the held tank's "
                         f"(largest shift {np.max(np.abs(shift)) * 1e12:.1f} ps)")
    # the half cycle after each paired crossing, where both runs hold one
    pairs = [(held_index, moved_index) for held_index, moved_index in enumerate(nearest[:-1])
             if moved_index < moved_peaks.size]
    amplitude = (np.mean([moved_peaks[moved_index] for _, moved_index in pairs])
                 / np.mean([base_peaks[held_index] for held_index, _ in pairs]) - 1)
    return float(np.mean(shift)), float(amplitude)


def mean_between(t, value, start, stop):
    t, value = waveform.arrays(t, value)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.trapezoid(value[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def pulses(t, current, minimum=1):
    """Width at half height (s) and charge above idle (C) of each injection pulse."""
    t, current = waveform.arrays(t, current)
    idle = float(np.median(current))
    widths, charges = [], []
    at = 0
    while True:
        rest = np.flatnonzero(current[at:] - idle > FLOOR)
        if rest.size == 0:
            break
        start = at + rest[0]
        window = np.flatnonzero((t >= t[start]) & (t <= t[start] + 2 * SPAN))
        peak = window[np.argmax(current[window])]
        half = idle + (current[peak] - idle) / 2
        left = peak
        while left > 0 and current[left] > half:
            left -= 1
        right = peak
        while right < t.size - 1 and current[right] > half:
            right += 1
        if current[left] > half or current[right] > half:
            raise ValueError(f"the pulse at {t[peak] * 1e9:.3f} ns is cut by the run's ends")
        rising = np.interp(half, current[left:left + 2], t[left:left + 2])
        falling = np.interp(half, current[[right, right - 1]], t[[right, right - 1]])
        near = (t >= t[peak] - SPAN) & (t <= t[peak] + SPAN)
        widths.append(falling - rising)
        charges.append(np.trapezoid(np.maximum(current[near] - idle, 0.0), t[near]))
        at = int(np.searchsorted(t, t[peak] + HOLDOFF))
    if len(widths) < minimum:
        raise ValueError(f"{len(widths)} injection pulses, at least {minimum} are needed")
    return np.array(widths), np.array(charges)


@dataclass(frozen=True)
class Toggle:
    phase: float
    amplitude: float
    env: float
    lv: float
    lv_device: str
    power_on: float
    power_off: float
    cpu: float


def toggle_deck(code, vctrl, vdd, toggled, saved, nodeset):
    state = "toggled" if toggled else "held low"
    return tuning.kicked_deck(f"lastide inj_en {state}, code {code}, vctrl {vctrl:.4f} V", None, tank_text(toggled),
                              code, vctrl, vdd, nodeset, saved, STEP, STOP, "toggle.txt", "toggle run done")


def run_toggle(setup, code, vctrl):
    """The inj_en toggle against inj_en held low, both from one start."""
    outside = {"inp": "delp", "inn": "deln", "injp": "injp", "injn": "injn", "en": "inj_en",
               "ibias": "ib_pulse", "vcc": "vccp", "vss": "0"}
    devices = lv_devices(Path(setup.netlist).read_text(), "xpulse", outside)
    nodes = sorted({node for _, terminals in devices for node in terminals if node is not None})
    saved = ["v(tp)", "v(tn)", "v(env)", "i(vvcc_pulse)", *nodes]
    nodeset = tuning.guess(setup)
    runs, seconds = {}, 0.0
    for toggled in (False, True):
        folder = Path(setup.folder) / "toggle" / ("toggled" if toggled else "held")
        log = spice.run(toggle_deck(code, vctrl, setup.vdd, toggled, saved, nodeset), folder, setup.header,
                        setup.netlist)
        if "toggle run done" not in log:
            raise RuntimeError(f"{folder}: ngspice stopped before writing the run")
        seconds += strength.cost(log)[1]
        runs[toggled] = waveform.read_wrdata(folder / "toggle.txt")
    (t, held), (t_moved, moved) = runs[False], runs[True]
    if t.shape != t_moved.shape or np.max(np.abs(t - t_moved)) > 1e-15:
        # the runs' time points part where the toggle moves the step control
        moved = {name: np.interp(t, t_moved, value) for name, value in moved.items()}
    start = TOGGLE_AT + BURST + SETTLE
    phase, amplitude = toggle_step(t, strength.column(held, "v(tp)") - strength.column(held, "v(tn)"),
                                   strength.column(moved, "v(tp)") - strength.column(moved, "v(tn)"),
                                   start, start + WINDOW)
    env = (mean_between(t, strength.column(moved, "v(env)"), start, start + WINDOW)
           - mean_between(t, strength.column(held, "v(env)"), start, start + WINDOW))
    lv = max((largest_lv(columns, devices) for columns in (held, moved)), key=lambda item: item[0])
    vcc = setup.vcc
    supply = -strength.column(moved, "i(vvcc_pulse)")
    on = vcc * mean_between(t, supply, TOGGLE_AT + BURST / 2, TOGGLE_AT + BURST - EDGE)
    off = vcc * mean_between(t, -strength.column(held, "i(vvcc_pulse)"), TOGGLE_AT + BURST / 2,
                             TOGGLE_AT + BURST - EDGE)
    return Toggle(phase, amplitude, env, lv[0], lv[1], on, off, seconds)


def falling_charges(t, current, refc, vdd):
    """Net charge (C) that each falling reference edge injects, read where a rising edge's pulse lands.

    The window sits at the median delay from a rising edge at refc to its pulse's peak, and the
    baseline is a line through the current's means just before and just after the window.
    """
    t, current, refc = waveform.arrays(t, current, refc)
    rising = edges.crossings(t, refc, vdd / 2, "rise")
    falling = edges.crossings(t, refc, vdd / 2, "fall")
    reach = HOLDOFF + FALLING_SPAN + BASELINE
    delays = []
    for edge in rising[rising + reach <= t[-1]]:
        inside = (t > edge) & (t < edge + HOLDOFF)
        delays.append(t[inside][np.argmax(current[inside])] - edge)
    if not delays:
        raise ValueError("no rising reference edge with its whole pulse in the run")
    delay = float(np.median(delays))
    charges = []
    for edge in falling[(falling + delay - FALLING_SPAN - BASELINE >= t[0])
                        & (falling + delay + FALLING_SPAN + BASELINE <= t[-1])]:
        centre = edge + delay
        before = (t >= centre - FALLING_SPAN - BASELINE) & (t < centre - FALLING_SPAN)
        after = (t > centre + FALLING_SPAN) & (t <= centre + FALLING_SPAN + BASELINE)
        inside = (t >= centre - FALLING_SPAN) & (t <= centre + FALLING_SPAN)
        if min(np.count_nonzero(before), np.count_nonzero(after), np.count_nonzero(inside)) < 2:
            raise ValueError(f"too few samples about the falling edge at {edge * 1e9:.3f} ns")
        baseline = np.interp(t[inside], [centre - FALLING_SPAN, centre + FALLING_SPAN],
                             [np.mean(current[before]), np.mean(current[after])])
        charges.append(np.trapezoid(current[inside] - baseline, t[inside]))
    if not charges:
        raise ValueError("no falling reference edge with its window in the run")
    return np.array(charges)


def main_pulses(widths, charges):
    """The pulses of the reference's rising edges, apart from the smaller ones that its falling edges make."""
    widths, charges = np.asarray(widths), np.asarray(charges)
    if widths.shape != charges.shape or widths.size == 0:
        raise ValueError(f"{widths.size} widths and {charges.size} charges")
    main = charges >= charges.max() / 2
    return widths[main], charges[main], charges[~main]


def run_gamma(setup, code, vctrl, kvco):
    runs = strength.measure(setup, code, vctrl, kvco)
    widths, charges, falling = [], [], []
    for run in runs.runs:
        t, columns = waveform.read_wrdata(run.folder / "gamma.txt")
        current = sum(strength.column(columns, name) for name in strength.CURRENTS)
        # the first pulse meets the unpulsed tank, as in the gamma fit
        keep = t >= strength.SETTLE
        found = pulses(t[keep], current[keep], strength.PULSES)
        widths.append(found[0])
        charges.append(found[1])
        falling.append(falling_charges(t[keep], current[keep], strength.column(columns, "v(refc)")[keep],
                                       setup.vdd))
    return (runs, *main_pulses(np.concatenate(widths), np.concatenate(charges)), np.concatenate(falling))


def override(setup, temperature, vcc):
    """A hand run's header with the temperature or vcc changed."""
    text = setup.header.read_text()
    if temperature is not None:
        text, count = re.subn(r"^\.temp .*$", f".temp {temperature:g}", text, flags=re.M)
        if count != 1:
            raise ValueError("the corner header holds no single .temp line")
    if vcc is not None:
        text, count = re.subn(r"^\.param vcc=.*$", f".param vcc={vcc:g}", text, flags=re.M)
        if count != 1:
            raise ValueError("the corner header holds no single vcc parameter")
        setup.vcc = vcc
    setup.header.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="injection pulse and inj_en toggle at one condition")
    parser.add_argument("--corner", help="hand runs only; signoff sets the corner")
    parser.add_argument("--out", help="run folder of a hand run (default build/pulse/CORNER)")
    parser.add_argument("--temp", type=float, help="hand runs: temperature in C")
    parser.add_argument("--vcc", type=float, help="hand runs: vcc in V")
    parser.add_argument("--toggle-only", action="store_true", help="hand runs: skip the gamma runs")
    parser.add_argument("--code", type=int, help="hand runs: band code, with --vctrl and --kvco in place of the tuning")
    parser.add_argument("--vctrl", type=float, help="hand runs: vctrl in V at 8.0 GHz")
    parser.add_argument("--kvco", type=float, default=tuning.KVCO_GUESS, help="hand runs: Kvco in Hz/V there")
    args = parser.parse_args(argv)
    setup = loopdeck.setup("pulse", args.corner, (), args.out)
    if args.temp is not None or args.vcc is not None:
        override(setup, args.temp, args.vcc)
    started = time.process_time()

    if args.code is None:
        code, vctrl, _, kvco, _ = tuning.operating_points(setup, [FREQUENCY], workers=2)[0]
    else:
        code, vctrl, kvco = args.code, args.vctrl, args.kvco
    with ThreadPoolExecutor(max_workers=1) as pool:
        injected = None if args.toggle_only else pool.submit(run_gamma, setup, code, vctrl, kvco)
        toggle = run_toggle(setup, code, vctrl)
        if injected is not None:
            runs, widths, charges, second, falling = injected.result()

    where = (f"loaded tank at band {code}, vctrl {vctrl:.4f} V (schematic), pulse generator driven through "
             "ref_buffer and delay_line at code 32")
    if injected is not None:
        fitted = runs.strength
        print(f"gamma runs, {where}, tank held {strength.DETUNE / 1e6:.0f} MHz above and below "
              f"{FREQUENCY / 1e9:.1f} GHz (Kvco {kvco / 1e6:.0f} MHz/V): {runs.summary()}")
        print(f"{where}: one sine-law fit about the injection current's centroid, {fitted.summary()}")
        print(f"gamma = {fitted.gamma:.4f}")
        print(f"{where}: injection current width at half height over the {widths.size} rising-edge pulses of both "
              f"gamma runs, "
              f"{widths.min() * 1e12:.2f} to {widths.max() * 1e12:.2f} ps, median given")
        print(f"width_ps = {np.median(widths) * 1e12:.2f}")
        print(f"{where}: pulse charge above idle, median of the same pulses (not judged): "
              f"{np.median(charges) * 1e15:.1f} fC ({charges.min() * 1e15:.1f} to {charges.max() * 1e15:.1f})")
        if second.size:
            print(f"{where}: the reference's falling edges make {second.size} smaller pulses of "
                  f"{np.median(second) * 1e15:.1f} fC (not judged)")
        print(f"{where}: net charge at the {falling.size} falling reference edges, read where a rising edge's "
              f"pulse lands, against a local baseline (not judged): {np.median(falling) * 1e15:+.2f} fC median, "
              f"{falling.min() * 1e15:+.2f} to {falling.max() * 1e15:+.2f} fC, largest magnitude "
              f"{np.max(np.abs(falling)) / np.median(charges) * 100:.2f} % of the rising-edge pulse")
        through_tank = (np.median(charges) + (np.median(second) if second.size else 0.0)) * FREF * setup.vcc
    toggled = (f"inj_en toggle, {where}, reference held low so no pulse is made: inj_en high from "
               f"{TOGGLE_AT * 1e9:.1f} to {(TOGGLE_AT + BURST) * 1e9:.1f} ns against inj_en held low from one start, "
               f"read over {WINDOW * 1e9:.1f} ns from {(TOGGLE_AT + BURST + SETTLE) * 1e9:.1f} ns")
    print(f"{toggled}: phase step {toggle.phase * 1e12:+.4f} ps (positive is later), magnitude given")
    print(f"toggle_phase_ps = {abs(toggle.phase) * 1e12:.4f}")
    print(f"{toggled}: amplitude step {toggle.amplitude * 100:+.4f} %, magnitude given")
    print(f"toggle_amplitude_pct = {abs(toggle.amplitude) * 100:.4f}")
    print(f"{toggled}: step at env, the envelope detector's output (not judged): {toggle.env * 1e3:+.4f} mV")
    print(f"{toggled}: largest voltage between two terminals of a pulse_generator lv device over both runs "
          f"(not judged): {toggle.lv:.3f} V at {toggle.lv_device}")
    print(f"{toggled}: pulse_generator power from its vcc pin (not judged) {toggle.power_on * 1e3:.3f} mW with "
          f"inj_en high, {toggle.power_off * 1e3:.3f} mW with inj_en low")
    if injected is not None:
        print(f"pulse_generator power with injection, its vcc pin plus the pulse charge drawn through the tank "
              f"at {FREF / 1e6:.0f} MHz (not judged): {(toggle.power_on + through_tank) * 1e3:.3f} mW")
        print(f"CPU of the ngspice runs: gamma {sum(run.cpu for run in runs.runs):.0f} s, toggle {toggle.cpu:.0f} s")

    print(cpu.command(started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
