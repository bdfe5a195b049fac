import math
import sys
from pathlib import Path

from gmid import main_loop, read_columns, simulate

TAILS_MA = [0.5, 1.0, 2.0, 4.0]
LOADS_FF = [0, 20, 50, 100]
SWING = 0.3
DEGENERATION = 0.1
MA_PER_EMITTER = 2.0
PROBE_LENGTHS_UM = (1.0, 3.0)
PERIOD_NS = 1.0
EDGE_PS = 25
STEP_PS = 0.5
CALIBRATION_PASSES = 2
COLUMNS = ["tail_ma", "rload_ohm", "nx", "cload_ff", "swing_mv", "delay_ps", "rise_ps"]

STAGE = """.subckt cml inp inn outp outn vbias vcc vss nx=1 wl=1u ll=1u wd=1u ld=1u
xload1 vcc outn vss rppd w={wl} l={ll}
xload2 vcc outp vss rppd w={wl} l={ll}
xpair1 outn inp tail vss npn13G2 Nx={nx}
xpair2 outp inn tail vss npn13G2 Nx={nx}
xtail tail vbias degenerated vss npn13G2 Nx={nx}
xdegen degenerated vss vss rppd w={wd} l={ld}
.ends
"""


def emitters(tail_ma):
    return max(1, math.ceil(tail_ma / MA_PER_EMITTER - 1e-9))


def width_um(tail_ma):
    return max(1.0, tail_ma)


def degeneration_width_um(tail_ma):
    # the rppd head resistance (about 70 ohm um) sets the width of these short resistors
    return 2.0 * tail_ma


def lengths(folder):
    """Fit R = a + b*l for each resistor width at tt, so the geometry is fixed from typical."""
    widths = sorted({width(tail) for tail in TAILS_MA for width in (width_um, degeneration_width_um)})
    lines = ["rppd geometry", "vprobe probe 0 1"]
    vectors = []
    for index, width in enumerate(widths):
        for step, length in enumerate(PROBE_LENGTHS_UM):
            lines.append(f"vr{index}_{step} probe r{index}_{step} 0")
            lines.append(f"xr{index}_{step} r{index}_{step} 0 0 rppd w={width}u l={length}u")
            vectors.append(f"i(vr{index}_{step})")
    lines += [".control", "op", "wrdata resistors.txt " + " ".join(vectors), ".endc", ".end"]
    simulate("\n".join(lines) + "\n", folder, "tt")
    currents = read_columns(Path(folder) / "resistors.txt", len(vectors))[0][1:]
    fits = {}
    for index, width in enumerate(widths):
        short, long = (1 / current for current in currents[2 * index:2 * index + 2])
        slope = (long - short) / (PROBE_LENGTHS_UM[1] - PROBE_LENGTHS_UM[0])
        fits[width] = (short - slope * PROBE_LENGTHS_UM[0], slope)
    return fits


def length_um(fits, width, ohms):
    offset, slope = fits[width]
    length = (ohms - offset) / slope
    if length < 0.499:
        raise ValueError(f"rppd of {ohms:.1f} ohm at w {width} um needs l {length:.2f} um")
    return round(length, 3)


def chains(fits, scales=None):
    points = []
    for tail in TAILS_MA:
        scale = (scales or {}).get(tail, 1.0)
        width = width_um(tail)
        degeneration = degeneration_width_um(tail)
        for load in LOADS_FF:
            points.append({
                "tail": tail,
                "load": load,
                "nx": emitters(tail),
                "wl": width,
                "ll": length_um(fits, width, scale * SWING / (tail * 1e-3)),
                "wd": degeneration,
                "ld": length_um(fits, degeneration, DEGENERATION / (tail * 1e-3)),
            })
    return points


def deck_text(points, transient=True):
    low, high = "{vcc-%g}" % SWING, "{vcc}"
    half = PERIOD_NS / 2
    width = half - EDGE_PS * 1e-3
    lines = [
        "cml delay",
        "vvcc vcc 0 {vcc}",
        f"vsp sp 0 pulse({low} {high} 0.2n {EDGE_PS}p {EDGE_PS}p {width}n {PERIOD_NS}n)",
        f"vsn sn 0 pulse({high} {low} 0.2n {EDGE_PS}p {EDGE_PS}p {width}n {PERIOD_NS}n)",
        STAGE,
    ]
    vectors, probes = [], []

    # source, mirror, driver, stage, next stage
    for index, point in enumerate(points):
        size = "nx={nx} wl={wl}u ll={ll}u wd={wd}u ld={ld}u".format(**point)
        lines += [
            f"rsp{index} sp a{index}p 50",
            f"rsn{index} sn a{index}n 50",
            f"iref{index} vcc vb{index} {point['tail']}m",
            f"xref{index} vb{index} vb{index} vb{index}e 0 npn13G2 Nx={point['nx']}",
            f"xrefdegen{index} vb{index}e 0 0 rppd w={point['wd']}u l={point['ld']}u",
            f"xdrive{index} a{index}p a{index}n b{index}p b{index}n vb{index} vcc 0 cml {size}",
            f"xstage{index} b{index}p b{index}n c{index}p c{index}n vb{index} vcc 0 cml {size}",
            f"xnext{index} c{index}p c{index}n d{index}p d{index}n vb{index} vcc 0 cml {size}",
            f"vprobe{index} vcc r{index} 0",
            f"xprobe{index} r{index} 0 0 rppd w={point['wl']}u l={point['ll']}u",
        ]
        if point["load"]:
            lines += [
                f"cloadp{index} c{index}p 0 {point['load']}f ; bench load, not a kit device",
                f"cloadn{index} c{index}n 0 {point['load']}f ; bench load, not a kit device",
            ]
        vectors += [f"v(b{index}p)", f"v(b{index}n)", f"v(c{index}p)", f"v(c{index}n)"]
        probes += [f"v(vcc)/i(vprobe{index})"]
    stop = 2 * PERIOD_NS + 0.1
    levels = [f"v(c{index}n)-v(c{index}p)" for index in range(len(points))]
    lines += [
        ".control",
        "op",
        "wrdata loads.txt " + " ".join(probes),
        "wrdata levels.txt " + " ".join(levels),
        "destroy all",
    ]
    if transient:
        lines += [f"tran {STEP_PS}p {stop}n 0 {STEP_PS}p", "wrdata waves.txt " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(times, values, level, start, rising):
    """Time where values crosses level in the given direction after start, linearly interpolated."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} after {start}")


def sample(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise ValueError(f"waveform ends before {time}")


def measure(times, inp, inn, outp, outn):
    period = PERIOD_NS * 1e-9
    rise_edge = 0.2e-9 + period
    fall_edge = rise_edge + period / 2
    before_rise, before_fall = rise_edge - 10e-12, fall_edge - 10e-12
    drive = [p - n for p, n in zip(inp, inn)]
    output = [p - n for p, n in zip(outp, outn)]

    # delay at the differential zero crossings
    rise_delay = crossing(times, output, 0, before_rise, True) - crossing(times, drive, 0, before_rise, True)
    fall_delay = crossing(times, output, 0, before_fall, False) - crossing(times, drive, 0, before_fall, False)

    # settled levels and transition
    low = sample(times, output, before_rise)
    high = sample(times, output, before_fall)
    swing = sample(times, outp, before_fall) - sample(times, outp, before_rise)
    start = crossing(times, output, low + 0.2 * (high - low), before_rise, True)
    end = crossing(times, output, low + 0.8 * (high - low), before_rise, True)
    if min(rise_delay, fall_delay) <= 0 or swing <= 0:
        raise ValueError(f"delays {rise_delay:.3g} and {fall_delay:.3g}, swing {swing:.3g}")
    return (rise_delay + fall_delay) / 2, end - start, swing


def calibrate(folder, fits):
    """Scale each load at tt until the static swing is 300 mV, in a fixed number of passes."""
    scales = {}
    for attempt in range(CALIBRATION_PASSES):
        points = chains(fits, scales)
        run = Path(folder) / f"pass{attempt}"
        simulate(deck_text(points, transient=False), run, "tt")
        levels = read_columns(run / "levels.txt", len(points))[0][1:]
        for point, level in zip(points, levels):
            if point["load"] == 0:
                scales[point["tail"]] = scales.get(point["tail"], 1.0) * SWING / level
    return scales


def table(folder, corner):
    # the tail mirrors an ideal bench current and the geometry is held from tt,
    # so the slow and fast swings follow the rppd corner
    fits = lengths(Path(folder) / "geometry")
    points = chains(fits, calibrate(Path(folder) / "calibration", fits))
    simulate(deck_text(points), folder, corner)
    loads = read_columns(Path(folder) / "loads.txt", len(points))[0][1:]
    waves = read_columns(Path(folder) / "waves.txt", 4 * len(points))
    times = [row[0] for row in waves]
    rows = []
    for index, point in enumerate(points):
        signals = [[row[1 + 4 * index + column] for row in waves] for column in range(4)]
        delay, rise, swing = measure(times, *signals)
        rows.append({
            "tail_ma": point["tail"],
            "rload_ohm": loads[index],
            "nx": point["nx"],
            "cload_ff": point["load"],
            "swing_mv": swing * 1e3,
            "delay_ps": delay * 1e12,
            "rise_ps": rise * 1e12,
        })
    return {"cml_delay": rows}


if __name__ == "__main__":
    sys.exit(main_loop("delay of an npn13G2 CML buffer stage", "cml_delay.py", COLUMNS, table))
