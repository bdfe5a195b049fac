"""Tuning of the end codes and of the codes that meet the range, over the vctrl window, on the loaded tank."""

import argparse
import sys
import time

import numpy as np

from benches import loopdeck
from lastide import cpu, spice
from model import tuning

CODES = 32
RANGE = (7.84e9, 8.16e9)
WORKERS = 2


def window(vdd):
    return (0.3, round(vdd / 2, 6), round(vdd - 0.3, 6))


def predicted(surface, points):
    """Every code's frequency at each point from codes 0 and 31, with 1/f^2 linear in the code."""
    guess = {}
    for v in points:
        first, last = surface[(0, v)] ** -2, surface[(CODES - 1, v)] ** -2
        for code in range(CODES):
            guess[(code, v)] = (first + (last - first) * code / (CODES - 1)) ** -0.5
    return guess


def bands(surface, points):
    """{code: (lowest, highest, vdd/2 frequency)} of every code that ran at all three points."""
    found = {}
    for code in sorted({code for code, _ in surface}):
        values = [surface.get((code, v)) for v in points]
        if any(value is None for value in values):
            raise ValueError(f"code {code} ran at {sum(value is not None for value in values)} of the three "
                             "vctrl points")
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"code {code} has a frequency that is not a positive number: {values}")
        found[code] = (min(values), max(values), values[1])
    return found


def meets(band):
    return band[1] >= RANGE[0] and band[0] <= RANGE[1]


def wanted(found):
    """The end codes, and every code that meets the range with its neighbours."""
    codes = {0, CODES - 1}
    for code, band in found.items():
        if meets(band):
            codes |= {code - 1, code, code + 1}
    return {code for code in codes if 0 <= code < CODES}


def survey(measure, points):
    """The end codes, then the codes that meet the range and their neighbours, each at all three points.

    The first guess of those codes comes from the end codes through 1/f^2, linear in the code. Each
    further round measures the neighbours that the last round showed to be needed.
    """
    surface = measure([(code, v) for code in (0, CODES - 1) for v in points])
    missing = wanted(bands(predicted(surface, points), points)) - {code for code, _ in surface}
    for _ in range(CODES):
        if not missing:
            return surface
        surface.update(measure([(code, v) for code in sorted(missing) for v in points]))
        missing = wanted(bands(surface, points)) - {code for code, _ in surface}
    raise RuntimeError(f"the search for the codes that meet the range still misses codes {sorted(missing)}")


def figures(surface, points):
    """Bank figures from {(code, vctrl): Hz}, each code at all three points, both end codes included.

    A code's band runs from its lowest to its highest frequency over the window, and it meets the
    range when it reaches into it. For adjacent codes of which one meets the range, the overlap is
    the shared width over the step of their vdd/2 frequencies.
    """
    low, middle, high = points
    found = bands(surface, points)
    codes = sorted(found)
    if not {0, CODES - 1} <= set(codes):
        raise ValueError(f"codes {codes} must hold both end codes")

    # the search trusts that the bank tunes lower at every higher code
    for code, after in zip(codes, codes[1:]):
        if found[after][2] >= found[code][2]:
            raise ValueError(f"code {after} runs at {found[after][2] / 1e9:.4f} GHz at vdd/2, not below code "
                             f"{code} at {found[code][2] / 1e9:.4f} GHz")
    for code in (code for code in codes if meets(found[code])):
        alone = [other for other in (code - 1, code + 1) if 0 <= other < CODES and other not in found]
        if alone:
            raise ValueError(f"code {code} reaches the range, but its neighbours {alone} did not run over the "
                             "whole window")

    overlaps = []
    for code in codes:
        if code + 1 in found and (meets(found[code]) or meets(found[code + 1])):
            width = min(found[code][1], found[code + 1][1]) - max(found[code][0], found[code + 1][0])
            overlaps.append(width / (found[code][2] - found[code + 1][2]))
    # an end of the range that no band reaches is a gap of the bank: its distance to the nearest
    # band, over the mean step at vdd/2, counts as a negative overlap
    mean_step = (found[0][2] - found[CODES - 1][2]) / (CODES - 1)
    for end in RANGE:
        if not any(band[0] <= end <= band[1] for band in found.values()):
            distance = min(max(band[0] - end, end - band[1]) for band in found.values())
            overlaps.append(-distance / mean_step)

    # the slopes of the codes that meet the range, or of the end codes if none does
    slopes = []
    for code in [code for code in codes if meets(found[code])] or [0, CODES - 1]:
        f = [surface[(code, v)] for v in points]
        slopes += [(f[1] - f[0]) / (middle - low), (f[2] - f[1]) / (high - middle)]
    span = max(max(abs(surface[(code, middle)] - surface[(code, v)]) for v in (low, high)) for code in codes)
    return {
        "f_low_ghz": min(band[0] for band in found.values()) / 1e9,
        "f_high_ghz": max(band[1] for band in found.values()) / 1e9,
        "overlap_steps": min(overlaps),
        "f_low_mid_ghz": min(band[2] for band in found.values()) / 1e9,
        "f_high_mid_ghz": max(band[2] for band in found.values()) / 1e9,
        "kvco_min_mhz_v": min(slopes) / 1e6,
        "kvco_max_mhz_v": max(slopes) / 1e6,
        "span_ghz": span / 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description="bank tuning at one corner")
    parser.add_argument("--corner", help="hand runs only; signoff sets the corner")
    parser.add_argument("--out", help="run folder of a hand run (default build/bank/CORNER)")
    args = parser.parse_args()
    setup = loopdeck.setup("bank", args.corner, (), args.out)
    spice.share = spice.Share()
    started = time.process_time()
    points = window(setup.vdd)

    surface = survey(lambda wanted: tuning.measure(setup, wanted, WORKERS), points)
    codes = sorted({code for code, _ in surface})

    with open(setup.folder / "tuning.txt", "w") as table:
        table.write("code vctrl_v freq_ghz\n")
        for (code, v), frequency in sorted(surface.items()):
            table.write(f"{code} {v:.4f} {frequency / 1e9:.6f}\n")
    found = figures(surface, points)
    print(f"source: loaded tank on transistors (schematic), {len(surface)} points: codes "
          f"{' '.join(map(str, codes))} at {points[0]}, {points[1]} and {points[2]} V")
    print(f"largest varactor half span = {found.pop('span_ghz'):.4f} GHz")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(cpu.command(started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
