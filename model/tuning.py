"""Tuning surface of the loaded tank, measured code by code on transistors."""

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lastide import edges, spice, waveform

ROOT = spice.ROOT
FREF = 250e6
RATIO = 32
BITS = 5
CODES = 1 << BITS
STEP = 2.5e-12
SETTLE = 0.6e-9
STOP = 1.6e-9
# 20 mA for 20 ps across the tank puts it near its settled swing at the first time point. after
# 0.6 ns of settling a point reads within 0.11 MHz of a 2 ns run at tt, but 0.17 to 0.26 MHz above
# it at slow, where the varactor's mean charge still settles through its feed
KICK = "pulse(0 20m 5p 5p 5p 15p 1)"
SAVED = "v(tp) v(tn)"
# code of the one operating point solved from zero, whose node voltages start every other solve
GUESS_CODE = CODES // 2
# codes that are measured at vdd/2 first, for the bank curve that predicts each frequency's code
CURVE_CODES = (4, 28)
# a frequency nearer its code than this share of the step to the next code needs no neighbour
CLEAR = 0.25
KVCO_GUESS = 415e6
# spacing in V of the points around the root
SPAN = 0.015


def tank_lines(code, vctrl, vdd):
    """The loaded tank at one code, with vctrl from a source that the control block alters."""
    if not 0 <= code < CODES:
        raise ValueError(f"band code {code} is outside 0 to {CODES - 1}")
    lines = [
        ".include $ROOT/circuits/coil.sp",
        ".include $ROOT/benches/tank.inc",
        "",
        f"vvctrl vctrl 0 {vctrl:.6f}",
    ]
    # a0 to a4 are inverted onto the bank pins
    for bit in range(BITS):
        lines.append(f"vcode{bit} a{bit} 0 {0.0 if code >> bit & 1 else vdd:g}")
    return lines


def start_lines(nodeset):
    """Solver options, with the node voltages of a solved point as the first guess where given."""
    if nodeset is None:
        return ["* the direct solve of the operating point fails in the bias core, so gmin stepping starts it",
                ".option method=trap gmin=1e-11 itl1=500 noopiter"]
    return ["* gmin stepping fails at this corner and source stepping from zero is slow, so the direct",
            "* solve starts from another code's solved operating point, which the bank's switches barely move",
            f".include {nodeset}",
            ".option method=trap gmin=1e-11 itl1=500"]



def kicked_deck(title, comment, tank, code, vctrl, vdd, nodeset, saved, step, stop, output, done):
    """One transient of a changed copy of benches/tank.inc at one code and vctrl, started by the kick."""
    lines = [title, ".include $ROOT/circuits/coil.sp", ""]
    lines += [comment] if comment else []
    lines += [tank, ""]
    lines += [line for line in tank_lines(code, vctrl, vdd) if not line.startswith(".include")]
    lines += [
        f"ikick tp tn {KICK}",
        "",
        *start_lines(nodeset),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran {step:.2e} {stop:.4e} 0 {step:.2e}",
        f"wrdata {output} {' '.join(saved)}",
        "rusage all",
        f"echo \"{done}\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"

def deck(code, vctrls, vdd, nodeset=None):
    """Deck of one code at each vctrl, one transient and one waveform file per point."""
    if not vctrls:
        raise ValueError(f"no vctrl points for code {code}")
    lines = [f"lastide loaded tank, code {code}", *tank_lines(code, vctrls[0], vdd)]
    lines += [
        f"ikick tp tn {KICK}",
        "",
        *start_lines(nodeset),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {SAVED}",
    ]
    for index, value in enumerate(vctrls):
        # reset drops an earlier alter, so vctrl is set after it
        lines += [
            "reset",
            f"alter vvctrl dc = {value:.6f}",
            f"tran {STEP:.2e} {STOP:.3e} 0 {STEP:.2e}",
            f"wrdata point{index}.txt {SAVED}",
            "destroy all",
        ]
    lines += ["echo \"tuning points done\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_frequency(path, start=SETTLE, stop=None):
    """Tank frequency from a waveform of v(tp) and v(tn), over whole cycles from start on."""
    t, columns = waveform.read_wrdata(path)
    for name in ("v(tp)", "v(tn)"):
        if name not in columns:
            raise ValueError(f"{path}: no {name} column")
    if stop is None:
        stop = t[-1]
    tank = edges.differential(columns["v(tp)"], columns["v(tn)"])
    return edges.frequency(t, tank, 0.0, start, stop)


def guess_deck(vdd):
    """Deck that solves the operating point of GUESS_CODE at vdd/2 from zero and writes its node voltages."""
    lines = [f"lastide loaded tank, operating point of code {GUESS_CODE}",
             *tank_lines(GUESS_CODE, vdd / 2, vdd), "", *start_lines(None),
             ".control", "op", "wrnodev solved.ic", "echo \"operating point written\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodeset_text(solved):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes; fails on any other line."""
    lines = []
    for line in solved.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic (v\([^)\s]+\)) = (\S+)", line.strip())
        if not match:
            raise ValueError(f"unread line in the solved operating point: {line!r}")
        lines.append(f".nodeset {match.group(1)} = {float(match.group(2)):.9g}")
    if not lines:
        raise ValueError("the solved operating point holds no node voltage")
    return "\n".join(lines) + "\n"


_guesses = {}
_guessing = threading.Lock()


def guess(setup):
    """The .nodeset file that starts each point's solve at this corner, or None; decided once a bench folder.

    One operating point is solved from zero. Where that needs source stepping (gmin stepping failed),
    its node voltages start every other point's direct solve. Where gmin stepping works, each point
    runs it from zero, because the direct solve from another code's point fails there and gmin
    stepping from that start takes longer.
    """
    with _guessing:
        key = Path(setup.folder)
        if key not in _guesses:
            folder = key / "tuning" / "guess"
            log = spice.run(guess_deck(setup.vdd), folder, setup.header, setup.netlist)
            if "operating point written" not in log:
                raise RuntimeError(f"{folder}: ngspice stopped before writing the operating point")
            _guesses[key] = None
            if source_stepped(log):
                path = folder / "nodeset.inc"
                path.write_text(nodeset_text((folder / "solved.ic").read_text()))
                _guesses[key] = path
        return _guesses[key]


def source_stepped(log):
    """True where ngspice's operating point fell back to source stepping."""
    return "Starting source stepping" in log


def run_code(setup, code, vctrls):
    # one folder for each set of points, so a later run of the same code keeps the earlier one's log
    name = "_".join([f"code{code:02d}", *(f"{value:.5f}" for value in vctrls)])
    folder = Path(setup.folder) / "tuning" / name
    log = spice.run(deck(code, vctrls, setup.vdd, guess(setup)), folder, setup.header, setup.netlist)
    if "tuning points done" not in log:
        raise RuntimeError(f"{folder}: ngspice stopped before the last point")
    return {(code, value): read_frequency(folder / f"point{index}.txt") for index, value in enumerate(vctrls)}


# points measured in this process, by bench folder, so that a point asked for again in one testbench
# run is not run again; nothing is kept between runs
_measured = {}
_measuring = threading.Lock()


def measure(setup, points, workers=2):
    """Frequency in Hz of each (code, vctrl) point, one ngspice run a code, workers at once.

    A point that this bench run has measured already is taken from that run.
    """
    if workers < 1:
        raise ValueError(f"workers must be at least 1, got {workers}")
    with _measuring:
        known = dict(_measured.get(Path(setup.folder), {})) if setup is not None else {}
    groups = {}
    for code, value in points:
        if int(code) != code:
            raise ValueError(f"band code {code} is not a whole number")
        if (int(code), value) in known:
            continue
        groups.setdefault(int(code), [])
        if value not in groups[int(code)]:
            groups[int(code)].append(value)
    if not groups and not points:
        raise ValueError("no points to measure")
    surface = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = [pool.submit(run_code, setup, code, values) for code, values in sorted(groups.items())]
        for job in pending:
            surface.update(job.result())
    if setup is not None:
        with _measuring:
            _measured.setdefault(Path(setup.folder), {}).update(surface)
    surface.update({(int(code), value): known[(int(code), value)] for code, value in points
                    if (int(code), value) in known})
    return surface


def predict(curve, code):
    """Frequency of code at vmid from measured {code: Hz}, with 1/f^2 linear in code between them.

    The bank adds nearly equal units of capacitance, so 1/f^2 is close to a line in the code. Codes
    outside the measured ones are extrapolated from the two nearest.
    """
    codes = np.array(sorted(curve))
    if codes.size < 2:
        raise ValueError(f"the bank curve needs two codes, got {codes.size}")
    values = np.array([curve[key] for key in codes]) ** -2.0
    upper = int(np.clip(np.searchsorted(codes, code), 1, codes.size - 1))
    low, high = upper - 1, upper
    value = values[low] + (values[high] - values[low]) * (code - codes[low]) / (codes[high] - codes[low])
    if value <= 0:
        raise ValueError(f"the bank curve extrapolates to no frequency at code {code}")
    return float(value ** -0.5)


def choose(curve, frequency):
    """The logic's band for frequency, and the code at vmid that must still be measured to settle it.

    The logic's binary search and nearer-neighbour step pick the code whose vmid frequency lies
    nearest. That is the curve's nearest code once it is measured, and its neighbour on the far
    side of frequency is measured too unless frequency lies well inside its own half step.
    """
    code = min(range(CODES), key=lambda key: abs(predict(curve, key) - frequency))
    if code not in curve:
        return code, code
    # code 31 tunes lowest
    neighbour = code + 1 if curve[code] >= frequency else code - 1
    if not 0 <= neighbour < CODES or neighbour in curve:
        return code, None
    step = abs(curve[code] - predict(curve, neighbour))
    if abs(frequency - curve[code]) < CLEAR * step:
        return code, None
    return code, neighbour


def bands(setup, frequencies, vmid, workers=2):
    """Band code of each frequency, and the measured {code: Hz} at vmid that settled them."""
    surface = measure(setup, [(code, vmid) for code in CURVE_CODES], workers)
    curve = {code: surface[(code, vmid)] for code in CURVE_CODES}
    for _ in range(CODES):
        wanted = {choose(curve, frequency)[1] for frequency in frequencies} - {None}
        if not wanted:
            return [choose(curve, frequency)[0] for frequency in frequencies], curve
        found = measure(setup, [(code, vmid) for code in sorted(wanted)], workers)
        curve.update({code: found[(code, vmid)] for code in wanted})
    raise RuntimeError(f"the band choice did not settle after {CODES} rounds")


def first_point(found, frequency, vmid):
    """vctrl at which the code's vmid frequency found and KVCO_GUESS put frequency, or None near vmid."""
    guess = round(vmid + (frequency - found) / KVCO_GUESS, 4)
    return None if abs(guess - vmid) < SPAN / 2 else guess


def estimate(points, frequency):
    """vctrl of frequency on the line through the two points nearest it, or from KVCO_GUESS with one."""
    nearest = sorted(points, key=lambda point: abs(point[1] - frequency))[:2]
    if len(nearest) == 1:
        return nearest[0][0] + (frequency - nearest[0][1]) / KVCO_GUESS
    (v0, f0), (v1, f1) = nearest
    return v0 + (frequency - f0) * (v1 - v0) / (f1 - f0)


def slope(points, at):
    """Slope at vctrl at of the parabola through the three (vctrl, Hz) points nearest it."""
    nearest = sorted(points, key=lambda point: abs(point[0] - at))[:3]
    if len({v for v, _ in nearest}) < 3:
        raise ValueError(f"{len(nearest)} distinct points near {at:.4f} V, a parabola needs 3")
    curve = np.polyfit([v - at for v, _ in nearest], [f for _, f in nearest], 2)
    return float(curve[1])


def code_points(surface, code):
    return sorted((v, f) for (key, v), f in surface.items() if key == code)


def operating_points(setup, frequencies, workers=2, verify=False):
    """(code, vctrl, error, Kvco, points) at which the loaded tank runs at each frequency.

    The band is the logic's choice at vdd/2 (bands). One point of that code where KVCO_GUESS puts
    the frequency, and two more SPAN either side of where the line through it and vdd/2 puts it,
    give a parabola whose root is the vctrl and whose slope there is Kvco. With verify, each root
    is measured until the tank is within 0.2 MHz of its frequency, at most three times, and error
    is that reading's offset. Without it, error is None.
    """
    middle = round(setup.vdd / 2, 6)
    codes, curve = bands(setup, frequencies, middle, workers)
    surface = {(code, middle): found for code, found in curve.items()}
    # each frequency's own vctrl points, which stay apart where two frequencies share a code
    own = [[middle] for _ in frequencies]
    first = [first_point(curve[code], frequency, middle) for code, frequency in zip(codes, frequencies)]
    wanted = [(code, value) for code, value in zip(codes, first) if value is not None]
    if wanted:
        surface.update(measure(setup, wanted, workers))
    for values, value in zip(own, first):
        if value is not None:
            values.append(value)

    # the slope comes from three points close around the root, because the varactor's slope changes
    # by a quarter over 0.1 V, so a parabola that also takes vdd/2 misreads it by a few percent
    for code, frequency, values in zip(codes, frequencies, own):
        centre = estimate([(v, surface[(code, v)]) for v in values], frequency)
        values += [round(centre + side * SPAN, 4) for side in (-1, 1)]
    surface.update(measure(setup, [(code, v) for code, values in zip(codes, own) for v in values[-2:]], workers))

    results = []
    for code, frequency, values in zip(codes, frequencies, own):
        def nearest(at):
            return {(code, v): surface[(code, v)] for v in sorted(set(values), key=lambda v: abs(v - at))[:3]}

        solved = round(vctrl(nearest((values[-2] + values[-1]) / 2), code, frequency), 5)
        error = None
        if verify:
            for _ in range(3):
                surface.update(measure(setup, [(code, solved)], workers))
                values.append(solved)
                error = surface[(code, solved)] - frequency
                if abs(error) < 0.2e6:
                    break
                solved = round(vctrl(nearest(solved), code, frequency), 5)
            else:
                raise RuntimeError(f"band {code} stays {error / 1e6:.2f} MHz off {frequency / 1e9:.4f} GHz at "
                                   f"vctrl {solved:.5f} V")
        print(f"tuning points of the loaded tank for {frequency / 1e9:.4f} GHz (code, vctrl V, GHz): "
              + "; ".join(f"{key} {v:.4f} {f / 1e9:.5f}" for (key, v), f in sorted(surface.items())
                          if key == code or v == middle))
        kvco = slope([(v, f) for (_, v), f in nearest(solved).items()], solved)
        results.append((code, solved, error, kvco, code_points(surface, code)))
    return results


def vctrl(surface, code, frequency):
    """vctrl that puts code on frequency, from a parabola through that code's points.

    The root must lie within the measured vctrl span, because the parabola is not trusted outside it.
    """
    points = sorted((value, found) for (key, value), found in surface.items() if key == code)
    if len(points) < 3:
        raise ValueError(f"code {code} has {len(points)} points, a parabola needs 3")
    v = np.array([value for value, _ in points])
    f = np.array([found for _, found in points])
    centre = float(np.mean(v))
    curve = np.polyfit(v - centre, f - frequency, 2)
    roots = np.roots(curve)
    inside = [float(root.real) + centre for root in roots
              if abs(root.imag) < 1e-9 and v[0] - 1e-9 <= root.real + centre <= v[-1] + 1e-9]
    if not inside:
        raise ValueError(f"code {code} does not reach {frequency / 1e9:.6f} GHz between "
                         f"{v[0]:.4f} and {v[-1]:.4f} V")
    if len(inside) > 1:
        raise ValueError(f"code {code} reaches {frequency / 1e9:.6f} GHz twice between "
                         f"{v[0]:.4f} and {v[-1]:.4f} V, so it does not tune monotonically")
    return inside[0]


def operating_point(setup, frequency, workers=2):
    """Band code, vctrl, error and Kvco at which the loaded tank runs within 0.2 MHz of frequency."""
    return operating_points(setup, [frequency], workers, verify=True)[0]

