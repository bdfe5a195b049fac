"""Print the tank cycles in every fb period after the release and the cml_to_cmos duty of one fb chain run."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lastide import division, edges, post  # noqa: E402
from lastide.waveform import arrays, read_wrdata  # noqa: E402

RATIO = 32
# fb must carry on toggling to the end of the run, so a chain that miscounts and then stops fails.
# 13 judged periods span 51 ns at the top of the band
MINIMUM_PERIODS = 13
COLUMNS = ["v(fb)", "v(c2)", "v(tank_p)", "v(tank_n)", "v(vdd)", "v(rst)"]
# the tank frequencies of the deck's runs, each in its own file
RUNS = ("8.16g", "8g")


def figures(t, columns):
    """Count and duty figures of one run, with fb_toggles_ok 1 only where every period holds RATIO cycles.

    A run whose fb makes fewer than three edges after the release gives tank_ghz and fb_toggles_ok 0 alone, and
    where the duty cannot be read, duty_error says why in place of the duty figures.
    """
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise ValueError(f"run has no column {', '.join(missing)}")
    t, fb, c2, tank_p, tank_n, supply, reset = arrays(t, *(columns[name] for name in COLUMNS))
    level = float(np.median(supply)) / 2
    falls = edges.crossings(t, reset, level, "fall")
    if falls.size != 1:
        raise ValueError(f"the divider reset falls {falls.size} times, once is expected")
    release = falls[0]

    tank = tank_p - tank_n
    frequency = 1 / np.median(np.diff(edges.crossings(t, tank, 0.0, "rise")))
    rises = edges.crossings(t, fb, level, "rise")
    if np.count_nonzero(rises > release) < 3:
        return {"tank_ghz": frequency / 1e9, "fb_toggles_ok": 0, "fb_periods": 0}
    fb_edges, counts = division.period_counts(t, fb, tank, level, release)

    # the first period carries the chain's start from reset, whose first edge comes up to 0.7 of
    # a tank cycle late, so the count is judged from the second edge on
    first = (fb_edges[1] - fb_edges[0]) * frequency
    counts = counts[1:]
    stopped = division.stopped(fb_edges, t[-1], RATIO, frequency)
    good = bool(np.all(counts == RATIO)) and not stopped and counts.size >= MINIMUM_PERIODS
    result = {
        "tank_ghz": frequency / 1e9,
        "fb_toggles_ok": int(good),
        "fb_periods": counts.size,
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "first_period_cycles": first,
        "release_cycles": int(np.floor((fb_edges[0] - release) * frequency)),
        "fb_first_ns": fb_edges[0] * 1e9,
        "fb_last_ns": fb_edges[-1] * 1e9,
    }

    # duty over each fb period after the first, because the first still carries the start
    windows = list(zip(fb_edges[1:-1], fb_edges[2:]))
    try:
        duties = division.duty_by_period(t, c2, level, windows)
    except ValueError as error:
        result["duty_error"] = str(error)
        return result
    result["duty_pct"] = division.worst_from(duties)
    result["duty_low_pct"] = float(duties.min())
    result["duty_high_pct"] = float(duties.max())
    return result


def lines(folder, runs=RUNS):
    """Figures of every run in the deck's order, each run's block opened by its tank_ghz."""
    printed = []
    for run in runs:
        path = folder / f"fb_chain_{run}.txt"
        t, columns = read_wrdata(path)
        result = figures(t, columns)
        problem = result.pop("duty_error", None)
        printed += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
                    for name, value in result.items()]
        if "duty_pct" not in result:
            raise post.Partial(printed, f"{path.name}: {problem or 'fb made fewer than three edges after the release, so no duty'}")
    return printed


def main():
    return post.run("fb chain run", lines)


if __name__ == "__main__":
    sys.exit(main())
