"""Lock time and divide count of the loop from its edge times."""

from typing import NamedTuple

import numpy as np

FINAL_CYCLES = 8


class Cycles(NamedTuple):
    start: np.ndarray
    count: np.ndarray
    offset: np.ndarray


def _edges(name, edges, minimum):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges, got shape {edges.shape}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges must be finite and strictly increasing")
    return edges


def phase(osc, times):
    """Oscillator phase in cycles at each time, interpolated between its rising edges.

    A time at most one period beyond either end of the edges takes the end period; farther out fails.
    """
    index = np.arange(osc.size, dtype=float)
    first, last = osc[1] - osc[0], osc[-1] - osc[-2]
    if np.any(times < osc[0] - first) or np.any(times > osc[-1] + last):
        raise ValueError("a reference edge lies more than one oscillator period outside its edges")
    inside = np.interp(times, osc, index)
    before = (times - osc[0]) / first
    after = osc.size - 1 + (times - osc[-1]) / last
    return np.where(times < osc[0], before, np.where(times > osc[-1], after, inside))


def cycles(ref_edges, fb_edges, osc_edges):
    """Per reference cycle: its start, the oscillator cycles in it and the offset to the nearest fb edge.

    The count is the oscillator's phase advance over the reference cycle, rounded. Counting the
    rising edges inside the cycle instead gives 31 or 33 whenever an edge drifts across the
    reference edge, which a loop pulling its phase does without any slip.
    The offset is positive when fb comes after the reference.
    """
    ref = _edges("ref", ref_edges, 2)
    fb = _edges("fb", fb_edges, 1)
    osc = _edges("oscillator", osc_edges, 2)

    start = ref[:-1]
    count = np.rint(np.diff(phase(osc, ref))).astype(int)

    after = np.clip(np.searchsorted(fb, start), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    early = fb[before] - start
    late = fb[after] - start
    offset = np.where(np.abs(early) < np.abs(late), early, late)
    return Cycles(start, count, offset)


def drift(offset):
    """Mean of the last eight offsets less the mean of the first eight."""
    offset = np.asarray(offset, dtype=float)
    if offset.size < 2 * FINAL_CYCLES:
        raise ValueError(f"{offset.size} offsets, at least {2 * FINAL_CYCLES} are needed for a drift")
    return float(np.mean(offset[-FINAL_CYCLES:]) - np.mean(offset[:FINAL_CYCLES]))


def lock_time(cycles, count=32, tolerance=2e-12, minimum=32, wander=1e-12):
    """Start of the run of locked cycles that lasts to the end of the record.

    A cycle is locked with exactly count oscillator cycles and its offset within tolerance of the
    final offset. The first minimum cycles of the run may drift by at most wander, so that a slow
    approach to a static offset does not read as lock.
    """
    start, counts, offset = (np.asarray(field) for field in cycles)
    if start.size < max(minimum, 2 * FINAL_CYCLES):
        raise ValueError(f"{start.size} reference cycles, at least {max(minimum, 2 * FINAL_CYCLES)} are needed")
    final = np.median(offset[-FINAL_CYCLES:])
    locked = (counts == count) & (np.abs(offset - final) <= tolerance)

    unlocked = np.flatnonzero(~locked)
    first = unlocked[-1] + 1 if unlocked.size else 0
    while start.size - first >= minimum and abs(drift(offset[first:first + minimum])) > wander:
        first += 1
    if start.size - first < minimum:
        raise ValueError(f"last {start.size - first} cycles are locked without drift, at least {minimum} are needed")
    return float(start[first])


def count_error(cycles, start, count=32):
    """Largest deviation from count over the reference cycles that begin at or after start."""
    begin, counts, _ = (np.asarray(field) for field in cycles)
    counts = counts[begin >= start]
    if counts.size == 0:
        raise ValueError(f"no reference cycle begins at or after {start}")
    return int(np.max(np.abs(counts - count)))


def step_error(reference, model, step, cycles=10):
    """Largest difference of two runs' responses to the same phase step, as a percentage of the step.

    Each response is the offset of every cycle less that of the first cycle after the step, where
    neither loop has acted yet, so the runs' differing static offsets drop out.
    """
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if step == 0 or not np.isfinite(step):
        raise ValueError(f"the step must be finite and non-zero, got {step}")
    for name, offset in (("reference", reference), ("model", model)):
        if offset.ndim != 1 or offset.size < cycles or not np.all(np.isfinite(offset[:cycles])):
            raise ValueError(f"the {name} run needs {cycles} finite offsets, got {offset.size}")
    response = reference[:cycles] - reference[0]
    fitted = model[:cycles] - model[0]
    return float(np.max(np.abs(fitted - response)) / abs(step) * 100)
