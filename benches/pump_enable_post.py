"""Print the pump's up and down turn-on after pump_en and the net charge that enabling it puts on vctrl."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lastide import edges, post  # noqa: E402
from lastide.waveform import arrays, read_wrdata  # noqa: E402

# the final current is the mean of the last FINAL of the run, and the current is on from the time
# after which it stays above ON of that
FINAL = 100e-9
ON = 0.9
# a cycle counts as pumped where its net charge exceeds ACTIVE of the steady run's late cycles
ACTIVE = 0.5
LATE_CYCLES = 20
COLUMNS = ["i(vhold)", "v(en)", "v(up)", "v(dn)", "v(vdd)"]


def columns(path):
    t, values = read_wrdata(path)
    missing = [name for name in COLUMNS if name not in values]
    if missing:
        raise ValueError(f"{Path(path).name}: no column {', '.join(missing)}")
    return arrays(t, *(values[name] for name in COLUMNS))


def enable_time(t, en, supply):
    """The one rising crossing of pump_en through mid supply."""
    level = supply / 2
    rising = np.flatnonzero((en[:-1] < level[:-1]) & (en[1:] >= level[1:]))
    if rising.size != 1 or np.any(en[rising[0] + 1:] < level[rising[0] + 1:]):
        raise ValueError(f"pump_en must rise once and stay high, it rises {rising.size} times")
    index = rising[0]
    fraction = (level[index] - en[index]) / (en[index + 1] - en[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def turn_on(t, current, enabled, sign=1.0, final=FINAL, on=ON):
    """Time after enabled from which sign times current stays above on times its final mean."""
    current = sign * np.asarray(current, dtype=float)
    late = t >= t[-1] - final
    if t[-1] - final <= enabled:
        raise ValueError("the run ends before its final window starts after pump_en")
    level = float(np.mean(current[late]))
    if level <= 0:
        raise ValueError(f"the held current reads {level * 1e6:.3f} uA at the end, it must flow")
    below = np.flatnonzero((t >= enabled) & (current < on * level))
    if below.size == 0:
        return 0.0, level
    last = below[-1]
    if last + 1 >= t.size:
        raise ValueError("the current is below its final level at the end of the run")
    # the crossing between the last sample below and the next
    fraction = (on * level - current[last]) / (current[last + 1] - current[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - enabled), level


def cycle_charges(t, current, centres, period):
    """Net charge through the held source in the window of one period about each centre."""
    steps = np.diff(t) * (current[1:] + current[:-1]) / 2
    charge = np.concatenate(([0.0], np.cumsum(steps)))
    return np.interp(centres + period / 2, t, charge) - np.interp(centres - period / 2, t, charge)


def enable_charge(sequenced, steady, centres, period):
    """Charge that enabling the pump adds, the count of cycles before it acts and the last cycles' difference.

    sequenced and steady are (t, current) of the run with pump_en raised with the pfd release and of
    the run with it high from the start. Each cycle of the sequenced run counts from the one in which
    its net charge first reaches ACTIVE of the steady run's late cycles; from there on each cycle is
    compared with the steady run's, and every charge before it counts as it is.
    """
    charge_a = cycle_charges(*sequenced, centres, period)
    charge_b = cycle_charges(*steady, centres, period)
    late = float(np.median(charge_b[-LATE_CYCLES:]))
    if late == 0:
        raise ValueError("the steady run pumps no net charge a cycle, so no cycle can be told pumped")
    pumped = charge_a / late >= ACTIVE
    if not np.any(pumped):
        raise ValueError("the pump never acts in the sequenced run")
    first = int(np.argmax(pumped))
    if not np.all(pumped[first:]):
        raise ValueError(f"the sequenced run skips cycles after it first acts in cycle {first}")
    difference = charge_a.copy()
    difference[first:] -= charge_b[first:]
    tail = float(np.sum(difference[-LATE_CYCLES:]))
    return float(np.sum(difference)), first, tail


def held(path, sign):
    t, current, en, _, _, supply = columns(path)
    enabled = enable_time(t, en, supply)
    return turn_on(t, current, enabled, sign)


def lines(folder):
    folder = Path(folder)
    up, up_level = held(folder / "enable_up.txt", 1.0)
    dn, dn_level = held(folder / "enable_dn.txt", -1.0)
    figures = [
        f"up_on_ns = {up * 1e9:.2f}",
        f"dn_on_ns = {dn * 1e9:.2f}",
        f"up_final_ua = {up_level * 1e6:.3f}",
        f"dn_final_ua = {dn_level * 1e6:.3f}",
        f"turn_on_ns = {max(up, dn) * 1e9:.2f}",
    ]
    t_a, current_a, en_a, _, _, supply_a = columns(folder / "enable_sequenced.txt")
    t_b, current_b, en_b, up_b, _, supply_b = columns(folder / "enable_steady.txt")
    enabled = enable_time(t_a, en_a, supply_a)
    if np.any(en_b < supply_b / 2):
        raise post.Partial(figures, "enable_steady.txt: pump_en is not high throughout")
    # the cycles are centred on up's rising edges in the steady run, each ref edge
    rising = edges.crossings(t_b, up_b, float(np.median(supply_b)) / 2, "rise")
    if rising.size < LATE_CYCLES + 2:
        raise post.Partial(figures, f"enable_steady.txt: up rises {rising.size} times, too few cycles")
    period = float(np.median(np.diff(rising)))
    centres = rising[(rising - period / 2 >= enabled) & (rising + period / 2 <= t_b[-1])]
    if centres.size < LATE_CYCLES + 2 or centres[0] - period / 2 - enabled > period:
        raise post.Partial(figures, "the cycles after pump_en do not cover the run")
    # the charge between pump_en and the first window
    lead = cycle_charges(t_a, current_a, np.array([(enabled + centres[0] - period / 2) / 2]),
                         centres[0] - period / 2 - enabled)[0]
    charge, first, tail = enable_charge((t_a, current_a), (t_b, current_b), centres, period)
    return figures + [
        f"held_off_cycles = {first}",
        f"enable_charge_fc = {(charge + lead) * 1e15:.2f}",
        f"enable_charge_last_cycles_fc = {tail * 1e15:.2f}",
    ]


def main():
    return post.run("pump enable run", lines)


if __name__ == "__main__":
    sys.exit(main())
