"""Decks of the whole transistor loop, shared by the loop and injection testbenches."""

import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lastide import edges, spice, waveform
from model.fit import centroids, misalignment

ROOT = spice.ROOT
FREF = 250e6
RATIO = 32
TREF = 1 / FREF
EDGE = 100e-12
TMAX = 2.5e-12
TOP_PORTS = (
    "ref en inj_en det_en pump_en preset div_rst pfd_rst clear b0 b1 b2 b3 b4 "
    "d0 d1 d2 d3 d4 d5 flag fb lclk out8p out8n ip in qp qn vctrl vcc vdd 0"
)
# the injection pair's collector currents time each pulse by the current that pulls the tank
PAIR = ("@q.xtop.xvco.xq_ip.qnpn13g2[ic]", "@q.xtop.xvco.xq_in.qnpn13g2[ic]")
SAVED = ("v(xtop.tp) v(xtop.tn) v(xtop.refc) v(fb) v(vctrl) v(xtop.injp) v(flag) i(vvcc) i(vvdd) "
         "v(xtop.c2) v(xtop.c4) v(xtop.c8) " + " ".join(PAIR))
MODEL_SAVED = ("v(xtop.phase) v(xtop.refc) v(fb) v(vctrl) v(xtop.injp) v(xtop.xtank.sense) v(vcc) "
               "i(vvcc) i(vvdd)")
MODEL_TMAX = 50e-12
LEAF_CELLS = (
    "bias ref_buffer delay_line pulse_generator vco cap_bank envelope_detector threshold "
    "comparator output_buffer iq_divider cml_divider cml_to_cmos tspc_div2 pfd charge_pump "
    "loop_filter"
).split()


@dataclass
class Setup:
    """Where a testbench runs, and the corner header and cell netlist that it includes."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    vcc: float
    osdi: Path | None = None


def setup(name, corner=None, behavioural=(), folder=None):
    """Take signoff's header and netlist when run by signoff, else build them for a hand run."""
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        return Setup(
            folder,
            Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]),
            os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_VCC"]),
        )
    corner = corner or "tt"
    folder = Path(folder).resolve() if folder else ROOT / "build" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text(spice.cells(LEAF_CELLS, behavioural))
    values = spice.corners()[corner]
    return Setup(folder, header, netlist, corner, values["vdd"], values["params"]["vcc"])


@dataclass
class Run:
    """One transient of the top cell with the controls that the logic would drive."""

    stop: float
    band: int
    delay: int
    vctrl: float
    injection: bool = True
    detector: bool = True
    pump: bool = True
    # pump_en rises here, low before it, as the sequencer raises it with the pfd release; None holds
    # it at pump throughout
    pump_on: float | None = None
    release: float | None = None
    hold: float | None = None
    close: float | None = None
    step: float = 0.0
    step_at: float | None = None
    moves: tuple = ()
    kick: float = 0.15
    shift: float = 0.0
    delay_changes: tuple = ()
    save_from: float = 0.0
    clear: tuple = ()
    pinned: bool = False
    model: object = None
    extra: list = field(default_factory=list)


def reference_edges(run):
    """Rising reference edges at the source, with the phase step from step_at on and each move from its time on."""
    count = int(run.stop / TREF) + 2
    rising = 1e-9 + run.shift + np.arange(count) * TREF
    steps = list(run.moves)
    if run.step_at is not None:
        steps.append((run.step_at, run.step))
    for time, size in steps:
        rising = np.where(rising >= time, rising + size, rising)
    return rising


def pwl(points):
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def reference_source(run, vdd):
    # the source is inverted twice by kit inverters, so it has the reference's polarity
    points = [(0.0, 0.0)]
    for rising in reference_edges(run):
        if rising + TREF / 2 + EDGE > run.stop + TREF:
            break
        points += [(rising, 0.0), (rising + EDGE, vdd), (rising + TREF / 2, vdd),
                   (rising + TREF / 2 + EDGE, 0.0)]
    return points


def code_pin(name, levels, vdd):
    """A code pin held through 1 kOhm, whose level may change at given times."""
    (_, first), *rest = levels
    points = [(0.0, vdd if first else 0.0)]
    for time, level in rest:
        points += [(time, points[-1][1]), (time + 50e-12, vdd if level else 0.0)]
    return (
        f"v{name}_source {name}_source 0 pwl({pwl(points)})\n"
        f"r{name}_source {name}_source {name} 1k\n"
        f"c{name}_wire {name} 0 5f\n"
    )


def control(name, level, vdd, changes=()):
    """A control pin: held ones through 1 kOhm, switched ones by a kit inverter from a PWL source."""
    if not changes:
        return (
            f"v{name}_source {name}_source 0 {vdd if level else 0.0:g}\n"
            f"r{name}_source {name}_source {name} 1k\n"
            f"c{name}_wire {name} 0 5f\n"
        )
    points = [(0.0, 0.0 if level else vdd)]
    for time, value in changes:
        previous = points[-1][1]
        points += [(time, previous), (time + 50e-12, 0.0 if value else vdd)]
    return (
        f"v{name}_source {name}_source 0 pwl({pwl(points)})\n"
        f"x{name}_driver {name} {name}_source vddb 0 sg13g2_inv_2\n"
    )


def deck(run, vdd, title="lastide loop", method="trap"):
    """Deck of the top cell, or of the settling top when run.model holds the oscillator's fit."""
    hold = run.stop + 1e-9 if run.hold is None else run.hold
    if run.model is None:
        tops = ["circuits/coil.sp", "circuits/lastide.sp"]
    else:
        tops = ["model/lastide.sp", "model/tank.sp", "model/divider.sp"]
    lines = [
        title,
        *(f'.include "{ROOT}/{top}"' for top in tops),
        "",
        "* supplies",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "vvddb vddb 0 {vdd}",
        "",
        "* reference behind two kit inverters",
        f"vref_source ref_source 0 pwl({pwl(reference_source(run, vdd))})",
        "xref_first ref_mid ref_source vddb 0 sg13g2_inv_2",
        "xref_second ref ref_mid vddb 0 sg13g2_inv_4",
        "",
        "* controls",
    ]
    lines.append(control("en", True, vdd))
    lines.append(control("inj_en", run.injection, vdd))
    lines.append(control("det_en", run.detector, vdd))
    if run.pump_on is None:
        lines.append(control("pump_en", run.pump, vdd))
    else:
        lines.append(control("pump_en", False, vdd, [(run.pump_on, True)]))
    lines.append(control("preset", False, vdd))
    lines.append(control("div_rst", True, vdd, [(run.release, False)] if run.release else []))
    lines.append(control("pfd_rst", True, vdd, [(run.close, False)] if run.close else []))
    clear = [(0.0, True), (2e-9, False)]
    for time in run.clear:
        clear += [(time, True), (time + 1e-9, False)]
    lines.append(control("clear", True, vdd, clear[1:]))
    for bit in range(5):
        lines.append(control(f"b{bit}", bool(run.band >> bit & 1), vdd))
    codes = [(0.0, run.delay), *run.delay_changes]
    for bit in range(6):
        lines.append(code_pin(f"d{bit}", [(time, code >> bit & 1) for time, code in codes], vdd))
    lines += [
        "* top cell and its loads",
        f"xtop {TOP_PORTS} lastide",
        "cload_out8p out8p 0 100f",
        "cload_out8n out8n 0 100f",
        "cload_ip ip 0 50f",
        "cload_in in 0 50f",
        "cload_qp qp 0 50f",
        "cload_qn qn 0 50f",
        "* the logic's clock pins and flag input, as their capacitance, to keep the run short",
        "cload_fb fb 0 8f",
        "cload_lclk lclk 0 20f",
        "cload_flag flag 0 5f",
        "",
    ]
    if run.pinned:
        lines += ["* the filter's integrating node held by a source, whose current is the pump's net",
                  "* current with vctrl rippling as it does in lock",
                  f"vpin xtop.xfilter.nz 0 {run.vctrl:.6f}"]
    else:
        lines += ["* vctrl test pin held through 1 kOhm until the hold ends, then left open",
                  f"bhold vctrl 0 i = (v(vctrl) - {run.vctrl:.6f})/1k*(time < {hold:.6e} ? 1 : 0)"]
    if run.model is None:
        saved, step, tmax = SAVED, 1e-12, TMAX
        lines += [
            "* varactor gate held at its operating point while the tank starts, as in benches/tank.inc,",
            "* because its feed would take microseconds to undo the pull of the swing building up",
            "cgate_memory gate_memory 0 1u",
            "bgate_memory gate_memory 0 i = (v(gate_memory) - v(xtop.xvco.vg))/1e6*(time < 5e-9 ? 1 : 0)",
            "bgate_hold xtop.xvco.vg 0 i = (v(xtop.xvco.vg) - v(gate_memory))/100*(time < 5e-9 ? 1 : 0)",
        ]
        lines += [
            f".ic v(vctrl)={run.vctrl:.5f} v(xtop.tp)={{vcc{run.kick:+.3f}}} v(xtop.tn)={{vcc{-run.kick:+.3f}}}",
            "* a larger gmin and a small kick clear a VBIC time-step failure at the first time points,",
            "* and the operating point under the kick needs more than the default 100 iterations",
            "* in the bias core at some band codes",
            f".option method={method} gmin=1e-11 itl1=500",
        ]
    else:
        saved = MODEL_SAVED + (" i(vpin)" if run.pinned else "")
        step, tmax = 10e-12, MODEL_TMAX
        lines += [*run.model.cards(span=tmax), f".ic v(vctrl)={run.vctrl:.6f}",
                  "* gear takes about a third more time points than trap in this top. The time-step",
                  "* failure of the bias block's npn under trap at slow went away once the oscillator",
                  "* stopped forcing sub-picosecond steps, and a deck that still fails is rerun with gear",
                  f".option method={method} gmin=1e-11 itl1=500"]
    lines += [
        *run.extra,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {step:.0e} {run.stop:.6e} {run.save_from:.6e} {tmax:.3e}",
        f"wrdata loop.txt {saved}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_centres(t, level, ref_edges, start, stop):
    """Pulse centres: the largest excursion of the level from its median in each reference cycle.

    The extremum is refined by a parabola through the sample and its two neighbours.
    """
    ref = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
    if ref.size < 2:
        raise ValueError(f"fewer than two reference edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    centres = []
    for first, last in zip(ref[:-1], ref[1:]):
        inside = np.flatnonzero((t >= first) & (t < last))
        if inside.size < 20:
            raise ValueError(f"too few samples between {first * 1e9:.3f} and {last * 1e9:.3f} ns")
        deviation = np.abs(level[inside] - np.median(level[inside]))
        peak = int(np.argmax(deviation))
        if deviation[peak] < 5 * np.median(deviation) or deviation[peak] < 5e-3:
            raise ValueError(f"no pulse after {first * 1e9:.3f} ns")
        if 0 < peak < inside.size - 1:
            times = t[inside[peak - 1:peak + 2]]
            curve = np.polyfit(times - times[1], deviation[peak - 1:peak + 2], 2)
            vertex = -curve[1] / (2 * curve[0]) if curve[0] < 0 else 0.0
            centres.append(times[1] + float(np.clip(vertex, times[0] - times[1], times[2] - times[1])))
        else:
            centres.append(t[inside[peak]])
    return np.array(centres)


class Result:
    """Edges and levels of one loop run."""

    def __init__(self, path, vdd):
        self.t, columns = waveform.read_wrdata(path)
        self.vdd = vdd
        self.tank = columns["v(xtop.tp)"] - columns["v(xtop.tn)"]
        self.refc = columns["v(xtop.refc)"]
        self.fb = columns["v(fb)"]
        self.vctrl = columns["v(vctrl)"]
        self.flag = columns["v(flag)"]
        self.injp = columns["v(xtop.injp)"]
        self.current = sum(columns[name] for name in PAIR)
        self.chain = [columns[f"v(xtop.{name})"] for name in ("c2", "c4", "c8")]
        self.icc = -columns["i(vvcc)"]
        self.idd = -columns["i(vvdd)"]
        self.osc_edges = edges.crossings(self.t, self.tank, 0.0, "rise")
        self.ref_edges = edges.crossings(self.t, self.refc, vdd / 2, "rise")
        self.fb_edges = edges.crossings(self.t, self.fb, vdd / 2, "rise")

    def period(self, start, stop):
        return 1 / edges.frequency(self.t, self.tank, 0.0, start, stop)

    def pulses(self, start, stop):
        return pulse_centres(self.t, self.injp, self.ref_edges, start, stop)

    def centroids(self, start, stop):
        """Centroid of the injection pair's current in each reference cycle."""
        return centroids(self.t, self.current, self.ref_edges, start, stop)

    def misalignment(self, times):
        """Times against the tank's nearest zero crossing, in tank cycles."""
        crossings = edges.crossings(self.t, self.tank, 0.0, "both")
        period = float(np.median(np.diff(crossings))) * 2
        return misalignment(times, crossings, period)

    def offset(self, fb_edge):
        """fb edge less the nearest reference edge at the pfd."""
        nearest = self.ref_edges[np.argmin(np.abs(self.ref_edges - fb_edge))]
        return fb_edge - nearest


def simulate(setup, run, name, timeout=3600):
    folder = setup.folder / name
    spice.run(deck(run, setup.vdd), folder, setup.header, setup.netlist, timeout=timeout)
    return folder / "loop.txt"


def switched_deck(run, vdd, changes, probes=(), title="lastide loop"):
    """Deck of run with held control pins switched at set times, and extra vectors written.

    changes maps a pin name to its (time, level) pairs, in order; the pin starts at the level that
    run gives it. The switched pins get the PWL source and kit inverter of control(). Delay codes
    change through run.delay_changes instead.
    """
    levels = {"inj_en": run.injection, "det_en": run.detector, "pump_en": run.pump}
    levels.update({f"b{bit}": bool(run.band >> bit & 1) for bit in range(5)})
    text = deck(run, vdd, title)
    for name, points in changes.items():
        if name not in levels:
            raise ValueError(f"{name} is not a control pin that a run holds")
        held = control(name, levels[name], vdd)
        if text.count(held) != 1:
            raise ValueError(f"{name} is not held once in the deck")
        text = text.replace(held, control(name, levels[name], vdd, points))

    # extra vectors on the save and wrdata lines
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.startswith("save ") or line.startswith("wrdata "):
            lines[index] = " ".join([line, *probes])
    return "\n".join(lines)


def simulate_switched(setup, run, name, changes, probes=()):
    folder = setup.folder / name
    spice.run(switched_deck(run, setup.vdd, changes, probes), folder, setup.header, setup.netlist)
    return folder / "loop.txt"
