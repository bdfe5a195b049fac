"""Loop bandwidth and phase margin from the pump and loaded vctrl node measured at the corner."""

import argparse
import importlib
import resource
import sys
import time
from dataclasses import dataclass

import numpy as np

from benches import loopdeck
from model import linear, node
from model.fit import tuning as fit_tuning

FREQUENCIES = (7.84e9, 8.0e9, 8.16e9)
RATIO = 32
BANDS = 32


class TuningMissing(RuntimeError):
    pass


@dataclass(frozen=True)
class Operating:
    """Kvco (Hz/V) at one output frequency, and the vctrl it sits at where that is known."""

    kvco: float
    vctrl: float | None
    source: str


def given_kvco(value):
    def kvco(setup, frequency):
        return Operating(value, None, f"Kvco {value / 1e6:.0f} MHz/V given on the command line")
    return kvco


def load_tuning():
    try:
        tuning = importlib.import_module("model.tuning")
    except ModuleNotFoundError as missing:
        raise TuningMissing(f"model.tuning is not in this tree ({missing}), so there is no tuning surface "
                            "of the loaded tank to take Kvco from; give --kvco for a hand run") from missing
    if not hasattr(tuning, "measure"):
        raise TuningMissing("model.tuning has no measure(setup, points)")
    return tuning


def tuned_kvco(setup, frequency, cache={}):
    """Kvco where the loaded tank's tuning surface meets frequency, at the band the logic would pick."""
    tuning = load_tuning()
    known = cache.setdefault(str(setup.folder), {})

    def at(points):
        wanted = [point for point in points if point not in known]
        if wanted:
            found = tuning.measure(setup, wanted)
            missing = [point for point in wanted if point not in found]
            if missing:
                raise RuntimeError(f"model.tuning.measure returned no frequency for {missing}")
            known.update({point: float(found[point]) for point in wanted})
        return [known[point] for point in points]

    # band by the logic's rule at vdd/2
    middle = round(setup.vdd / 2, 6)
    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        if at([(trial, middle)])[0] >= frequency:
            code = trial
    if code < BANDS - 1:
        this, above = at([(code, middle), (code + 1, middle)])
        if abs(above - frequency) < abs(this - frequency):
            code += 1

    # vctrl and slope on that band
    where = node.points(setup.vdd)
    values = at([(code, vctrl) for vctrl in where])
    f0, kv1, kv2 = fit_tuning(zip(where, values), middle)
    if kv1 <= 0:
        raise RuntimeError(f"band {code} falls with vctrl ({kv1 / 1e6:.0f} MHz/V)")
    offset = np.roots([kv2, kv1, f0 - frequency]) if kv2 else np.array([(frequency - f0) / kv1])
    offset = offset[np.isreal(offset)].real
    if offset.size == 0:
        raise RuntimeError(f"band {code} never reaches {frequency / 1e9:.3f} GHz")
    offset = float(offset[np.argmin(np.abs(offset))])
    vctrl = float(np.clip(middle + offset, where[0], where[-1]))
    slope = kv1 + 2 * kv2 * (vctrl - middle)
    return Operating(slope, vctrl, f"Kvco {slope / 1e6:.0f} MHz/V from the loaded tank's tuning surface, "
                                   f"band {code} at vctrl {vctrl:.3f} V")


def interpolate(tables, pumps, vctrl):
    """Node impedance (running tank) and pump current interpolated linearly in vctrl."""
    where = np.array([table.vctrl for table in tables])
    if vctrl < where[0] or vctrl > where[-1]:
        raise ValueError(f"vctrl {vctrl:.3f} V lies outside the measured {where[0]:.2f} to {where[-1]:.2f} V")
    upper = int(np.clip(np.searchsorted(where, vctrl), 1, where.size - 1))
    share = (vctrl - where[upper - 1]) / (where[upper] - where[upper - 1])
    low, high = tables[upper - 1], tables[upper]
    if not np.array_equal(low.frequency, high.frequency):
        raise ValueError("the node tables were taken at different frequencies")
    impedance = (1 - share) * low.impedance() + share * high.impedance()
    current = (1 - share) * pumps[upper - 1].current + share * pumps[upper].current
    return linear.Node(low.frequency, impedance), current


def loop_points(tables, pumps, operating):
    """(vctrl, node, pump current) at which the loop is judged for one output frequency."""
    if operating.vctrl is not None:
        return [(operating.vctrl, *interpolate(tables, pumps, operating.vctrl))]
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


def main():
    parser = argparse.ArgumentParser(description="loop bandwidth and phase margin at one corner")
    parser.add_argument("--corner", help="hand runs only; signoff sets the corner")
    parser.add_argument("--out", help="run folder of a hand run (default build/model/CORNER)")
    parser.add_argument("--kvco", type=float, help="Kvco in Hz/V for hand runs, in place of the tuning surface")
    args = parser.parse_args()
    setup = loopdeck.setup("model", args.corner, (), args.out)
    started = time.process_time()
    kvco = given_kvco(args.kvco) if args.kvco else tuned_kvco

    # the tuning surface is checked before the long runs, so a missing one fails at once
    if not args.kvco:
        try:
            load_tuning()
        except TuningMissing as missing:
            print(f"Error: {missing}", file=sys.stderr)
            return 1

    pumps, tables = node.measure(setup)
    report(pumps, tables)
    failed = False
    for frequency in FREQUENCIES:
        try:
            operating = kvco(setup, frequency)
        except TuningMissing as missing:
            print(f"Error: {missing}", file=sys.stderr)
            return 1
        for vctrl, table, current in loop_points(tables, pumps, operating):
            where = (f"model at {frequency / 1e9:.2f} GHz, vctrl {vctrl:.2f} V: linear loop on the measured pump "
                     f"gain {current * 1e6:.1f} uA and loaded vctrl node (schematic), {operating.source}")
            try:
                result = linear.crossover(table, current, operating.kvco, RATIO)
            except ValueError as failure:
                print(f"{where}: {failure}")
                failed = True
                continue
            print(where)
            print(f"bandwidth_mhz = {result.frequency / 1e6:.3f}")
            print(where)
            print(f"phase_margin_deg = {result.margin:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {time.process_time() - started + children.ru_utime + children.ru_stime:.0f} s "
          f"with the ngspice runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
