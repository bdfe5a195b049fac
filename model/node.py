"""Pump gain and loaded vctrl node measured on transistors at the corner, for the linear loop."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lastide import edges, spice, waveform

ROOT = spice.ROOT
NODE_DECK = ROOT / "benches" / "blocks" / "loop_filter.sp"
TREF = 4e-9
RELEASE = 20e-9
FIRST_EDGE = 1e-9
# the skew stays near the phase errors of lock, because the net charge is not linear in the skew
# far from it
SKEW = 25e-12
# reference cycles after the release at each fb skew, and how many at the end of each are read
SEGMENTS = ((0.0, 10), (SKEW, 10), (-SKEW, 10))
READ = 6
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def points(vdd):
    """vctrl points of every measurement: 0.3 V, vdd/2 and vdd - 0.3 V."""
    return (0.3, round(vdd / 2, 6), round(vdd - 0.3, 6))


def figures(log):
    """Every 'name = number' line of an ngspice log, as a dict."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise RuntimeError(f"{where} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# pump

@dataclass(frozen=True)
class Pump:
    """Pump gain and offset at one held vctrl, from the real pfd's net charge per cycle."""

    vctrl: float
    up: float
    down: float
    offset_charge: float
    static_offset: float
    fundamental: float = 0.0

    @property
    def current(self):
        return (self.up + self.down) / 2

    @property
    def mismatch(self):
        return 2 * (self.up - self.down) / (self.up + self.down)


def clock_edges(stop, vdd):
    """PWL of the 500 MHz divider clock, each edge moved by its segment's fb skew."""
    boundaries = [RELEASE + FIRST_EDGE - TREF / 2]
    skews = []
    for skew, cycles in SEGMENTS:
        skews.append(skew)
        boundaries.append(boundaries[-1] + cycles * TREF)
    points = [(0.0, 0.0)]
    rise = 0.93e-9
    while rise < stop:
        segment = int(np.searchsorted(boundaries, rise)) - 1
        shifted = rise + (skews[segment] if 0 <= segment < len(skews) else 0.0)
        points += [(shifted, 0.0), (shifted + 30e-12, vdd), (shifted + 1.0e-9, vdd), (shifted + 1.03e-9, 0.0)]
        rise += TREF / 2
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def pump_deck(vctrl, vdd):
    stop = RELEASE + FIRST_EDGE + (sum(cycles for _, cycles in SEGMENTS) - 0.5) * TREF + 1e-9
    return f"""pump gain through the pfd at vctrl {vctrl:.4f} v
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vpump vddp 0 {{vdd}}

* enables and holds behind kit inverters
venin enin 0 dc 0
xendrv en enin vdd 0 sg13g2_inv_1
vprein prein 0 dc {{vdd}}
xpredrv preset prein vdd 0 sg13g2_inv_1
vrstin rstin 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {{vdd}})
xrstdrv rst rstin vdd 0 sg13g2_inv_1
vdivin divin 0 pwl(0 0 3.5n 0 3.55n {{vdd}})
xdivdrv divrst divin vdd 0 sg13g2_inv_1

* bias block, unused outputs into diode loads like the blocks' own mirrors
xbias en ib1 ib2 ib3 ib4 ib5 ib6 ibref ib8 ib9 ib10 ibcp vcc vdd 0 bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
xload4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u
xload5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u
xload6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u
xload8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=1u
xload9 ib9 ib9 0 0 sg13_lv_nmos w=2u l=1u
xload10 ib10 ib10 0 0 sg13_lv_nmos w=2u l=1u

* reference, 250 mhz cmos source with 50 ohm and 50 ps edges into the real buffer
vrefsrc refsrc 0 pulse(0 {{vdd}} 1n 50p 50p 1.95n 4n)
rrefsrc refsrc ref 50
xrefbuf ref refp refn refc en ibref vcc vdd 0 ref_buffer
crefp refp 0 40f ; delay line input, estimate
crefn refn 0 40f ; delay line input, estimate

* feedback from the real divider, its clock edges moved by the skew of each segment
vclksrc clksrc 0 pwl({clock_edges(stop, vdd)})
xclkdrv clkb clksrc vdd 0 sg13g2_inv_2
xclkbuf clk clkb vdd 0 sg13g2_inv_2
xdiv clk divrst fb vdd 0 tspc_div2

* pfd into the pump and filter on a held vctrl
xpfd refc fb rst up dn vdd 0 pfd
xpump up dn vctrl preset en ibcp vddp 0 charge_pump
xfilter vctrl 0 loop_filter
vhold vctrl 0 dc {vctrl:.6f}

.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6e} 0 20p
wrdata pump.txt v(refc) v(fb) i(vhold)
rusage all
.endc
.end
"""


def cycle_charges(t, refc, fb, current, vdd):
    """Net charge into vctrl, fb less ref at the pfd, and the current's complex component at the
    reference rate, for each reference edge after the release.

    Each cycle is taken from half a period before its reference edge to half a period after, so a
    pulse that starts ahead of the edge is still counted whole.
    """
    t, refc, fb, current = waveform.arrays(t, refc, fb, current)
    ref_edges = edges.crossings(t, refc, vdd / 2, "rise")
    fb_edges = edges.crossings(t, fb, vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > RELEASE) & (ref_edges - TREF / 2 >= t[0])
                          & (ref_edges + TREF / 2 <= t[-1])]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError(f"{ref_edges.size} reference and {fb_edges.size} fb edges after the release")
    charges, phases, fundamentals = [], [], []
    for edge in ref_edges:
        inside = (t >= edge - TREF / 2) & (t <= edge + TREF / 2)
        charges.append(np.trapezoid(current[inside], t[inside]))
        rotation = np.exp(-2j * np.pi * (t[inside] - edge) / TREF)
        fundamentals.append(2 * np.trapezoid(current[inside] * rotation, t[inside]) / TREF)
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > TREF / 4:
            raise ValueError(f"no fb edge within a quarter period of the reference edge at {edge * 1e9:.3f} ns")
        phases.append(nearest - edge)
    return np.array(charges), np.array(phases), np.array(fundamentals)


def pump_gain(charges, phases, fundamentals, vctrl, segments=SEGMENTS, read=READ):
    """Up and down gain (A) and offset from the cycles at zero, positive and negative fb skew.

    fb late (phase above zero) lengthens the up pulse, so the charge rises with the phase. The
    reference-rate current in lock is interpolated to the static offset between the segments.
    """
    charges = np.asarray(charges, dtype=float)
    phases = np.asarray(phases, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=complex)
    total = sum(cycles for _, cycles in segments)
    if charges.size < total or phases.size != charges.size or fundamentals.size != charges.size:
        raise ValueError(f"{charges.size} cycles measured, the segments need {total}")
    means = {}
    start = 0
    for skew, cycles in segments:
        last = slice(start + cycles - read, start + cycles)
        means[skew] = (float(np.mean(charges[last])), float(np.mean(phases[last])),
                       complex(np.mean(fundamentals[last])))
        start += cycles
    skews = sorted(means)
    if len(skews) != 3 or not skews[0] < 0 == skews[1] < skews[2]:
        raise ValueError(f"the segments need a negative, a zero and a positive skew, got {skews}")
    (q_low, p_low, i_low), (q_zero, p_zero, i_zero), (q_high, p_high, i_high) = (means[skew] for skew in skews)
    if not (p_low < p_zero < p_high):
        raise ValueError(f"the measured phases {p_low * 1e12:.1f}, {p_zero * 1e12:.1f} and "
                         f"{p_high * 1e12:.1f} ps do not follow the skews")
    up = (q_high - q_zero) / (p_high - p_zero)
    down = (q_zero - q_low) / (p_zero - p_low)
    if up <= 0 or down <= 0:
        raise ValueError(f"the net charge does not rise with the phase (up {up * 1e6:.1f} uA, "
                         f"down {down * 1e6:.1f} uA)")
    held = p_zero - q_zero / ((up + down) / 2)
    if held >= p_zero:
        fundamental = i_zero + (i_high - i_zero) * (held - p_zero) / (p_high - p_zero)
    else:
        fundamental = i_zero + (i_low - i_zero) * (held - p_zero) / (p_low - p_zero)
    return Pump(vctrl, up, down, q_zero, -held, float(abs(fundamental)))


def measure_pump(setup, vctrl):
    folder = Path(setup.folder) / f"pump_{vctrl:.4f}"
    spice.run(pump_deck(vctrl, setup.vdd), folder, setup.header, setup.netlist)
    return read_pump(folder, vctrl, setup.vdd)


def read_pump(folder, vctrl, vdd):
    t, columns = waveform.read_wrdata(Path(folder) / "pump.txt")
    cycles = cycle_charges(t, columns["v(refc)"], columns["v(fb)"], columns["i(vhold)"], vdd)
    return pump_gain(*cycles, vctrl)


# loaded node

@dataclass(frozen=True)
class NodeTable:
    """Admittance of the loaded vctrl node and of the varactor feed alone, tank stopped (AC)."""

    vctrl: float
    frequency: np.ndarray
    admittance: np.ndarray
    feed: np.ndarray
    feed_stopped: float
    feed_running: float
    figures: dict

    def impedance(self, running=True):
        if not running:
            return 1 / self.admittance
        return 1 / running_admittance(self.frequency, self.admittance, self.feed,
                                      self.feed_running / self.feed_stopped)


def running_admittance(frequency, admittance, feed, ratio):
    """Node admittance with the feed's capacitance scaled by ratio, its series resistance kept.

    The feed's impedance at each frequency is split into a series resistance and capacitance,
    and only the capacitance is scaled, because the tank's swing moves the varactor's mean
    capacitance and leaves the rppd feed resistors as they are.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    feed = np.asarray(feed, dtype=complex)
    if not (frequency.shape == admittance.shape == feed.shape):
        raise ValueError("frequency, node and feed tables differ in length")
    if not np.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"the running to stopped feed capacitance ratio is {ratio}")
    omega = 2 * np.pi * frequency
    series = 1 / feed
    resistance = series.real
    capacitance = -1 / (omega * series.imag)
    if np.any(capacitance <= 0):
        raise ValueError("the feed admittance is not capacitive at every frequency")
    scaled = 1 / (resistance + 1 / (1j * omega * capacitance * ratio))
    return admittance - feed + scaled


def node_deck(vctrl):
    text = NODE_DECK.read_text()
    line = ".param vctl={vdd/2} vstep=0.02"
    if text.count(line) != 1:
        raise RuntimeError(f"{NODE_DECK} does not set vctl once as '{line}'")
    return text.replace(line, f".param vctl={vctrl:.6f} vstep=0.02")


def measure_node(setup, vctrl):
    folder = Path(setup.folder) / f"node_{vctrl:.4f}"
    log = spice.run(node_deck(vctrl), folder, setup.header, setup.netlist)
    return read_node(folder, vctrl, log)


def read_node(folder, vctrl, log):
    folder = Path(folder)
    found = figures(log)
    stopped, running = need(found, ("feed_cap_stopped_pf", "feed_cap_running_pf"), folder / "deck.log")
    f, columns = waveform.read_wrdata(folder / "node.txt")
    admittance = columns["node_re"] + 1j * columns["node_im"]
    feed = columns["feed_re"] + 1j * columns["feed_im"]
    return NodeTable(vctrl, f, admittance, feed, stopped * 1e-12, running * 1e-12, found)


def measure(setup, where=None, workers=2):
    """Pump and loaded node at each vctrl point (default points()), at most workers ngspice runs at a time."""
    where = points(setup.vdd) if where is None else where
    with ThreadPoolExecutor(max_workers=workers) as pool:
        nodes = [pool.submit(measure_node, setup, vctrl) for vctrl in where]
        pumps = [pool.submit(measure_pump, setup, vctrl) for vctrl in where]
        return [job.result() for job in pumps], [job.result() for job in nodes]
