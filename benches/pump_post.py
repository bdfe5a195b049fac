"""Print the pump's up and down currents, Icp times R and the mismatch at each held vctrl."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lastide import post  # noqa: E402
from lastide.waveform import arrays, read_wrdata  # noqa: E402

POINTS = 7
MARGIN = 1e-9
READ = 50e-9
SETTLE = 100e-9
PARTS = 10
HOLD = 1e-3


def span(t, inside):
    """First and last time of the one unbroken stretch where inside holds."""
    index = np.flatnonzero(inside)
    if index.size == 0:
        raise ValueError("the state never occurs")
    if np.any(np.diff(index) != 1):
        raise ValueError("the state occurs in more than one stretch")
    return t[index[0]], t[index[-1]]


def window_mean(t, y, start, end):
    """Time average of y from start to end, with the ends interpolated."""
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"window {start:g} to {end:g} s lies outside the run")
    inner = (t > start) & (t < end)
    grid = np.concatenate(([start], t[inner], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(end, t, y)]))
    return np.trapezoid(values, grid) / (end - start)


def held(t, current, start, end):
    """Mean current over the last READ of a held state, and its spread in percent over the last SETTLE."""
    stop = end - MARGIN
    if stop - start < SETTLE:
        raise ValueError(f"state held for {(end - start) * 1e9:.1f} ns, too short to read")
    edges = np.linspace(stop - SETTLE, stop, PARTS + 1)
    parts = np.array([window_mean(t, current, a, b) for a, b in zip(edges[:-1], edges[1:])])
    mean = window_mean(t, current, stop - READ, stop)
    return mean, 100 * np.ptp(parts) / abs(mean)


def steady(name, values):
    """The one value of a column that must not move during the run."""
    middle = float(np.median(values))
    if np.ptp(values) > HOLD * max(abs(middle), 1.0):
        raise ValueError(f"{name} moves by {np.ptp(values):g} during the run")
    return middle


def point(t, columns):
    """Figures of one held vctrl from its run's columns."""
    names = ["v(vctrl)", "i(vhold)", "v(up)", "v(dn)", "v(vdd)", "r_filter"]
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"run has no column {', '.join(missing)}")
    t, vctrl, current, up, dn, supply, resistance = arrays(t, *(columns[name] for name in names))

    vctrl = steady("vctrl", vctrl)
    resistance = steady("filter resistance", resistance)
    if resistance <= 0:
        raise ValueError(f"filter resistance reads {resistance:g} ohm")

    level = supply / 2
    up_start, up_end = span(t, (up > level) & (dn < level))
    dn_start, dn_end = span(t, (dn > level) & (up < level))
    if dn_start < up_end:
        raise ValueError("dn was set before up")

    # the pump sources into vctrl while up is held, and the held source then sinks it
    source, up_spread = held(t, current, up_start, up_end)
    sink, dn_spread = held(t, current, dn_start, dn_end)
    sink = -sink
    if source <= 0 or sink <= 0:
        raise ValueError(f"up reads {source * 1e6:.3f} uA and dn {sink * 1e6:.3f} uA, both must flow")

    icp = (source + sink) / 2
    return {
        "vctrl_v": vctrl,
        "iup_ua": source * 1e6,
        "idn_ua": sink * 1e6,
        "icp_ua": icp * 1e6,
        "r_filter_ohm": resistance,
        "icp_r_v": icp * resistance,
        "mismatch_pct": 100 * (source - sink) / icp,
        "settle_pct": max(up_spread, dn_spread),
    }


def figures(folder, points=POINTS):
    """Figures of every held vctrl, lowest first."""
    results = []
    for index in range(points):
        path = Path(folder) / f"pump_{index}.txt"
        try:
            t, columns = read_wrdata(path)
            results.append(point(t, columns))
        except ValueError as error:
            raise ValueError(f"{path.name}: {error}") from None
    return results


def lines(folder):
    return [f"{name} = {value:.6g}" for result in figures(folder) for name, value in result.items()]


def main():
    return post.run("pump run", lines)


if __name__ == "__main__":
    sys.exit(main())
