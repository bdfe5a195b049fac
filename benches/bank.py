"""Tuning of every band code over the vctrl window, on the loaded tank."""

import argparse
import resource
import sys
import time

import numpy as np

from benches import loopdeck
from lastide import spice
from model import tuning

CODES = 32
RANGE = (7.84e9, 8.16e9)
# a code further than this from the range at vdd/2 can't reach it while the varactor spans less
MARGIN = 0.2e9
WORKERS = 4


def window(vdd):
    return (0.3, round(vdd / 2, 6), round(vdd - 0.3, 6))


def selected(middle):
    """The end codes, and the codes near the range at vdd/2 with their neighbours."""
    wanted = {0, CODES - 1}
    for code, frequency in middle.items():
        if RANGE[0] - MARGIN < frequency < RANGE[1] + MARGIN:
            wanted |= {code - 1, code, code + 1}
    return sorted(code for code in wanted if 0 <= code < CODES)


def survey(measure, points):
    """Every code at vdd/2, then the selected codes at both ends of the window.

    Every code runs at vdd/2, because a step in the bank hides between sparse codes.
    """
    surface = measure([(code, points[1]) for code in range(CODES)])
    middle = {code: surface[(code, points[1])] for code in range(CODES)}
    surface.update(measure([(code, v) for code in selected(middle) for v in (points[0], points[2])]))
    return surface


def figures(surface, points):
    """Bank figures from {(code, vctrl): Hz} with every code at points[1] and some at all three.

    A code's band runs from its lowest to its highest frequency over the points it ran at, and it
    meets the range when it reaches into it. For adjacent codes of which one meets the range, the
    overlap is the shared width over the step of their vdd/2 frequencies.
    """
    low, middle, high = points
    codes = sorted({code for code, _ in surface})
    if not {0, CODES - 1} <= set(codes) or any((code, middle) not in surface for code in codes):
        raise ValueError(f"codes {codes} must hold both end codes, each with a frequency at vdd/2")
    bands, span = {}, 0.0
    for code in codes:
        values = [surface[(code, v)] for v in points if (code, v) in surface]
        if len(values) not in (1, 3) or len(values) < len([key for key in surface if key[0] == code]):
            raise ValueError(f"code {code} ran at {len(values)} of the three vctrl points")
        if len(values) == 3:
            span = max(span, abs(values[1] - values[0]), abs(values[2] - values[1]))
        bands[code] = (min(values), max(values), surface[(code, middle)])
    if span >= MARGIN:
        raise ValueError(f"the varactor spans {span / 1e9:.3f} GHz, more than the {MARGIN / 1e9:.1f} GHz "
                         "margin of the code selection")

    meets = {code: high_ >= RANGE[0] and low_ <= RANGE[1] for code, (low_, high_, _) in bands.items()}
    for code in (code for code in codes if meets[code]):
        alone = [other for other in (code - 1, code + 1) if 0 <= other < CODES and (other, low) not in surface]
        if (code, low) not in surface or alone:
            raise ValueError(f"code {code} reaches the range, but it or its neighbours {alone} did not run "
                             "over the whole window")
    overlaps = []
    for code in range(CODES - 1):
        if code in bands and code + 1 in bands and (meets[code] or meets[code + 1]):
            width = min(bands[code][1], bands[code + 1][1]) - max(bands[code][0], bands[code + 1][0])
            step = abs(bands[code][2] - bands[code + 1][2])
            if step == 0:
                raise ValueError(f"codes {code} and {code + 1} run at the same frequency at vdd/2")
            overlaps.append(width / step)
    # an end of the range that no band reaches is a gap of the bank: its distance to the nearest
    # band, over the median step at vdd/2, counts as a negative overlap
    steps = [abs(bands[code][2] - bands[code + 1][2]) for code in codes if code + 1 in bands]
    for end in RANGE:
        if not any(low_ <= end <= high_ for low_, high_, _ in bands.values()):
            distance = min(max(low_ - end, end - high_) for low_, high_, _ in bands.values())
            overlaps.append(-distance / float(np.median(steps)))
    if not overlaps:
        raise ValueError("no pair of adjacent codes reaches 7.84 to 8.16 GHz")

    # the slopes of the codes that meet the range, or of every code run over the window if none does
    slopes = []
    tuned = [code for code in codes if (code, low) in surface]
    for code in [code for code in tuned if meets[code]] or tuned:
        f = [surface[(code, v)] for v in points]
        slopes += [(f[1] - f[0]) / (middle - low), (f[2] - f[1]) / (high - middle)]
    return {
        "f_low_ghz": min(band[0] for band in bands.values()) / 1e9,
        "f_high_ghz": max(band[1] for band in bands.values()) / 1e9,
        "overlap_steps": min(overlaps),
        "f_low_mid_ghz": min(band[2] for band in bands.values()) / 1e9,
        "f_high_mid_ghz": max(band[2] for band in bands.values()) / 1e9,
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
    ends = [code for code in range(CODES) if (code, points[0]) in surface]

    with open(setup.folder / "tuning.txt", "w") as table:
        table.write("code vctrl_v freq_ghz\n")
        for (code, v), frequency in sorted(surface.items()):
            table.write(f"{code} {v:.4f} {frequency / 1e9:.6f}\n")
    found = figures(surface, points)
    print(f"source: loaded tank on transistors (schematic), {len(surface)} points: every code at "
          f"vdd/2, and codes {' '.join(map(str, ends))} also at {points[0]} and {points[2]} V")
    print(f"largest varactor half span = {found.pop('span_ghz'):.4f} GHz")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {time.process_time() - started + children.ru_utime + children.ru_stime:.0f} s "
          f"with the ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
