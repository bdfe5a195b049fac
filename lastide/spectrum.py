"""Reference spurs read from the spectrum of an oscillator waveform."""

import numpy as np

from lastide.waveform import arrays

# four-term blackman-harris, sidelobes near -92 db and a main lobe of four bins each side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4
HARMONICS = 3
MINIMUM_CYCLES = 16


def resample(t, v, grid):
    """Cubic Hermite interpolation of v(t) on grid, with slopes from the samples."""
    slope = np.gradient(v, t)
    index = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, t.size - 2)
    step = t[index + 1] - t[index]
    s = (grid - t[index]) / step
    return (
        (1 + 2 * s) * (1 - s) ** 2 * v[index]
        + s * (1 - s) ** 2 * step * slope[index]
        + s * s * (3 - 2 * s) * v[index + 1]
        + s * s * (s - 1) * step * slope[index + 1]
    )


def spur_dbc(t, v, f_ref, f_carrier, cycles=None):
    """Largest spur at carrier +- k*f_ref (k = 1 to 3) relative to the carrier, in dBc.

    The record is cut to the whole reference cycles that end at its last sample, and there
    must be at least `cycles` of them (16 by default). Trim any settling before the call.
    """
    # fewer than nine cycles would let the lobes of neighbouring tones overlap
    minimum = max(MINIMUM_CYCLES if cycles is None else int(cycles), 2 * LOBE + 1)
    if not (f_ref > 0 and f_carrier > (HARMONICS + 1) * f_ref):
        raise ValueError(f"carrier {f_carrier} Hz must lie above {HARMONICS + 1} times f_ref {f_ref} Hz")
    t, v = arrays(t, v)

    # window of whole reference cycles
    span = t[-1] - t[0]
    count = int(np.floor(span * f_ref + 1e-6))
    if count < minimum:
        raise ValueError(f"record holds {span * f_ref:.2f} reference cycles, at least {minimum} are needed")
    start = max(t[-1] - count / f_ref, t[0])
    inside = np.count_nonzero(t >= start)
    if inside < 8 * f_carrier * count / f_ref:
        raise ValueError(f"{inside} samples over {count} reference cycles is too coarse for the carrier")

    # uniform grid of 32 points a carrier cycle, a whole number per reference cycle
    per_cycle = 32 * int(np.ceil(f_carrier / f_ref))
    points = count * per_cycle
    grid = start + np.arange(points) * (count / f_ref / points)
    samples = resample(t, v, grid)
    samples = samples - samples.mean()

    phase = 2 * np.pi * np.arange(points) / points
    window = sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))
    power = np.abs(np.fft.rfft(samples * window)) ** 2

    # carrier is the largest bin within half a reference spacing of f_carrier
    spacing = count
    nominal = int(round(f_carrier / f_ref * count))
    low = nominal - spacing // 2
    carrier = low + int(np.argmax(power[low : low + spacing]))

    def tone(center):
        return power[center - LOBE : center + LOBE + 1].sum()

    reference = tone(carrier)
    share = reference / power.sum() if power.sum() > 0 else 0.0
    if share < 0.1:
        raise ValueError(f"no carrier near {f_carrier} Hz, the tone there holds {100 * share:.1f}% of the power")
    spurs = [tone(carrier + sign * k * spacing) for k in range(1, HARMONICS + 1) for sign in (-1, 1)]
    return float(10 * np.log10(max(max(spurs), 1e-300 * reference) / reference))


def ripple(t, v, f_ref, minimum=4):
    """Amplitude of v's fundamental at f_ref over the whole reference cycles that end at its last sample.

    A straight line is fitted with the tone, so the loop's own slow movement across the record does
    not leak into the fundamental.
    """
    t, v = arrays(t, v)
    count = int(np.floor((t[-1] - t[0]) * f_ref + 1e-6))
    if count < minimum:
        raise ValueError(f"record holds {(t[-1] - t[0]) * f_ref:.2f} reference cycles, at least {minimum} are needed")
    start = t[-1] - count / f_ref
    points = count * 256
    grid = start + np.arange(points) * (count / f_ref / points)
    samples = resample(t, v, grid)

    phase = 2 * np.pi * f_ref * (grid - start)
    basis = np.column_stack([np.ones(points), grid - start, np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(solution[2], solution[3]))
