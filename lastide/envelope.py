"""Gated envelope tests: timing errors, dips, quiet windows and the detector margin."""

import numpy as np

from lastide.waveform import arrays


def crossing_line(crossings):
    """Start and half period of a line through zero crossings of both directions, numbered in order."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 8:
        raise ValueError(f"{crossings.size} tank crossings, at least 8 are needed for the phase line")
    steps = np.diff(crossings)
    if np.any(steps <= 0):
        raise ValueError("the tank crossings are not in time order")
    half = float(np.median(steps))
    if np.any(np.abs(steps - half) > 0.25 * half):
        raise ValueError("a tank crossing is missing or doubled, the half periods spread by more than a quarter")
    index = np.arange(crossings.size)
    slope, start = np.polyfit(index, crossings, 1)
    return float(start), float(slope)


def error_to_line(times, start, half):
    """Time less the nearest crossing that the line start + m half predicts, in seconds."""
    if half <= 0:
        raise ValueError(f"half period must be positive, got {half}")
    offset = (np.asarray(times, dtype=float) - start) / half
    return (offset - np.round(offset)) * half


def alternate(count):
    """Grid offsets 0, +1, -1, +2, -2 ... up to +-count, so that successive pulls roughly cancel."""
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    order = [0]
    for size in range(1, count + 1):
        order += [size, -size]
    return order


def choose_code(delay, edge, start, half, target, codes=range(64)):
    """Code whose pulse, delay(code) after the edge, lands nearest target from its tank crossing."""
    best = min(codes, key=lambda code: abs(error_to_line(edge + delay(code), start, half) - target))
    return int(best)


def dip(t, v, level_window, read_window):
    """Level (mean over level_window) less the lowest sample in read_window; positive for a fall."""
    t, v = arrays(t, v)
    level = (t >= level_window[0]) & (t <= level_window[1])
    read = (t >= read_window[0]) & (t <= read_window[1])
    if level_window[0] >= level_window[1] or read_window[0] >= read_window[1]:
        raise ValueError("a window ends before it starts")
    if level.sum() < 3 or read.sum() < 3:
        raise ValueError(f"too few samples in the level window at {level_window[0] * 1e9:.3f} ns or the read "
                         f"window at {read_window[0] * 1e9:.3f} ns")
    return float(np.mean(v[level]) - np.min(v[read]))


def flag_at(t, flag, moment, vdd, settle=50e-12):
    """Flag state at moment; fails when it is between levels or changes within settle before it."""
    t, flag = arrays(t, flag)
    if not (t[0] <= moment - settle and moment <= t[-1]):
        raise ValueError(f"the flag is not recorded at {moment * 1e9:.3f} ns")
    near = flag[(t >= moment - settle) & (t <= moment)]
    values = np.append(near, np.interp(moment, t, flag))
    high = values > 0.8 * vdd
    low = values < 0.2 * vdd
    if not (np.all(high) or np.all(low)):
        raise ValueError(f"the flag is between levels or moving at {moment * 1e9:.3f} ns "
                         f"({float(values[-1]):.3f} V)")
    return bool(high[0])


def release_time(t, v, start, stop, vdd):
    """Last fall of v through vdd/2 between start and stop, interpolated."""
    t, v = arrays(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"the release is not recorded from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = np.flatnonzero((t >= start) & (t <= stop))
    above = v[inside] > vdd / 2
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise ValueError(f"no release between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    if above[-1]:
        raise ValueError(f"the reset is still held at {stop * 1e9:.3f} ns")
    low = inside[falls[-1]]
    high = low + 1
    return float(t[low] + (v[low] - vdd / 2) / (v[low] - v[high]) * (t[high] - t[low]))


def latched(t, flag, start, stop, vdd):
    """True when the flag rose past vdd/2 between start and stop; it must be low at start."""
    t, flag = arrays(t, flag)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"the flag is not recorded from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if np.interp(start, t, flag) > vdd / 2:
        raise ValueError(f"the flag is already set at {start * 1e9:.3f} ns")
    inside = (t >= start) & (t <= stop)
    return bool(np.any(flag[inside] > vdd / 2) or np.interp(stop, t, flag) > vdd / 2)


def quiet_window(errors, flags):
    """Quiet run nearest zero error among tests sorted by error: (first, last) sorted index, width, centre.

    The run must have a flagged test on both sides, or the window is not complete.
    """
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if errors.shape != flags.shape or errors.ndim != 1 or errors.size < 3:
        raise ValueError(f"{errors.size} errors and {flags.size} flags; at least 3 matched tests are needed")
    if np.any(np.diff(errors) <= 0):
        raise ValueError("the tests must be sorted by timing error, with no two alike")
    quiet = np.flatnonzero(~flags)
    if quiet.size == 0:
        raise ValueError("every test flags, so there is no quiet window")
    seed = int(quiet[np.argmin(np.abs(errors[quiet]))])
    first, last = seed, seed
    while first > 0 and not flags[first - 1]:
        first -= 1
    while last < flags.size - 1 and not flags[last + 1]:
        last += 1
    if first == 0 or last == flags.size - 1:
        raise ValueError(f"the quiet window from {errors[first] * 1e12:+.1f} to {errors[last] * 1e12:+.1f} ps "
                         "reaches the end of the tested range")
    centre = (errors[first] + errors[last]) / 2
    return first, last, last - first + 1, float(centre)


def match(grid, errors, step):
    """Index into errors of the test nearest each grid point within half a step, or -1."""
    grid = np.asarray(grid, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if step <= 0:
        raise ValueError(f"step must be positive, got {step}")
    if errors.size == 0 or grid.size == 0:
        raise ValueError("no tests to place on the grid")
    found = []
    for point in grid:
        distance = np.abs(errors - point)
        index = int(np.argmin(distance))
        found.append(index if distance[index] <= step / 2 else -1)
    return np.array(found)


def disagreements(grid_flags, other_flags, matched):
    """Grid points where both reads have a test and flag differently, and the points compared."""
    grid_flags = np.asarray(grid_flags, dtype=bool)
    other_flags = np.asarray(other_flags, dtype=bool)
    matched = np.asarray(matched, dtype=int)
    if matched.shape != grid_flags.shape:
        raise ValueError("one match is needed for each grid point")
    compared = matched >= 0
    differ = compared & (grid_flags != other_flags[np.where(compared, matched, 0)])
    return int(differ.sum()), int(compared.sum())


def chain_gain(env_dips, amp_dips, share=0.5):
    """Median ratio of the amplifier's dip to env's dip over the tests whose env dip is at least share of the largest."""
    env_dips = np.asarray(env_dips, dtype=float)
    amp_dips = np.asarray(amp_dips, dtype=float)
    if env_dips.shape != amp_dips.shape or env_dips.size == 0:
        raise ValueError("env and amplifier dips must be matched and non-empty")
    largest = float(np.max(env_dips))
    if largest <= 0:
        raise ValueError("no test dips env, so the chain's gain can't be measured")
    chosen = env_dips >= share * largest
    return float(np.median(amp_dips[chosen] / env_dips[chosen]))


def trip(dips, flags):
    """Depth bracket from dips and their flags: (largest quiet dip, smallest flagged dip).

    Fails when a quiet dip is larger than a flagged one, or when one kind is missing.
    """
    dips = np.asarray(dips, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if dips.shape != flags.shape or dips.size == 0:
        raise ValueError("dips and flags must be matched and non-empty")
    if flags.all() or not flags.any():
        raise ValueError("the dips are all " + ("flagged" if flags.all() else "quiet")
                         + ", so they do not bracket the threshold")
    quiet = float(dips[~flags].max())
    flagged = float(dips[flags].min())
    if quiet >= flagged:
        raise ValueError(f"a {quiet * 1e3:.3f} mV dip stays quiet while a {flagged * 1e3:.3f} mV dip flags")
    return quiet, flagged


def largest_change(t, v, t_reference, v_reference, start, stop):
    """Signed largest departure of v from the reference run over [start, stop], on v's samples."""
    t, v = arrays(t, v)
    t_reference, v_reference = arrays(t_reference, v_reference)
    if start < max(t[0], t_reference[0]) or stop > min(t[-1], t_reference[-1]) or start >= stop:
        raise ValueError(f"the runs do not both cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (t >= start) & (t <= stop)
    difference = v[inside] - np.interp(t[inside], t_reference, v_reference)
    return float(difference[np.argmax(np.abs(difference))])


def margin(depth, aligned, sigma, step, extra):
    """Depth less the aligned dip with ripple, three offset sigmas, the inj_en step and the extra dip two codes off."""
    values = np.array([depth, aligned, sigma, step, extra], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a margin term is not a finite number")
    if depth <= 0 or sigma < 0:
        raise ValueError(f"depth {depth} must be positive and sigma {sigma} not negative")
    return float(depth - aligned - 3 * sigma - abs(step) - extra)


def thevenin(v, current, resistance):
    """Source voltage behind resistance that gives v at a node drawing current out through it."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.shape != current.shape or v.size == 0:
        raise ValueError("voltage and current must be matched and non-empty")
    if resistance <= 0:
        raise ValueError(f"source resistance must be positive, got {resistance}")
    return v + resistance * current
