"""Loop bandwidth and phase margin from the pump and loaded vctrl node measured at the corner."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import loopdeck
from lastide import cpu, spice
from model import gamma as strength, linear, node, noise, tuning

FREQUENCIES = (7.84e9, 8.0e9, 8.16e9)
# gamma is measured at the 8.0 GHz operating point, the middle of the range
CENTRE = 1
# largest up and dn overlap of the pfd testbench over the corners, rounded up
OVERLAP = 0.6e-9
RATIO = 32
# half a band step of vctrl at the lowest Kvco, the farthest an operating point sits from vdd/2
CENTRE_REACH = 0.05
BANDS = 32


@dataclass(frozen=True)
class Operating:
    """Kvco (Hz/V) at one output frequency, and the vctrl it sits at where that is known."""

    kvco: float
    vctrl: float | None
    source: str
    code: int | None = None


def given_kvco(value):
    return [Operating(value, None, f"Kvco {value / 1e6:.0f} MHz/V given on the command line")] * len(FREQUENCIES)


def tuned_kvco(setup):
    """Kvco where the loaded tank's tuning surface meets each frequency, at the band the logic would pick."""
    operating = []
    found = tuning.operating_points(setup, FREQUENCIES, workers=1)
    for frequency, (code, vctrl, _, slope, _) in zip(FREQUENCIES, found):
        if slope <= 0:
            raise RuntimeError(f"band {code} falls with vctrl at {vctrl:.3f} V ({slope / 1e6:.0f} MHz/V) "
                               f"for {frequency / 1e9:.2f} GHz")
        operating.append(Operating(slope, vctrl, f"Kvco {slope / 1e6:.0f} MHz/V from the loaded tank's tuning "
                                                 f"surface, band {code} at vctrl {vctrl:.3f} V", code))
    return operating


def node_points(setup, operating):
    """vctrl of the pump and node: the centre of the operating points' span, or the window's three points.

    The operating points lie within half a band step of vdd/2, over which the pump's gain and the
    node's impedance move by well under a percent, so one measurement at the centre serves them all.
    """
    known = [point.vctrl for point in operating if point.vctrl is not None]
    if not known:
        return node.points(setup.vdd)
    centre = round((min(known) + max(known)) / 2, 4)
    if max(known) - centre > CENTRE_REACH:
        raise RuntimeError(f"operating points at {', '.join(f'{v:.3f}' for v in known)} V lie more than "
                           f"{CENTRE_REACH * 1e3:.0f} mV from {centre:.3f} V, so one pump and node "
                           "measurement there does not stand for them")
    return (centre,)


def loop_points(tables, pumps):
    """(vctrl, node, pump current) at each vctrl where the pump and node were measured."""
    return [(table.vctrl, linear.Node(table.frequency, table.impedance()), pump.current)
            for table, pump in zip(tables, pumps)]


def report(pumps, tables):
    for pump in pumps:
        print(f"pump at vctrl {pump.vctrl:.2f} V: up {pump.up * 1e6:.1f} uA, down {pump.down * 1e6:.1f} uA, "
              f"gain mismatch {pump.mismatch * 100:+.2f} %, static offset {pump.static_offset * 1e12:+.2f} ps, "
              f"reference-rate current in lock {pump.fundamental * 1e6:.2f} uA")
    for table in tables:
        node_now = linear.Node(table.frequency, table.impedance())
        where = (1e6, 5e6, 50e6, linear.FREF)
        print(f"node at vctrl {table.vctrl:.2f} V, tank running: "
              + ", ".join(f"{abs(node_now(f)) / 1e3:.3f} kOhm {np.degrees(np.angle(node_now(f))):.1f} deg "
                          f"at {f / 1e6:g} MHz" for f in where)
              + f"; feed {table.feed_running * 1e12:.3f} pF running, {table.feed_stopped * 1e12:.3f} pF stopped")
    for table, pump in zip(tables, pumps):
        ripple = pump.fundamental * abs(linear.Node(table.frequency, table.impedance())(linear.FREF))
        print(f"pump share of the vctrl ripple fundamental at vctrl {table.vctrl:.2f} V: {ripple * 1e3:.2f} mV "
              "(model: reference-rate pump current times the node impedance)")


def measure_gamma(setup, point):
    """The gamma run at an operating point, or the reason it gave no gamma."""
    if point.vctrl is None or point.code is None:
        return None, "gamma needs the tuning surface's operating point, and Kvco was given by hand"
    try:
        return strength.measure(setup, point.code, point.vctrl, point.kvco), None
    except (ValueError, RuntimeError) as failure:
        return None, f"gamma run failed: {failure}"


def jitter(sources, table, current, kvco, gamma):
    loop = noise.Loop(current, kvco, table.frequency, table.impedance)
    total, shares, _, _ = noise.budget(sources, loop, gamma)
    return total, shares


def main():
    parser = argparse.ArgumentParser(description="loop bandwidth, phase margin and jitter at one corner")
    parser.add_argument("--corner", help="hand runs only; signoff sets the corner")
    parser.add_argument("--out", help="run folder of a hand run (default build/model/CORNER)")
    parser.add_argument("--kvco", type=float, help="Kvco in Hz/V for hand runs, in place of the tuning surface")
    args = parser.parse_args()
    setup = loopdeck.setup("model", args.corner, (), args.out)
    spice.share = spice.Share()
    started = time.process_time()

    # noise sources beside the tuning points and the gamma run, then pump and node where the loop
    # sits, never more than two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=1) as pool:
        sources = pool.submit(noise.measure, setup, OVERLAP)
        operating = given_kvco(args.kvco) if args.kvco else tuned_kvco(setup)
        injected, missing = measure_gamma(setup, operating[CENTRE])
        sources = sources.result()
    pumps, tables = node.measure(setup, node_points(setup, operating), workers=2)
    report(pumps, tables)
    if injected is None:
        print(missing)
    else:
        fitted = injected.strength
        print(f"gamma runs at {FREQUENCIES[CENTRE] / 1e9:.2f} GHz, tank held {strength.DETUNE / 1e6:.0f} MHz "
              f"above and below (schematic): {injected.summary()}")
        print(f"gamma, one fit over both runs: {fitted.summary()}")
        print("gamma run pulse offsets x (tank cycles from the nearest crossing): "
              + " ".join(f"{value:+.4f}" for value in fitted.x))
    tank_level = noise.free_running_dbc(sources)

    failed = False
    for frequency, point in zip(FREQUENCIES, operating):
        for vctrl, table, current in loop_points(tables, pumps):
            where = (f"model at {frequency / 1e9:.2f} GHz, pump and node at vctrl {vctrl:.3f} V: linear loop on the "
                     f"measured pump gain {current * 1e6:.1f} uA and loaded vctrl node (schematic), {point.source}")
            try:
                result = linear.crossover(table, current, point.kvco, RATIO)
            except ValueError as failure:
                print(f"{where}: {failure}")
                failed = True
                continue
            print(where)
            print(f"bandwidth_mhz = {result.frequency / 1e6:.3f}")
            print(where)
            print(f"phase_margin_deg = {result.margin:.2f}")

            if injected is None:
                failed = True
                continue
            total, shares = jitter(sources, table, current, point.kvco, fitted.gamma)
            print(f"{where}; jitter is an estimate from the model's noise budget (tank impulse sensitivity "
                  f"from kicks, pump, filter and pulse path from .noise of the kit's devices, pfd overlap "
                  f"{OVERLAP * 1e12:.0f} ps), 10 kHz to 100 MHz, reference excluded, no divider or pfd noise, "
                  f"gamma {fitted.gamma:.4f} measured at this corner by one sine-law fit over the gamma runs "
                  f"on both sides of {FREQUENCIES[CENTRE] / 1e9:.2f} GHz (band {injected.code}, "
                  f"{fitted.x.size} pulses, schematic)")
            print("jitter shares (ps rms): " + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in shares.items()))
            print(f"free-running tank at 1 MHz: {tank_level:.1f} dBc/Hz (the budget's oscillator source, before "
                  "injection and loop shaping)")
            print(f"jitter_ps = {total * 1e12:.4f}")

    print(cpu.command(started))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
