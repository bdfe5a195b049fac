"""Logic bench: the RTL in Icarus through d_cosim, closed around a behavioural plant.

The injection does not pull the tank in this plant, so each gated test reads the phase that the
PLL alone holds.
"""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lastide import spice
from model import fit

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "tb" / "cosim_top.sv"
RESET_TEST = ROOT / "tb" / "reset_test.sv"
BEHAVIOURAL = ROOT / "model" / "behavioural"
IVERILOG = "iverilog"
PARALLEL = 4
# the cases yield cores to the other testbenches beyond the first
SHARE = spice.Share()

# tuning surface at tt: code 0 is the highest band, vctrl at vdd/2
F_HIGH = 8.79e9
F_LOW = 7.33e9
BAND_STEP = (F_HIGH - F_LOW) / 31
KVCO = 430e6
VMID = 0.6
RATIO = 32

# pump and loop filter on the loaded vctrl node
ICP = 400e-6
R_ZERO = 7.5e3
C_ONE = 26.5e-12
C_TWO = 1.7e-12 + 2.0e-12

# delay line and detector
DELAY_FIRST = 30e-12
DELAY_STEP = 2.0e-12
FAST_STEP = 2.21e-12
THRESHOLD = 12e-12

# oscillator step bound: under half a c2 period at the fastest band and vctrl (about 215 ps), so
# every low phase of c2 holds a time point and no divider edge is lost. At 150 ps the wake case
# stopped advancing at 26.68 us, so the bound stays well below that.
SPAN = 100e-12

# logic
START_NS = 200.0
STATES = {0: "idle", 1: "start", 2: "band", 3: "acquire", 4: "timing", 5: "locking", 6: "locked",
          7: "standby", 8: "wake", 9: "release", 10: "settle", 11: "halt"}
LOCKED = 6
# stop rules of the wrapper, each followed by a whole polling round
FINISH = {"": 0, "lock": 1, "halt": 2}
OUTPUTS = ("en", "inj_en", "det_en", "pump_en", "preset", "div_rst", "pfd_rst", "clear")
STATUS, FAULT, BAND, DELAY, HALF, CONTROL, LIMIT, LOWER, UPPER, WRAPS = 6, 7, 1, 2, 3, 0, 5, 8, 9, 10


@dataclass
class Case:
    name: str
    fref: float
    stop_us: float
    commands: list = field(default_factory=lambda: [(START_NS, CONTROL, 1)])
    threshold: float = THRESHOLD
    delay_step: float = DELAY_STEP
    stages: int = 3
    dead: bool = False
    pfd_shift: float = 0.0
    slip_us: float = 0.0
    slip_hz: float = 0.0
    drift: tuple = ()
    offset_ps: float = 0.0
    pump_offset: float = 0.0
    leak: float = 1e12
    finish: str = ""

    @property
    def fnom(self):
        return RATIO * self.fref


def ramp(points, scale):
    """PWL source text from (time in us, value) points."""
    return " ".join(f"{t * 1e-6:.9g} {v * scale:.9g}" for t, v in points)


def weights(node, bit, count):
    """G sources that sum the bits of a code on the 1.2 V dac outputs into node."""
    return "\n".join(f"g{node}{k} 0 {node} {bit}{k}a 0 {2 ** k / 1.2:.12g}" for k in range(count))


def deck(case, vvp):
    period = 1 / case.fref
    half_width = min(2 * case.threshold * case.fnom, 0.5)
    drift = case.drift or ((0.0, 0.0, 0.0),)
    divider = ["a1 q1_n c2g null rstd q1 q1_n toggle", "a2 q2_n q1 null rstd q2 q2_n toggle"]
    if case.stages == 3:
        divider.append("a3 q3_n q2 null rstd q3 q3_n toggle")
    fb = f"q{case.stages}"
    slip = ""
    if case.slip_us:
        slip = f"bslip 0 vtune i = (time > {case.slip_us * 1e-6:.9g} ? {case.slip_hz / KVCO:.9g} : 0)\n"
    # pulse position in tank cycles, less the parts that follow nodes
    aim_offset = case.fnom * (case.offset_ps * 1e-12 + DELAY_FIRST - case.pump_offset * VMID)
    pump_gate = f"(time > {case.slip_us * 1e-6:.9g} ? 0 : 1)" if case.slip_us else "1"
    # the stop condition reads a saved vector only
    stop = "save v(donea)\nstop when v(donea) gt 0.6\n" if case.finish else ""
    lines = f"""* logic bench, case {case.name}
.include {BEHAVIOURAL / 'pfd.sp'}
.include {BEHAVIOURAL / 'tspc_div2.sp'}

vdd vdd 0 1.2
vcc vcc 0 1.5

* reference, the pfd's copy and the logic clock
vref ref 0 pulse(0 1.2 1n 20p 20p {period / 2 - 20e-12:.9g} {period:.9g})
vrefp refp 0 pulse(0 1.2 {1e-9 + case.pfd_shift:.9g} 20p 20p {period / 2 - 20e-12:.9g} {period:.9g})
xref2 ref 0 ref2 vdd 0 tspc_div2
xref4 ref2 0 lclk vdd 0 tspc_div2

* power-on reset
vrst rstn 0 pwl(0 0 100n 0 101n 1.2)

* band and delay codes as node voltages
* Linear sums are G sources into 1 ohm, because a B source evaluates a derivative tree for every
* node that it reads.
{weights("band", "b", 5)}
rband band 0 1
{weights("code", "d", 6)}
rcode code 0 1

* oscillator on the tuning surface over band code and vctrl; fshift in MHz moves the tank
vshift fshift 0 pwl({ramp([(t, f) for t, _, f in drift], 1e-6)})
gtune 0 vtune vctrl 0 1
gtune_shift 0 vtune fshift 0 {1e6 / KVCO:.9g}
gtune_band 0 vtune band 0 {-BAND_STEP / KVCO:.9g}
rtune vtune 0 1
{slip}nosc vtune vcc vcc c2 phase tank
.model tank oscillator fnom={case.fnom:.12g} vmid={VMID} f0={F_HIGH:.12g} kv1={KVCO:.9g} gamma=0
+ divide=4 vhigh=1.2 span={SPAN:.6g}

* divider chain
ac2 [c2] [c2d] divider_in
{'agate [c2d enable] c2g and2' if not case.dead else 'agate c2g low'}
{chr(10).join(divider)}
.model divider_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model toggle d_dff(clk_delay=40p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model low d_pulldown

* pfd, pump and filter
xpfd refp fba pfd_rsta up dn vdd 0 pfd
* The pump current follows the pfd's 30 ps edges linearly, so its charge does not depend on
* where the time points fall on an edge.
bpump 0 vctrl i = {ICP:.6g}*(v(up) - v(dn))/1.2*(v(pump_ena) > 0.6 ? {pump_gate} : 0)
bpreset vctrl 0 i = (v(preseta) > 0.6 ? 1m : 0)*(v(vctrl) - {VMID})
rzero vctrl nz {R_ZERO:.6g}
cone nz 0 {C_ONE:.6g}
ctwo vctrl 0 {C_TWO:.6g}
rleak vctrl 0 {case.leak:.6g}

* envelope flag: a pulse at the delay code's time that misses the nearest quiet point of the
* tank (every half period) by more than the threshold sets it; dshift in ps moves the quiet points
vdrift dshift 0 pwl({ramp([(t, d) for t, d, _ in drift], 1)})
gaim 0 aim phase 0 1
gaim_code 0 aim code 0 {case.fnom * case.delay_step:.12g}
gaim_drift 0 aim dshift 0 {-case.fnom * 1e-12:.12g}
gaim_pump 0 aim vctrl 0 {case.fnom * case.pump_offset:.12g}
raim aim 0 1
bmiss miss 0 v = {math.cos(2 * math.pi * half_width):.12g} - cos(4*pi*(v(aim) + {aim_offset:.12g}))
amiss [miss] [missd] zero_in
ahit [missd inj_en det_en] hit and3
aset [hit flag] set or2
aflag set refd null clear flag flag_n detector
.model zero_in adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model and3 d_and(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model detector d_dff(clk_delay=300p set_delay=1p reset_delay=10p rise_delay=1p fall_delay=1p)

* logic
ain [ref lclk rstn] [refd lclkd rst_nd] logic_in
adut [rst_nd flag {fb} refd lclkd] [done enable inj_en det_en pump_en preset div_rst pfd_rst
+ clear b4 b3 b2 b1 b0 d5 d4 d3 d2 d1 d0] logic
abuf div_rst rstd buffer
aout [pump_en preset pfd_rst {fb} b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 done]
+ [pump_ena preseta pfd_rsta fba b0a b1a b2a b3a b4a d0a d1a d2a d3a d4a d5a donea] logic_out
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]
.model logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model buffer d_buffer(rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)

.control
set num_threads=1
save v(phase) v(vctrl) v(fba) v(ref)
{stop}tran 20n {case.stop_us * 1e-6:.9g}
meas tran fb_edge when v(fba)=0.6 rise=last
meas tran ref_fall when v(ref)=0.6 fall=last
let stopped = time[length(time) - 1]
print stopped
rusage tranpoints traniter
linearize v(phase) v(vctrl)
set wr_singlescale
wrdata analog.txt v(phase) v(vctrl)
.endc
.end
"""
    return lines


def compile_wrapper(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "cosim_top.vvp"
    result = subprocess.run([IVERILOG, "-g2012", "-o", str(target), str(WRAPPER), *map(str, RTL)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"iverilog failed on the cosim wrapper:\n{result.stdout}{result.stderr}")
    return target


def wrapper_path(vvp, folder):
    """The wrapper as named from the case folder.

    ngspice lowercases the model's sim_args, so an absolute path through a checkout with upper case
    letters names no file, and the cosim then hangs at its start.
    """
    return os.path.relpath(vvp, folder)


def run_case(case, vvp, osdi):
    folder = BUILD / case.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("events.txt", "analog.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck(case, wrapper_path(vvp, folder)))
    (folder / "commands.txt").write_text("".join(f"{t:.0f} {a} {d}\n" for t, a, d in case.commands))
    (folder / "finish.txt").write_text(f"{FINISH[case.finish]}\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    with SHARE, open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["nice", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if "Unable to open input file" in (folder / "run.log").read_text():
        raise RuntimeError(f"{folder}: the cosim did not find its wrapper")
    cpu = usage.ru_utime + usage.ru_stime
    return Run(case, folder, os.waitstatus_to_exitcode(status), cpu)


class Run:
    """Events written by the wrapper and the analog samples of one case."""

    def __init__(self, case, folder, code, cpu):
        self.case = case
        self.folder = folder
        self.code = code
        self.cpu = cpu
        self.outputs, self.states, self.reads, self.writes = [], [], [], []
        events = folder / "events.txt"
        if events.is_file():
            for line in events.read_text().splitlines():
                kind, *fields = line.split()
                if kind == "O":
                    bits = fields[1]
                    if "x" in bits or "z" in bits:
                        value = None
                    else:
                        value = int(bits, 2)
                    # changes within one time step settle to the last
                    t = int(fields[0]) * 1e-12
                    if self.outputs and self.outputs[-1][0] == t:
                        self.outputs.pop()
                    self.outputs.append((t, value))
                elif kind == "T":
                    if fields[1].isdigit():
                        self.states.append((int(fields[0]) * 1e-12, int(fields[1])))
                elif kind == "R":
                    self.reads.append((int(fields[0]) * 1e-12, int(fields[1]), int(fields[2])))
                elif kind == "W":
                    self.writes.append((int(fields[0]) * 1e-12, int(fields[1]), int(fields[2])))
                else:
                    raise ValueError(f"{events}: unknown event line {line!r}")
        self.log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
        self.stopped = measure(self.log, "stopped")

        # linearize carries the samples on to the planned stop, so a run ended by its stop rule drops them
        self.analog = None
        samples = folder / "analog.txt"
        if samples.is_file() and self.stopped is not None:
            self.analog = np.loadtxt(samples, ndmin=2)
            self.analog = self.analog[self.analog[:, 0] <= self.stopped]

    def register(self, address, at=None):
        """Last value read from a register at or before a time."""
        value = None
        for t, where, read in self.reads:
            if where == address and (at is None or t <= at):
                value = read
        return value

    def register_history(self, address):
        return [(t, v) for t, where, v in self.reads if where == address]

    def state_entries(self, state):
        return [t for t, s in self.states if s == state]

    def output(self, name, at):
        """An analog control output at a time, from the output events."""
        value = None
        for t, bits in self.outputs:
            if t > at:
                break
            value = bits
        if value is None:
            return None
        if name in OUTPUTS:
            return value >> (18 - OUTPUTS.index(name)) & 1
        if name == "band":
            return value >> 6 & 31
        if name == "delay":
            return value & 63
        raise KeyError(name)

    def high_spans(self, name):
        """(rise, fall) times of a control output."""
        spans, rise = [], None
        for t, bits in self.outputs:
            if bits is None:
                continue
            level = bits >> (18 - OUTPUTS.index(name)) & 1
            if level and rise is None:
                rise = t
            elif not level and rise is not None:
                spans.append((rise, t))
                rise = None
        if rise is not None:
            spans.append((rise, math.inf))
        return spans

    def sample(self, column, at):
        if self.analog is None or self.analog.shape[0] == 0:
            raise ValueError(f"{self.folder}: no analog samples")
        return float(np.interp(at, self.analog[:, 0], self.analog[:, column]))


# ideal answers of the plant

def nearest_band(fref, shift=0.0):
    target = RATIO * fref
    frequencies = F_HIGH + shift - BAND_STEP * np.arange(32)
    return int(np.argmin(np.abs(frequencies - target))), frequencies


def quiet_centres(run, at):
    """Codes (fractional) of the quiet points at a time, and the half period in codes."""
    case = run.case
    phase = run.sample(1, at)
    vctrl = run.sample(2, at)
    shift = drift_at(case, at)[0]
    step = case.delay_step
    half = 1 / (2 * case.fnom * step)
    base = phase + case.offset_ps * 1e-12 * case.fnom + case.fnom * (
        DELAY_FIRST - shift * 1e-12 + case.pump_offset * (vctrl - VMID))
    # 2 * (base + fnom*step*c) is a whole number at a quiet point
    first = (-2 * base) % 1 * half
    return [first + k * half for k in range(-1, 4)], half


def drift_at(case, at):
    if not case.drift:
        return 0.0, 0.0
    points = np.array(case.drift)
    return (float(np.interp(at * 1e6, points[:, 0], points[:, 1])),
            float(np.interp(at * 1e6, points[:, 0], points[:, 2])))


def distance_to_quiet(run, code, at):
    centres, _ = quiet_centres(run, at)
    return min(abs(code - c) for c in centres)


# checks

class Checks:
    def __init__(self, run):
        self.run = run
        self.items = []

    def check(self, name, passed, detail):
        self.items.append((name, bool(passed), detail))

    @property
    def failures(self):
        return sum(1 for _, passed, _ in self.items if not passed)


def first_lock(run):
    entries = run.state_entries(LOCKED)
    return entries[0] if entries else None


def status_bits(run):
    """Union of the status bits read over the run."""
    bits, faults = 0, 0
    for t, where, value in run.reads:
        if where == STATUS:
            bits |= value
        elif where == FAULT:
            faults |= value
    return bits, faults


def lock_read_after(run, at):
    """Time of the first status read showing lock at or after a time."""
    for t, where, value in run.reads:
        if where == STATUS and t >= at and value & 0x10:
            return t
    return None


def check_cold_start(checks, run):
    case = run.case
    start = START_NS * 1e-9
    locked = first_lock(run)
    checks.check("locks", locked is not None, f"first lock at {fmt_us(locked)}")
    if locked is None:
        return None
    read = lock_read_after(run, locked)
    checks.check("lock bit read", read is not None, f"status read with lock at {fmt_us(read)}")
    checks.check("cold start within 40 us", locked - start <= 40e-6, f"{(locked - start) * 1e6:.2f} us")
    bits, faults = status_bits(run)
    checks.check("no fail bits", bits & 0xe0 == 0 and faults == 0,
                 f"status bits seen {bits:#04x}, fault register {faults}")

    nearest, frequencies = nearest_band(case.fref)
    band = run.register(BAND, at=None)
    target = RATIO * case.fref
    tie = band is not None and abs(abs(frequencies[band] - target) - abs(frequencies[nearest] - target)) < 2e6
    checks.check("band code nearest", band == nearest or tie,
                 f"band {band}, nearest {nearest} ({frequencies[nearest] / 1e9:.4f} GHz for "
                 f"{target / 1e9:.4f} GHz)")

    # a code within one of the quiet centre, plus the plant's own phase wander over the search
    timing_done = [t for t, s in run.states if s == 5 and t > start]
    timing_start = [t for t, s in run.states if s == 4 and t > start]
    at = timing_done[0] if timing_done else locked
    wander = wander_codes(run, timing_start[0], at) if timing_start else 0.0
    delay = run.output("delay", locked + 50e-9)
    distance = distance_to_quiet(run, delay, at)
    checks.check("delay code at a quiet centre", distance <= 1.0 + wander,
                 f"code {delay}, {distance:.2f} codes from the nearest quiet centre, "
                 f"{1 + wander:.2f} allowed with {wander:.2f} codes of phase wander")
    centres, half = quiet_centres(run, at)
    measured = run.register(HALF)
    checks.check("half period count", measured is not None and abs(measured - half) <= 1.0 + wander,
                 f"{measured} codes against {half:.2f}")

    # gated tests only: one logic cycle of injection at a time before the lock step
    lclk = 4 / case.fref
    timing = [t for t, s in run.states if s == 4]
    spans = [(rise, fall) for rise, fall in run.high_spans("inj_en") if rise < at]
    longest = max((fall - rise for rise, fall in spans), default=0.0)
    checks.check("injection gated in the search", timing and longest <= 1.1 * lclk and
                 all(rise >= timing[0] for rise, _ in spans),
                 f"{len(spans)} injection pulses, longest {longest * 1e9:.2f} ns against a "
                 f"{lclk * 1e9:.2f} ns logic cycle")
    return locked


def check_halt(checks, run, expect_bits, expect_fault, band_kept, delay_kept):
    bits, faults = status_bits(run)
    names = {0x40: "band fail", 0x80: "timing fail"}
    for mask, name in names.items():
        wanted = bool(expect_bits & mask)
        checks.check(f"{name} {'set' if wanted else 'clear'}", bool(bits & mask) == wanted,
                     f"status bits seen {bits:#04x}")
    checks.check(f"dead clock {'set' if expect_fault else 'clear'}", bool(faults) == expect_fault,
                 f"fault register {faults}")
    checks.check("never locks", first_lock(run) is None and not bits & 0x10,
                 f"first lock {fmt_us(first_lock(run))}")
    halt = run.state_entries(11)
    checks.check("stops", bool(halt), f"halt at {fmt_us(halt[0] if halt else None)}")
    end = run.case.stop_us * 1e-6
    band, delay = run.register(BAND), run.register(DELAY)
    checks.check("band code kept", band == band_kept and run.output("band", end) == band_kept,
                 f"band register {band}, output {run.output('band', end)}, expected {band_kept}")
    checks.check("delay code kept", delay == delay_kept and run.output("delay", end) == delay_kept,
                 f"delay register {delay}, output {run.output('delay', end)}, expected {delay_kept}")


def fmt_us(t):
    return "never" if t is None else f"{t * 1e6:.3f} us"


def check_case(run):
    checks = Checks(run)
    case = run.case
    checks.check("ngspice ran", run.code == 0 and run.analog is not None and run.states,
                 f"exit {run.code}, {len(run.states)} state events")
    if not checks.items[-1][1]:
        return checks
    kind = case.name.split("_")[0]
    if kind == "cold":
        check_cold_start(checks, run)
    elif kind == "band":
        check_halt(checks, run, 0x40, False, 16, 32)
    elif kind == "timing":
        nearest, _ = nearest_band(case.fref)
        check_halt(checks, run, 0x80, False, nearest, 32)
    elif kind in ("dead", "double"):
        check_halt(checks, run, 0, True, 16, 32)
    elif kind == "sampling":
        check_sampling(checks, run)
    elif kind == "slip":
        check_slip(checks, run)
    elif kind == "drift":
        check_drift(checks, run)
    elif kind == "wake":
        check_wake(checks, run)
    else:
        raise ValueError(f"no checks for case {case.name}")
    return checks


def measure(log, name):
    """Last value that ngspice printed as name = value, or None."""
    value = None
    for line in log.splitlines():
        if line.strip().startswith(name) and "=" in line:
            value = float(line.split("=")[1].split()[0])
    return value


def fb_against_falling_ref(run):
    """fb edge less the last falling reference edge, from the run's own measures."""
    fb, ref = measure(run.log, "fb_edge"), measure(run.log, "ref_fall")
    if fb is None or ref is None:
        return None
    period = 1 / run.case.fref
    return (fb - ref + period / 2) % period - period / 2


def check_sampling(checks, run):
    locked = check_cold_start(checks, run)
    offset = fb_against_falling_ref(run)
    checks.check("fb edges on the sampling edge", offset is not None and abs(offset) < 100e-12,
                 "measure missing" if offset is None else f"fb {offset * 1e12:+.1f} ps from the falling reference edge")
    if locked is None:
        return
    bits, _ = status_bits(run)
    after = [s for t, s in run.states if t > locked]
    held = run.case.stop_us * 1e-6 - locked
    checks.check("holds lock", not after and not bits & 0x20,
                 f"states after lock {[STATES[s] for s in after]}, lost {bool(bits & 0x20)}, "
                 f"{held * 1e6:.1f} us held ({held * run.case.fref / 256:.0f} windows of 64)")


def check_slip(checks, run):
    locked = check_cold_start(checks, run)
    if locked is None:
        return
    slip = run.case.slip_us * 1e-6
    checks.check("locked before the slip", locked < slip, f"lock at {fmt_us(locked)}, slip at {fmt_us(slip)}")
    lost = [t for t, s in run.states if t > slip and s != LOCKED]
    lost_read = [t for t, where, v in run.reads if where == STATUS and t > slip and not v & 0x10]
    limit = 20e-6
    checks.check("lock bit drops within 20 us of the slip", lost and lost[0] - slip <= limit and lost_read,
                 f"state left lock at {fmt_us(lost[0] if lost else None)}, "
                 f"status read without lock at {fmt_us(lost_read[0] if lost_read else None)}")


def check_drift(checks, run):
    case = run.case
    locked = check_cold_start(checks, run)
    if locked is None:
        return
    bits, faults = status_bits(run)
    checks.check("no loss or fail in the drift", not bits & 0xe0 and not faults,
                 f"status bits seen {bits:#04x}, fault register {faults}")
    wraps = run.register(WRAPS)
    checks.check("wraps", wraps is not None and wraps >= 1, f"{wraps} wraps")
    total = case.drift[-1][1] - case.drift[0][1]
    vctrl = [run.sample(2, t * 1e-6) for t, _, _ in case.drift if t * 1e-6 > locked]
    checks.check("drift and vctrl move", total >= 86 and max(vctrl) - min(vctrl) > 0.05,
                 f"{total:.0f} ps of drift, vctrl {min(vctrl):.3f} to {max(vctrl):.3f} V")

    # after each in-lock check the centre sits at a quiet point, within a code, the drift over the
    # check and the plant's own phase wander over it
    rate = drift_per_check(case) / (1024 * 4 / case.fref)
    worst, count = None, 0
    for start, end in check_bursts(run, locked):
        if end > case.stop_us * 1e-6:
            continue
        delay = run.output("delay", end)
        allowed = 1.0 + rate * (end - start) + wander_codes(run, start, end)
        distance = distance_to_quiet(run, delay, end)
        count += 1
        if worst is None or distance - allowed > worst[0] - worst[1]:
            worst = (distance, allowed, end)
    checks.check("centre at a quiet point after each check", count >= 4 and worst[0] <= worst[1],
                 f"{count} checks, worst {worst[0]:.2f} codes against {worst[1]:.2f} allowed at "
                 f"{fmt_us(worst[2])}" if worst else "no in-lock check found")
    jumps = wrap_jumps(run, locked)
    measured = run.register(HALF)
    _, half = quiet_centres(run, case.stop_us * 1e-6)
    checks.check("wrap moves by the half period", jumps and all(abs(abs(j) - measured) <= 1 for j in jumps),
                 f"centre jumps {jumps} against a half period of {measured} codes ({half:.2f} ideal)")


def drift_per_check(case):
    """Codes the quiet point moves within one in-lock check period at the fastest ramp."""
    points = np.array(case.drift)
    rates = np.abs(np.diff(points[:, 1]) / np.diff(points[:, 0]))
    period_us = 1024 * 4 / case.fref * 1e6
    return float(rates.max()) * 1e-12 * period_us / case.delay_step


def centres(run, after):
    """(time, code) of each stretch with the injection on for over a logic cycle, which is the
    window centre, since a gated test injects at its code for exactly one logic cycle."""
    lclk = 4 / run.case.fref
    found, rise, code = [], None, None
    for t, bits in run.outputs:
        if bits is None:
            continue
        injecting = bits >> 17 & 1
        if injecting and rise is None:
            rise, code = t, bits & 63
        elif rise is not None and (not injecting or bits & 63 != code):
            if t - rise > 1.5 * lclk and rise >= after:
                found.append((rise, code))
            rise, code = (t, bits & 63) if injecting else (None, None)
    if rise is not None and rise >= after:
        found.append((rise, code))
    return found


def wrap_jumps(run, after):
    """Code moves at the one-cycle injection gap of a wrap: the injection drops with no flag
    clear and the code moves by more than a quarter of the range."""
    jumps, previous = [], None
    for t, bits in run.outputs:
        if bits is None or t < after:
            continue
        if previous is not None:
            was_on, now_on, clearing = previous >> 17 & 1, bits >> 17 & 1, bits >> 11 & 1
            move = (bits & 63) - (previous & 63)
            if was_on and not now_on and not clearing and abs(move) >= 16:
                jumps.append(move)
        previous = bits
    return jumps


def check_bursts(run, after):
    """(start, end) of each in-lock check, from the clear pulses of its gated tests."""
    lclk = 4 / run.case.fref
    clears = [rise for rise, _ in run.high_spans("clear") if rise > after]
    bursts = []
    for t in clears:
        if bursts and t - bursts[-1][1] < 40 * lclk:
            bursts[-1][1] = t
        else:
            bursts.append([t, t])
    return [(start, end + 24 * lclk) for start, end in bursts]


def wander_codes(run, start, stop):
    """Peak-to-peak phase wander of the plant in lock over an interval, in delay codes."""
    inside = (run.analog[:, 0] >= start) & (run.analog[:, 0] <= stop)
    phase = run.analog[inside, 1]
    if phase.size < 2:
        raise ValueError(f"{run.folder}: no analog samples from {start} to {stop} s")
    return float(phase.max() - phase.min()) / (run.case.fnom * run.case.delay_step)


def check_wake(checks, run):
    case = run.case
    locked = check_cold_start(checks, run)
    if locked is None:
        return
    band = run.register(BAND, at=locked + 2e-6)
    delay = run.output("delay", locked + 50e-9)
    sleeps = [(t, d) for t, a, d in run.writes if a == CONTROL and d & 2]
    wakes = [t for t, a, d in run.writes if a == CONTROL and not d & 2 and t > sleeps[0][0]] if sleeps else []
    checks.check("two standby periods", len(sleeps) == 2 and len(wakes) == 2, f"{len(sleeps)} standby writes")
    if len(sleeps) != 2 or len(wakes) != 2:
        return
    for (sleep, _), wake, label in zip(sleeps, wakes, ("short", "long")):
        middle = (sleep + wake) / 2 + 0.5e-6
        quiet = [run.output(name, middle) for name in ("en", "inj_en", "pump_en", "det_en")]
        checks.check(f"{label} standby state", quiet == [0, 0, 0, 0] and run.output("pfd_rst", middle) == 1,
                     f"en, inj_en, pump_en, det_en {quiet}, pfd_rst {run.output('pfd_rst', middle)}")
        relock = [t for t in run.state_entries(LOCKED) if t > wake]
        time_to_lock = relock[0] - wake if relock else None
        checks.check(f"{label} standby relock within 2 us", time_to_lock is not None and time_to_lock <= 2e-6,
                     "never" if time_to_lock is None else f"{time_to_lock * 1e6:.3f} us from the wake write")
        presets = [(rise, fall) for rise, fall in run.high_spans("preset") if rise > sleep]
        preset_used = bool(presets) and (not relock or presets[0][0] < relock[0])
        checks.check(f"{label} standby {'presets' if label == 'long' else 'keeps'} vctrl",
                     preset_used == (label == "long"), f"preset {'asserted' if preset_used else 'not asserted'}")
        if label == "long" and relock:
            injection = [rise for rise, _ in run.high_spans("inj_en") if wake < rise < relock[0]]
            settle = [t for t, s in run.states if s == 10 and t > wake]
            checks.check("long standby injects only after the settling", settle and injection and
                         injection[0] > settle[0], f"settle at {fmt_us(settle[0] if settle else None)}, "
                         f"injection at {fmt_us(injection[0] if injection else None)}")
        after = (relock[0] if relock else wake) + 1e-6
        kept = (run.output("band", after), run.output("delay", after))
        checks.check(f"{label} standby codes held", kept == (band, delay), f"{kept} against {(band, delay)}")
        windows = [t for t, s in run.states if s == 5 and t > wake]
        if relock and windows:
            cycles = (relock[0] - windows[0]) * case.fref / 4
            checks.check(f"{label} standby lock on short windows", cycles <= 40,
                         f"{cycles:.0f} logic cycles from the lock step to lock")


# cases

def cases():
    # cold starts lock by about 33 us at 250 MHz and 40 us at most
    locked = 36.0
    drift_stop, stop = 102.0, 120.0
    drift = ((0.0, 0.0, 0.0), (locked, 0.0, 0.0), (drift_stop, 86.0, -60e6), (stop, 86.0, -60e6))
    return [
        Case("cold_245", 245e6, 42.0, finish="lock"),
        Case("cold_255", 255e6, 42.0, finish="lock"),
        Case("band_fail", 290e6, 12.0),
        Case("timing_fail", 250e6, 30.0, threshold=40e-12, finish="halt"),
        Case("dead_fb", 250e6, 4.0, dead=True),
        Case("double_fb", 250e6, 4.0, stages=2),
        Case("sampling_edge", 250e6, locked + 16.0, pfd_shift=2e-9),
        Case("slip_10mhz", 250e6, locked + 20.0, slip_us=locked, slip_hz=10e6),
        Case("drift_fast_step", 250e6, stop, delay_step=FAST_STEP, drift=drift, pump_offset=16.7e-12),
        Case("wake_short_long", 250e6, locked + 30.0, leak=2e6, commands=[
            (START_NS, CONTROL, 1),
            (locked * 1e3, CONTROL, 2), (locked * 1e3 + 2000, CONTROL, 0),
            (locked * 1e3 + 5000, LIMIT, 0),
            (locked * 1e3 + 6000, CONTROL, 2), (locked * 1e3 + 26000, CONTROL, 0)]),
    ]


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "reset_test.vvp"
    build = subprocess.run([IVERILOG, "-g2012", "-o", str(target), str(RESET_TEST), *map(str, RTL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed on the reset test:\n{build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True)
    found = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    if result.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"the reset test printed no count:\n{result.stdout}{result.stderr}")
    return int(found[0].split("=")[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--jobs", type=int, default=PARALLEL)
    parser.add_argument("--recheck", action="store_true", help="check the last runs again without simulating")
    args = parser.parse_args(argv)
    own_cpu = time.process_time()

    BUILD.mkdir(parents=True, exist_ok=True)
    unknown = reset_test(BUILD / "reset")
    print(f"reset test: {unknown} output bits unknown after reset")

    selected = [case for case in cases() if not args.case or case.name in args.case]
    if args.case and len(selected) != len(args.case):
        raise SystemExit(f"unknown case in {args.case}")
    vvp = compile_wrapper(BUILD)
    osdi = fit.compile_model(BUILD)
    started = time.time()
    if args.recheck:
        runs = [Run(case, BUILD / case.name, 0, 0.0) for case in selected]
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = list(pool.map(lambda case: run_case(case, vvp, osdi), selected))

    failures, cpu, misses = 0, 0.0, []
    for run in runs:
        checks = check_case(run)
        cpu += run.cpu
        line = f"case {run.case.name}: {run.cpu:.1f} CPU s"
        if run.stopped is not None:
            line += f", {run.stopped * 1e6:.2f} us simulated"
        points = measure(run.log, "Transient timepoints")
        iterations = measure(run.log, "Transient iterations")
        if points is not None and iterations is not None:
            line += f", {points:.0f} time points, {iterations:.0f} iterations"
        print(line)
        for name, passed, detail in checks.items:
            print(f"  {'pass' if passed else 'FAIL'} {name}: {detail}")
            if not passed:
                misses.append(f"{run.case.name}: {name}")
        failures += checks.failures
    print(f"bench CPU {cpu:.1f} s over {len(runs)} cases, {time.time() - started:.0f} s elapsed")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {time.process_time() - own_cpu + children.ru_utime + children.ru_stime:.0f} s "
          f"with the ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
