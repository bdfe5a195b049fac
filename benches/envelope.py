"""Envelope detection on the loaded tank, read by gated tests as the logic reads it."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from benches import loopdeck
from lastide import cpu, edges, envelope, spice, waveform
from model import fit, gamma, tuning

FREF = 250e6
TREF = 1 / FREF
RATIO = 32
FIRST_EDGE = 1e-9
TMAX = 2.5e-12
CODES = 64
SPAN = 30e-12

# test timing against each reference edge at the source
# The logic drops clear and raises inj_en on the same logic clock edge, one reference period before
# the first gated edge, so both change 3 ns ahead here. inj_en raised after the comparator's release
# moves env by about 1 mV before the pulse and sets every cold flag at tt. clear rises just after
# the previous test's flag read.
CODE_LEAD = 2.0e-9
CLEAR_RISE = 4.4e-9
CLEAR_FALL = 3.0e-9
INJECT_LEAD = CLEAR_FALL
INJECT_TAIL = 1.0e-9
# The flag is read as latched if it rose at any time up to FLAG_READ after the test's edge. Tests
# are spaced so that the next clear rises only after that, because the clear's own reset step on
# the amplifier can set the flag again before the release chain resets it.
FLAG_READ = 3.5e-9
SPACING = int(np.ceil((FLAG_READ + CLEAR_RISE) / TREF))
DIP_END = 1.45e-9
START_CLEAR = 3e-9
FIRST_TEST = 3
# inj_en toggled with no reference edge inside, before the first test
TOGGLE = (6.0e-9, 8.0e-9)
LOCK_ON = 3e-9
# centre pulses before the first in-lock test
LOCK_LEAD = 2
# every code within FINE of the centre, and every fourth code beyond as the coarse pass steps
FINE = 7
PROBE_CODES = (16, 48)
PROBE_ATTEMPTS = 3
FREQUENCY_LIMIT = 0.2e6

# Dips are read from the amplifier's level when the decision stage's reset releases, because that
# is the level the comparator holds, and the amplifier still drifts between then and the pulse.
RELEASE = "v(xcomp.r3)"
LEVEL_SPAN = 30e-12
BEFORE_PULSE = 0.05e-9
FLOOR = 0.5e-3
# single-ended source impedance of the tank node for the replays, half the 250 ohm differential Rp
SOURCE_OHMS = 125.0
SEEDS = tuple(range(11, 21))
# The offset and the mismatch windows come from a ladder of graded dips on a few quiet cold tests,
# replayed from a segment of the cold run. The chain settles from the segment's start for SETTLE
# before the first rung's clear, because env starts from its operating point and the AC-coupled
# amplifier follows env's droop.
LADDER_RUNGS = 5
LADDER_SPAN = (0.6, 1.4)
SETTLE = 8e-9

DIVIDER_LINES = ("xiq ", "xdiv ", "xc2c ", "xdiv4 ", "cw_ip ", "cw_in ", "cload_ip ", "cload_in ", "cload_qp ",
                 "cload_qn ")
PAIR = gamma.CURRENTS
BASES = ("@q.xenv.xqp.qnpn13g2[ib]", "@q.xenv.xqn.qnpn13g2[ib]")
PROBES = ("v(env)", "v(vth)", "v(xcomp.amp)", "v(flag)", RELEASE)
SAVED = ("v(tp)", "v(tn)", "v(refc)", *PROBES, *PAIR, *BASES)
CHAIN_CELLS = ("envelope_detector", "threshold", "comparator")


def edge(index):
    return FIRST_EDGE + index * TREF


def pwl(points):
    return " ".join(f"{moment:.6e} {value:.4g}" for moment, value in points)


def inverted_pwl(changes, vdd, first):
    """PWL of a kit inverter's input, whose output starts at first and takes each (time, level) in turn."""
    points = [(0.0, 0.0 if first else vdd)]
    for moment, level in changes:
        points += [(moment, points[-1][1]), (moment + 50e-12, 0.0 if level else vdd)]
    return pwl(points)


@dataclass
class Schedule:
    """Control changes of one tank run and the tests it makes."""

    stop: float
    codes: list
    inject: list = field(default_factory=list)
    clear: list = field(default_factory=list)
    tests: list = field(default_factory=list)
    injected_from: float | None = None


def test_lines(schedule, index, code, gated, centre=None):
    moment = edge(index)
    schedule.codes.append((moment - CODE_LEAD, code))
    if centre is not None:
        schedule.codes.append((moment + INJECT_TAIL, centre))
    schedule.clear += [(moment - CLEAR_RISE, True), (moment - CLEAR_FALL, False)]
    if gated:
        schedule.inject += [(moment - INJECT_LEAD, True), (moment + INJECT_TAIL, False)]
    schedule.tests.append((index, code))


def cold_schedule(codes, toggle=True):
    schedule = Schedule(edge(FIRST_TEST + SPACING * (len(codes) - 1)) + FLAG_READ + 0.05e-9, [(0.0, codes[0])],
                        clear=[(START_CLEAR, False)])
    if toggle:
        schedule.inject += [(TOGGLE[0], True), (TOGGLE[1], False)]
    for offset, code in enumerate(codes):
        test_lines(schedule, FIRST_TEST + SPACING * offset, code, True)
    schedule.codes = schedule.codes[1:] if schedule.codes[1][1] == codes[0] else schedule.codes
    return schedule


def lock_schedule(centre, codes):
    spacing = max(SPACING, 2)
    last = FIRST_TEST + LOCK_LEAD + spacing * (len(codes) - 1)
    schedule = Schedule(edge(last) + FLAG_READ + 0.05e-9, [(0.0, centre)], clear=[(START_CLEAR, False)],
                        injected_from=LOCK_ON)
    schedule.inject = [(LOCK_ON, True)]
    for offset, code in enumerate(codes):
        test_lines(schedule, FIRST_TEST + LOCK_LEAD + spacing * offset, code, False, centre)
    return schedule


def code_sources(codes, vdd):
    lines = []
    for bit in range(6):
        lines.append(loopdeck.code_pin(f"d{bit}", [(moment, code >> bit & 1) for moment, code in codes], vdd))
    return "".join(lines)


def substitute(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"benches/tank.inc does not hold '{old}' exactly once")
    return text.replace(old, new)


def tank_text(schedule, vdd):
    """benches/tank.inc with inj_en, clear and the delay code driven by the schedule, without the divider chain."""
    text = (spice.ROOT / "benches" / "tank.inc").read_text()
    # The divider chain behind the output buffer is left out: it costs half of the deck's CPU and moves
    # the tank by -0.002 % in frequency and +0.099 % in amplitude (one comparison run at tt, band 15).
    kept = [line for line in text.splitlines() if not line.startswith(DIVIDER_LINES)]
    if len(text.splitlines()) - len(kept) != len(DIVIDER_LINES):
        raise ValueError("benches/tank.inc does not hold the divider chain's lines as expected")
    text = "\n".join(kept) + "\n"
    text = substitute(text, gamma.INJECTION_OFF,
                      f"vinj_in inj_in 0 pwl({inverted_pwl(schedule.inject, vdd, False)})")
    text = substitute(text, "vclear_in clear_in 0 {vdd}",
                      f"vclear_in clear_in 0 pwl({inverted_pwl(schedule.clear, vdd, True)})")
    delay = re.findall(r"^xdelay .*$", text, re.M)
    if len(delay) != 1:
        raise ValueError("benches/tank.inc does not hold one xdelay line")
    fields = delay[0].split(";")[0].split()
    if len(fields) != 16 or fields[-1] != "delay_line":
        raise ValueError(f"the xdelay line has an unexpected form: {delay[0]!r}")
    fields[5:11] = [f"d{bit}" for bit in range(6)]
    text = text.replace(delay[0], " ".join(fields) + "\n" + code_sources(schedule.codes, vdd))
    return text


def tank_deck(band, vctrl, vdd, schedule, nodeset, title):
    return tuning.kicked_deck(f"lastide envelope, {title}",
                              "* benches/tank.inc with inj_en, clear and the delay code switched",
                              tank_text(schedule, vdd), band, vctrl, vdd, nodeset, SAVED, TMAX, schedule.stop,
                              "tank.txt", "envelope run done")


def check_probes(netlist):
    """The chain's cells must hold the probed nodes, or the bench would read nothing."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt comparator\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise RuntimeError(f"{netlist} holds no comparator cell")
    if not re.search(r"\bamp\b", body.group(1)):
        raise RuntimeError("the comparator has no node amp, so v(xcomp.amp) can't be probed; the bench needs "
                           "the AC-coupled amplifier's output named amp")
    if not re.search(r"\br3\b", body.group(1)):
        raise RuntimeError("the comparator has no node r3, so the decision stage's release can't be found; the "
                           "bench needs the decision stage's reset named r3")


# runs

@dataclass
class Record:
    """Waveforms of one tank run."""

    t: np.ndarray
    columns: dict
    schedule: Schedule
    folder: Path
    cpu: float
    points: int

    def __getitem__(self, name):
        if name not in self.columns:
            raise ValueError(f"{self.folder}: the run wrote no {name} column")
        return self.columns[name]

    @property
    def tank(self):
        return self["v(tp)"] - self["v(tn)"]

    @property
    def current(self):
        return sum(self[name] for name in PAIR)


def simulate(setup, band, vctrl, schedule, name, nodeset):
    folder = Path(setup.folder) / name
    log = spice.run(tank_deck(band, vctrl, setup.vdd, schedule, nodeset, name), folder, setup.header,
                    setup.netlist)
    if "envelope run done" not in log:
        raise RuntimeError(f"{folder}: ngspice stopped before writing the run")
    t, columns = waveform.read_wrdata(folder / "tank.txt")
    points, seconds = gamma.cost(log)
    record = Record(t, columns, schedule, folder, seconds, points)
    for name in SAVED:
        record[name]
    return record


# measurements of one run

@dataclass
class Test:
    code: int
    edge: float
    centroid: float
    error: float
    flag: bool
    env_dip: float
    amp_dip: float
    env_level: float
    amp_level: float
    amp_drift: float = 0.0
    early: bool = False


def tank_crossings(record):
    return edges.crossings(record.t, record.tank, 0.0, "both")


def read_tests(record, vdd):
    """Each test's measured timing error, flag and dips at env and at the amplifier's output."""
    crossings = tank_crossings(record)
    tests = []
    for index, code in record.schedule.tests:
        moment = edge(index)
        inside = (record.t >= moment) & (record.t < moment + TREF / 2)
        idle = np.median(record.current[(record.t >= moment - TREF / 2) & (record.t < moment)])
        peak = float(np.max(record.current[inside]) - idle)
        if peak < FLOOR:
            raise ValueError(f"{record.folder}: no pulse after the edge at {moment * 1e9:.2f} ns "
                             f"({peak * 1e3:.3f} mA above idle, a pulse gives several mA)")
        centre = float(fit.centroids(record.t, record.current, [moment, moment + TREF / 2], moment,
                                     moment + TREF / 2)[0])
        near = crossings[(crossings > moment - 2e-9) & (crossings < moment + 2e-9)]
        period = 2 * float(np.median(np.diff(near)))
        error = float(fit.misalignment([centre], crossings, period)[0] * period)
        tests.append(readout(record, Test(code, moment, centre, error, False, 0.0, 0.0, 0.0, 0.0), vdd))
    return tests


def readout(record, test, vdd):
    """The test's flag, and its dips and levels at env and the amplifier's output, from record."""
    before = test.centroid - BEFORE_PULSE
    released = envelope.release_time(record.t, record[RELEASE], test.edge - CLEAR_RISE, before, vdd)
    level = (released - LEVEL_SPAN, released)
    read = (test.centroid, test.edge + DIP_END)
    # a flag set between the release and the pulse is read as set, as the logic reads it
    early = envelope.latched(record.t, record["v(flag)"], released, before, vdd)
    inside = (record.t >= level[0]) & (record.t <= level[1])
    return Test(
        test.code, test.edge, test.centroid, test.error,
        envelope.latched(record.t, record["v(flag)"], released, test.edge + FLAG_READ, vdd),
        envelope.dip(record.t, record["v(env)"], level, read),
        envelope.dip(record.t, record["v(xcomp.amp)"], level, read),
        float(np.mean(record["v(env)"][inside])),
        float(np.mean(record["v(xcomp.amp)"][inside])),
        float(np.mean(record["v(xcomp.amp)"][inside]) - np.interp(before, record.t, record["v(xcomp.amp)"])),
        early,
    )


@dataclass
class Probe:
    """Where the probe run puts the tank's crossings and each code's pulse."""

    start: float
    half: float
    offset: float
    step: float
    swing: float

    def delay(self, code):
        return self.offset + self.step * code


def probe(record):
    """Phase line of the tank before the first pulse, and the pulse delay against the code."""
    crossings = tank_crossings(record)
    crossings = crossings[(crossings > TOGGLE[0]) & (crossings < edge(FIRST_TEST))]
    start, half = envelope.crossing_line(crossings)
    (first, code_a), (second, code_b) = record.schedule.tests
    for index in (first, second):
        inside = (record.t >= edge(index)) & (record.t < edge(index) + TREF / 2)
        idle = np.median(record.current[(record.t >= edge(index) - TREF / 2) & (record.t < edge(index))])
        peak = float(np.max(record.current[inside]) - idle)
        if peak < FLOOR:
            raise ValueError(f"{record.folder}: the gated test at {edge(index) * 1e9:.2f} ns makes no pulse, the "
                             f"injection current peaks {peak * 1e3:.3f} mA above idle with inj_en raised "
                             f"{INJECT_LEAD * 1e9:.1f} ns before the reference edge")
    centres = [float(fit.centroids(record.t, record.current, [edge(index), edge(index) + TREF / 2], edge(index),
                                   edge(index) + TREF / 2)[0]) - edge(index) for index in (first, second)]
    step = (centres[1] - centres[0]) / (code_b - code_a)
    if step <= 0:
        raise ValueError(f"the pulse moves {step * 1e12:.2f} ps a code, the delay line does not delay")
    quiet = (record.t > TOGGLE[0]) & (record.t < edge(FIRST_TEST))
    swing = float(np.max(np.abs(record.tank[quiet])))
    return Probe(start, half, centres[0] - step * code_a, step, swing)


def plan(found):
    """Centre code and the codes of both reads, nearest to each grid point of the in-lock read."""
    count = int(np.ceil(SPAN / found.step))
    allowed = range(count, CODES - count)
    if not allowed:
        raise ValueError(f"the delay step of {found.step * 1e12:.2f} ps does not cover +-30 ps within the range")
    lock_edge = edge(FIRST_TEST)
    centre = min(allowed, key=lambda code: (abs(envelope.error_to_line(lock_edge + found.delay(code), found.start,
                                                                       found.half)), abs(code - CODES // 2)))
    lead = envelope.error_to_line(lock_edge + found.delay(centre), found.start, found.half)
    order = [offset for offset in envelope.alternate(count)
             if abs(offset) <= FINE or (abs(offset) - FINE) % 4 == 0]
    lock_codes = [centre + offset for offset in order]
    cold_codes = []
    for slot, offset in enumerate(order):
        # near codes only, because a code half a tank period away lands on the other crossing's window
        target = lead + offset * found.step
        near = range(max(centre + offset - 3, 0), min(centre + offset + 4, CODES))
        cold_codes.append(envelope.choose_code(found.delay, edge(FIRST_TEST + slot), found.start, found.half,
                                               target, near))
    return centre, lock_codes, cold_codes


def sorted_tests(tests):
    ordered = sorted(tests, key=lambda test: test.error)
    errors = [test.error for test in ordered]
    if len(set(errors)) != len(errors):
        raise ValueError("two tests read the same timing error")
    return ordered


def print_read(name, tests, step):
    print(f"{name} read: code, timing error ps (measured, pulse current centroid against the nearest tank "
          "crossing), error in delay steps, flag, env dip mV, amp dip mV, amp fall from the decision stage's release "
          "to the pulse mV; dips are read from the level at the release")
    for test in sorted_tests(tests):
        flag = "early" if test.early else ("set  " if test.flag else "quiet")
        print(f"  {test.code:2d} {test.error * 1e12:+7.2f} {test.error / step:+6.2f} {flag} "
              f"{test.env_dip * 1e3:7.3f} {test.amp_dip * 1e3:8.3f} {test.amp_drift * 1e3:7.3f}")
    early = sum(test.early for test in tests)
    if early:
        print(f"  {early} of {len(tests)} flags set before the pulse, on the amplifier's fall after the release alone")


# replay of the recorded tank into the chain

def chain_lines(vdd):
    """The chain's instance lines as benches/tank.inc holds them, with the bias block and controls."""
    text = (spice.ROOT / "benches" / "tank.inc").read_text()
    logical = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        elif line.strip():
            logical.append(line)
    wanted = [line for line in logical if line.startswith("x") and
              (line.split()[-1] in CHAIN_CELLS + ("bias",) or line.startswith("xflag_input"))]
    names = {line.split()[-1] for line in wanted}
    if not set(CHAIN_CELLS) <= names:
        raise ValueError(f"benches/tank.inc lacks a chain instance: found {sorted(names)}")
    return wanted


def replay_deck(record, vdd, clear, title, dips=None):
    """The chain and bias block driven by the recorded tank through SOURCE_OHMS a side.

    Each source is the recorded node voltage plus the chain's recorded input current times the
    resistance, so the nominal chain sees its recorded node. dips, where given, scales the tank's
    swing about its common mode by (1 - depth * shape) from each time on.
    """
    t = record.t
    sides = []
    for node, base in (("tp", BASES[0]), ("tn", BASES[1])):
        sides.append(envelope.thevenin(record[f"v({node})"], record[base], SOURCE_OHMS))
    if dips is not None:
        common = (sides[0] + sides[1]) / 2
        scale = 1 - dips
        sides = [common + (side - common) * scale for side in sides]
    lines = [f"lastide envelope replay, {title}", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvddb vddb 0 {vdd}",
             "ven_in en_in 0 0", "xen_driver en en_in vddb 0 sg13g2_inv_2",
             "vdet_in det_in 0 0", "xdet_driver det_en det_in vddb 0 sg13g2_inv_2",
             f"vclear_in clear_in 0 pwl({inverted_pwl(clear, vdd, True)})",
             "xclear_driver clear clear_in vddb 0 sg13g2_inv_2",
             "xpump_input ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=2u m=4"]
    # a file source sets no breakpoint at each sample, where a PWL source would set thousands
    table = "\n".join(f"{moment:.6e} {p:.6f} {n:.6f}" for moment, p, n in zip(t, *sides))
    lines += ["* the recorded tank, less the chain's recorded input current through the source resistance",
              "asource %v([source_tp source_tn]) recorded",
              ".model recorded filesource (file=\"tank_source.txt\" amploffset=[0 0] amplscale=[1 1] "
              "timeoffset=0 timescale=1 timerelative=false amplstep=false)",
              f"rsource_tp source_tp tp {SOURCE_OHMS:g}", f"rsource_tn source_tn tn {SOURCE_OHMS:g}"]
    lines += chain_lines(vdd)
    lines += ["* the bias outputs of the blocks left out, each into a diode as their inputs are"]
    for output in ("ib_vco", "ib_outbuf", "ib_iq", "ib_div", "ib_c2c", "ib_delay", "ib_ref", "ib_pulse"):
        lines.append(f"xload_{output} {output} {output} 0 0 sg13_lv_nmos w=2u l=0.5u")
    saved = " ".join(PROBES)
    lines += [".option method=trap gmin=1e-11 itl1=500", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {saved}", f"tran {TMAX:.2e} {t[-1]:.4e} 0 {TMAX:.2e}", f"wrdata chain.txt {saved}",
              "rusage all", "echo \"replay done\"", ".endc", ".end"]
    return "\n".join(lines) + "\n", table + "\n"


def mismatch_header(header, seed):
    """The corner header with the kit's mismatch sections of MOS, HBT, resistors and capacitors."""
    text = Path(header).read_text()
    out = []
    for line in text.splitlines():
        match = re.match(r"^\.lib\s+(\S+/corner(MOSlv|MOShv|HBT|RES|CAP)\.lib)\s+(\S+)\s*$", line, re.I)
        if match:
            line = f".lib {match.group(1)} {match.group(3)}_mismatch"
        elif re.match(r"^\.option\s+seed=", line, re.I):
            continue
        out.append(line)
    if not any("_mismatch" in line for line in out):
        raise ValueError(f"{header} names no corner library to take the mismatch sections of")
    out.append(f".option seed={seed}")
    return "\n".join(out) + "\n"


def replay(setup, record, name, clear, seed=None, dips=None):
    folder = Path(setup.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = setup.header
    if seed is not None:
        header = folder / "mismatch.spice"
        header.write_text(mismatch_header(setup.header, seed))
    deck, table = replay_deck(record, setup.vdd, clear, name, dips)
    (folder / "tank_source.txt").write_text(table)
    log = spice.run(deck, folder, header, setup.netlist)
    if "replay done" not in log:
        raise RuntimeError(f"{folder}: ngspice stopped before writing the replay")
    t, columns = waveform.read_wrdata(folder / "chain.txt")
    points, seconds = gamma.cost(log)
    replayed = Record(t, {**record.columns, **columns, "t": t}, record.schedule, folder, seconds, points)
    # the tank columns stay on the recorded time base, so they are resampled onto the replay's
    for key in record.columns:
        if key not in columns:
            replayed.columns[key] = np.interp(t, record.t, record.columns[key])
    return replayed


def ladder(record, tests, depths, shape_from=None):
    """Dip shape of the deepest test, moved onto each test's pulse at the given depths."""
    deepest = max(shape_from or tests, key=lambda test: test.env_dip)
    times, peaks = half_cycle_peaks(record.t, record.tank)
    before = peaks[(times > deepest.centroid - 0.4e-9) & (times < deepest.centroid - 0.05e-9)]
    if before.size < 2:
        raise ValueError("too few tank peaks before the deepest test to shape its dip")
    after = (times > deepest.centroid) & (times < deepest.edge + DIP_END)
    relative = 1 - peaks[after] / np.mean(before)
    lag = times[after] - deepest.centroid
    if relative.size < 4 or relative.max() <= 0:
        raise ValueError("the deepest test leaves no dip in the tank's peaks")
    shape = np.concatenate([[0.0], relative / relative.max(), [0.0]])
    lag = np.concatenate([[-0.02e-9], lag, [lag[-1] + 0.5e-9]])
    dips = np.zeros_like(record.t)
    for test, depth in zip(tests, depths):
        dips += depth * np.interp(record.t - test.centroid, lag, shape, left=0.0, right=0.0)
    return dips, float(relative.max())


def half_cycle_peaks(t, v):
    index = np.searchsorted(t, edges.crossings(t, v, 0.0))
    times, values = [], []
    for low, high in zip(index[:-1], index[1:]):
        if high > low + 1:
            top = low + int(np.argmax(np.abs(v[low:high])))
            times.append(t[top])
            values.append(abs(v[top]))
    return np.array(times), np.array(values)


@dataclass
class Ladder:
    """Graded dips put on consecutive quiet tests of the cold run, replayed from a short segment of it."""

    record: Record
    dips: np.ndarray
    rungs: list
    clear: list


def segment(record, tests, clear, start, stop):
    """The record from start to stop on a time base from zero, with its tests and clear changes moved alike."""
    keep = (record.t >= start) & (record.t <= stop)
    columns = {name: values[keep] for name, values in record.columns.items()}
    moved = Record(record.t[keep] - start, columns, record.schedule, record.folder, record.cpu, record.points)
    tests = [replace(test, edge=test.edge - start, centroid=test.centroid - start) for test in tests]
    changes = [(moment - start, level) for moment, level in clear if start < moment <= stop]
    return moved, tests, changes


def make_ladder(cold, tests, depth):
    """Rungs from LADDER_SPAN of depth on the first LADDER_RUNGS cold tests in a row that stay quiet."""
    timed = sorted(tests, key=lambda test: test.edge)
    for first in range(len(timed) - LADDER_RUNGS + 1):
        chosen = timed[first:first + LADDER_RUNGS]
        if not any(test.flag for test in chosen):
            break
    else:
        raise ValueError(f"the cold read holds no {LADDER_RUNGS} quiet tests in a row for the ladder")
    deepest = max(tests, key=lambda test: test.amp_dip)
    _, relative = ladder(cold, tests, np.zeros(len(tests)))
    per_unit = deepest.amp_dip / relative
    targets = depth * np.linspace(*LADDER_SPAN, LADDER_RUNGS)
    depths = [max(target - test.amp_dip, 0.0) / per_unit for target, test in zip(targets, chosen)]
    dips, _ = ladder(cold, chosen, depths, tests)
    start = chosen[0].edge - CLEAR_RISE - SETTLE
    stop = chosen[-1].edge + FLAG_READ + 0.05e-9
    record, rungs, clear = segment(cold, chosen, cold.schedule.clear, start, stop)
    return Ladder(record, dips[(cold.t >= start) & (cold.t <= stop)], rungs, clear)


def read_replay(replayed, tests, vdd):
    return [readout(replayed, test, vdd) for test in tests]


def main(argv=None):
    parser = argparse.ArgumentParser(description="envelope detection on the loaded tank at one condition")
    parser.add_argument("--corner", help="hand runs only; signoff sets the corner")
    parser.add_argument("--out", help="run folder of a hand run (default build/envelope/CORNER)")
    parser.add_argument("--mismatch", choices=("auto", "on", "off"), default="auto",
                        help="the ten seeded mismatch replays (auto: at tt and 27 C only)")
    parser.add_argument("--draws", type=int, default=len(SEEDS), help="mismatch draws of the offset sigma")
    args = parser.parse_args(argv)
    started = time.process_time()
    setup = loopdeck.setup("envelope", args.corner, (), args.out)
    spice.share = spice.Share()
    failed = False
    try:
        check_probes(setup.netlist)
        band, vctrl, error, kvco, _ = tuning.operating_point(setup, RATIO * FREF)
        print(f"operating point: band {band}, vctrl {vctrl:.5f} V, loaded tank {error / 1e6:+.3f} MHz from "
              f"{RATIO * FREF / 1e9:.3f} GHz, Kvco {kvco / 1e6:.0f} MHz/V (the logic's band rule and the vctrl "
              "solve of model/tuning.py on benches/tank.inc)")
        nodeset = tuning.guess(setup)

        # the tank runs off its solved frequency once the varactor gate's hold ends, so vctrl is
        # corrected on the probe run's own frequency before the pulses
        for attempt in range(PROBE_ATTEMPTS):
            probed = simulate(setup, band, vctrl, cold_schedule(list(PROBE_CODES), toggle=False),
                              f"probe{attempt}", nodeset)
            found = probe(probed)
            offset = 1 / (2 * found.half) - RATIO * FREF
            print(f"probe run {attempt}: vctrl {vctrl:.5f} V, tank {offset / 1e6:+.3f} MHz from "
                  f"{RATIO * FREF / 1e9:.3f} GHz between the gate hold and the first pulse")
            if abs(offset) < FREQUENCY_LIMIT:
                break
            vctrl = round(vctrl - offset / kvco, 5)
        else:
            raise RuntimeError(f"the tank stays {offset / 1e6:+.3f} MHz off after {PROBE_ATTEMPTS} probe runs")
        print(f"probe run: tank {1 / (2 * found.half) / 1e9:.5f} GHz before the first pulse, swing "
              f"{found.swing:.4f} V differential peak, pulse {found.offset * 1e12:.1f} ps after the source edge "
              f"at code 0, delay step {found.step * 1e12:.3f} ps a code (codes {PROBE_CODES[0]} and "
              f"{PROBE_CODES[1]})")
        centre, lock_codes, cold_codes = plan(found)
        print(f"plan: in-lock centre code {centre}; cold codes in order {cold_codes}; in-lock codes in order "
              f"{lock_codes}")

        with ThreadPoolExecutor(max_workers=2) as pool:
            cold_job = pool.submit(simulate, setup, band, vctrl, cold_schedule(cold_codes), "cold", nodeset)
            lock_job = pool.submit(simulate, setup, band, vctrl, lock_schedule(centre, lock_codes), "lock",
                                   nodeset)
            cold, lock = cold_job.result(), lock_job.result()
        for record in (probed, cold, lock):
            print(f"run {record.folder.name}: {record.schedule.stop * 1e9:.1f} ns, {record.points} time points, "
                  f"{record.cpu:.0f} cpu s")
        report(setup, probed, cold, lock, found, centre, args)
    except (RuntimeError, ValueError) as failure:
        print(f"envelope bench failed: {failure}")
        failed = True
    print(cpu.command(started))
    return 1 if failed else 0


def mismatch_wanted(setup, choice):
    if choice != "auto":
        return choice == "on"
    header = Path(setup.header).read_text()
    return setup.corner == "tt" and re.search(r"^\.temp\s+27\b", header, re.M) is not None


def inj_en_step(cold, probed):
    """env's and the amplifier's move from the toggle with no edge inside it, against the probe run without it."""
    end_env = edge(FIRST_TEST) - 0.1e-9
    end_amp = edge(FIRST_TEST) - CLEAR_RISE
    env_step = envelope.largest_change(cold.t, cold["v(env)"], probed.t, probed["v(env)"], TOGGLE[0], end_env)
    amp_step = envelope.largest_change(cold.t, cold["v(xcomp.amp)"], probed.t, probed["v(xcomp.amp)"],
                                       TOGGLE[0], end_amp)
    times, peaks = half_cycle_peaks(cold.t, cold.tank)
    base_times, base_peaks = half_cycle_peaks(probed.t, probed.tank)
    late = (times > end_env - 1e-9) & (times < end_env)
    base_late = (base_times > end_env - 1e-9) & (base_times < end_env)
    amplitude = float(np.mean(peaks[late]) / np.mean(base_peaks[base_late]) - 1)
    crossings = tank_crossings(cold)
    base = tank_crossings(probed)
    late = crossings[(crossings > end_env - 1e-9) & (crossings < end_env)]
    phase = float(np.median([value - base[np.argmin(np.abs(base - value))] for value in late]))
    return env_step, amp_step, amplitude, phase


def window_of(tests):
    ordered = sorted_tests(tests)
    first, last, width, centre = envelope.quiet_window([test.error for test in ordered],
                                                       [test.flag for test in ordered])
    return ordered, first, last, width, centre


def report(setup, probed, cold, lock, found, centre, args):
    vdd = setup.vdd
    lock_tests = read_tests(lock, vdd)
    lock_ordered = sorted_tests(lock_tests)
    by_code = sorted(lock_tests, key=lambda test: test.code)
    # errors wrap at a quarter of the tank period, so they are unwrapped along the codes first
    unwrapped = np.unwrap([test.error for test in by_code], period=found.half)
    step, _ = np.polyfit([test.code for test in by_code], unwrapped, 1)
    if step <= 0:
        raise ValueError(f"the in-lock tests move {step * 1e12:.2f} ps a code")
    print(f"delay step {step * 1e12:.3f} ps a code, the line through the in-lock tests' measured errors "
          f"against their codes (tank held by the centre code's pulses)")
    print_read("in-lock", lock_tests, step)
    cold_tests = read_tests(cold, vdd)
    print_read("cold", cold_tests, step)

    # quiet window of the cold read
    ordered = sorted_tests(cold_tests)
    try:
        _, first, last, width, middle = window_of(cold_tests)
    except ValueError as failure:
        missing = failure
        print(f"cold read: no complete quiet window ({failure})")
        print("window_codes = 0")
    else:
        missing = None
        print(f"cold quiet window: {width} codes, {ordered[first].error * 1e12:+.2f} to "
              f"{ordered[last].error * 1e12:+.2f} ps, centre {middle * 1e12:+.2f} ps ({middle / step:+.2f} steps from "
              "the tank crossing)")
        if any(abs(ordered[index].code - centre) > FINE for index in (first - 1, last + 1)):
            raise ValueError(f"the window's edge lies among the coarse codes beyond +-{FINE} of the centre, so its "
                             "width is not resolved")
        print(f"window_codes = {width}")

    # both reads on the in-lock code grid
    matched = envelope.match([test.error for test in lock_ordered], [test.error for test in ordered], step)
    differing, compared = envelope.disagreements([test.flag for test in lock_ordered],
                                                 [test.flag for test in ordered], matched)
    print("grid: each in-lock code at its measured error, the tank held by the centre code's pulses; each "
          "cold test placed on the in-lock code nearest its own measured error, within half a step")
    print("  code  in-lock  cold")
    for test, index in zip(lock_ordered, matched):
        cold_flag = "-" if index < 0 else ("set" if ordered[index].flag else "quiet")
        print(f"  {test.code:4d}  {'set' if test.flag else 'quiet':7s}  {cold_flag}")
    print(f"{compared} of {len(lock_ordered)} in-lock codes compared")
    if compared < len(lock_ordered) - 4:
        raise ValueError(f"only {compared} of {len(lock_ordered)} codes hold a test of both reads")
    print(f"disagreeing_codes = {differing}")
    if missing is not None:
        raise ValueError(f"no cold quiet window, so the detector figures can't be read: {missing}")

    # chain response to one pulse's dip
    gain = envelope.chain_gain([test.env_dip for test in cold_tests], [test.amp_dip for test in cold_tests])
    print(f"chain gain to one pulse's dip {gain:.2f} (amp dip over env dip, median of the cold tests with at least "
          "half the largest env dip)")
    aligned_index = min(range(first, last + 1), key=lambda index: abs(ordered[index].error - middle))
    if aligned_index < 2 or aligned_index > len(ordered) - 3:
        raise ValueError("the aligned test has no test two codes off on both sides")
    aligned = ordered[aligned_index]
    off = [ordered[aligned_index - 2], ordered[aligned_index + 2]]
    extra_amp = max(test.amp_dip for test in off) - aligned.amp_dip
    extra_env = max(test.env_dip for test in off) - aligned.env_dip

    # inj_en step
    env_step, amp_step, amplitude_step, phase_step = inj_en_step(cold, probed)

    # trip of the comparator on both reads' own dips
    bracket = envelope.trip([test.amp_dip for test in cold_tests], [test.flag for test in cold_tests])
    print(f"cold tests bracket the trip at the amplifier between {bracket[0] * 1e3:.2f} and {bracket[1] * 1e3:.2f} mV")
    lock_bracket = envelope.trip([test.amp_dip for test in lock_tests], [test.flag for test in lock_tests])
    print(f"in-lock tests bracket the trip at the amplifier between {lock_bracket[0] * 1e3:.2f} and "
          f"{lock_bracket[1] * 1e3:.2f} mV")
    depth_amp = (bracket[0] + bracket[1]) / 2
    print(f"depth at the amplifier {depth_amp * 1e3:.3f} mV, the middle of the cold bracket, +-"
          f"{(bracket[1] - bracket[0]) / 2 * 1e3:.3f} mV")
    swing = found.swing
    print(f"  referred to env {depth_amp / gain * 1e3:.3f} mV, {depth_amp / gain / (swing / 2) * 100:.2f} % of the "
          f"single-ended swing {swing / 2:.4f} V")
    print(f"  aligned dip with ripple: at amp {aligned.amp_dip * 1e3:.3f}, referred to env "
          f"{aligned.amp_dip / gain * 1e3:.3f}, at env directly {aligned.env_dip * 1e3:.3f}")
    print(f"  extra dip two codes off: at amp {extra_amp * 1e3:.3f}, referred to env {extra_amp / gain * 1e3:.3f}, "
          f"at env directly {extra_env * 1e3:.3f}")
    print(f"  inj_en step: at amp {amp_step * 1e3:.3f}, referred to env {amp_step / gain * 1e3:.3f}, at env directly "
          f"{env_step * 1e3:.3f}")

    # offset from seeded mismatch draws of the chain on a ladder of the recorded run
    rungs = make_ladder(cold, cold_tests, depth_amp)
    check_replay(setup, rungs, vdd)
    nominal = read_replay(replay(setup, rungs.record, "ladder", rungs.clear, dips=rungs.dips), rungs.rungs, vdd)
    scale = [test.amp_dip for test in nominal]
    print("ladder (the deepest cold test's dip put on " + f"{LADDER_RUNGS} quiet cold tests in a row at graded depths, "
          "replayed into the chain), amp dip mV and flag: "
          + ", ".join(f"{test.amp_dip * 1e3:.2f} {'set' if test.flag else 'quiet'}" for test in nominal))
    low, high = envelope.trip(scale, [test.flag for test in nominal])
    print(f"ladder trip without mismatch between {low * 1e3:.2f} and {high * 1e3:.2f} mV at the amplifier, against "
          f"{bracket[0] * 1e3:.2f} to {bracket[1] * 1e3:.2f} mV in the cold read")

    def drawn_trip(seed):
        drawn = read_replay(replay(setup, rungs.record, f"ladder_seed{seed}", rungs.clear, seed, rungs.dips),
                            rungs.rungs, vdd)
        low_seed, high_seed = envelope.trip(scale, [test.flag for test in drawn])
        return (low_seed + high_seed) / 2

    with ThreadPoolExecutor(max_workers=2) as pool:
        trips = list(pool.map(drawn_trip, SEEDS[:args.draws]))
    sigma_amp = float(np.std(trips, ddof=1)) if len(trips) > 1 else float("nan")
    print("trip at the amplifier over mismatch draws of the chain, on the ladder's nominal dips (seeds "
          + ", ".join(str(seed) for seed in SEEDS[:args.draws]) + "): "
          + ", ".join(f"{value * 1e3:.2f}" for value in trips) + " mV")

    rows = [("depth", depth_amp, None), ("aligned dip with ripple", aligned.amp_dip, aligned.env_dip),
            ("offset sigma", sigma_amp, None), ("inj_en step", amp_step, env_step),
            ("extra dip two codes off", extra_amp, extra_env)]
    print(f"detector figures (mV), each at the amplifier, referred to env through the gain {gain:.2f}, and read at "
          f"env where env shows it; tank swing {swing:.4f} V differential peak")
    for label, at_amp, at_env in rows:
        direct = "" if at_env is None else f", at env directly {at_env * 1e3:.3f}"
        print(f"  {label}: at amp {at_amp * 1e3:.3f}, referred to env {at_amp / gain * 1e3:.3f}{direct}")
    print(f"  depth referred to env is {depth_amp / gain / (swing / 2) * 100:.2f} % of the single-ended swing")
    print(f"inj_en toggle with no edge inside: tank amplitude {amplitude_step * 100:+.3f} %, phase "
          f"{phase_step * 1e12:+.3f} ps, against the probe run without it")
    print(f"aligned test: code {aligned.code} at {aligned.error * 1e12:+.2f} ps; two codes off: "
          + ", ".join(f"code {test.code} at {test.error * 1e12:+.2f} ps" for test in off))
    value = envelope.margin(depth_amp / gain, aligned.amp_dip / gain, sigma_amp / gain, amp_step / gain,
                            extra_amp / gain)
    print(f"margin_mv = {value * 1e3:.3f}")

    if mismatch_wanted(setup, args.mismatch):
        mismatch(cold_tests, (low + high) / 2, trips, depth_amp)


def check_replay(setup, rungs, vdd):
    """The ladder's segment replayed with no dips and no mismatch must give the recorded run's flags."""
    read = read_replay(replay(setup, rungs.record, "replay", rungs.clear), rungs.rungs, vdd)
    differ = sum(test.flag != again.flag for test, again in zip(rungs.rungs, read))
    amp = max(abs(test.amp_dip - again.amp_dip) for test, again in zip(rungs.rungs, read))
    env = max(abs(test.env_dip - again.env_dip) for test, again in zip(rungs.rungs, read))
    print(f"replay check, no dips added and no mismatch (the recorded tank replayed into the chain through "
          f"{SOURCE_OHMS:g} Ohm a side from {SETTLE * 1e9:g} ns before the first rung's clear): env dips within "
          f"{env * 1e3:.3f} mV and amplifier dips within {amp * 1e3:.3f} mV of the recorded run, {differ} of "
          f"{len(read)} flags differ")
    if differ:
        raise ValueError("the replay without mismatch does not reproduce the recorded flags, so the ladder and the "
                         "mismatch draws can't stand for the chain in the loaded tank")


def mismatch(cold_tests, nominal, trips, depth):
    """Quiet window of the cold read for each draw, its dips set against the draw's trip."""
    widths = []
    for seed, value in zip(SEEDS, trips):
        threshold = depth + value - nominal
        drawn = [replace(test, flag=test.amp_dip >= threshold) for test in cold_tests]
        try:
            window = window_of(drawn)
        except ValueError as failure:
            widths.append(0)
            print(f"mismatch seed {seed}: trip {threshold * 1e3:.2f} mV, no complete window ({failure})")
            continue
        widths.append(window[3])
        print(f"mismatch seed {seed}: trip {threshold * 1e3:.2f} mV at the amplifier, window {window[3]} codes, "
              f"centre {window[4] * 1e12:+.2f} ps")
    print(f"mismatch: each draw's trip moved by its ladder trip less the nominal ladder's, and set against the cold "
          f"read's own amplifier dips ({len(trips)} draws)")
    print(f"window_min_codes = {min(widths)}")


if __name__ == "__main__":
    sys.exit(main())
