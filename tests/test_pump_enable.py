import numpy as np
import pytest

from benches import pump_enable_post as post
from lastide.post import Partial

STEP = 1e-9
ENABLE = 10e-9


def held(on=150e-9, level=500e-6, sign=1.0, stop=1e-6, undershoot=0.0):
    """A held-state run whose current rises linearly from pump_en to level at on."""
    t = np.arange(0, round(stop / STEP) + 1) * STEP
    en = np.where(t >= ENABLE, 1.2, 0.0)
    ramp = np.clip((t - ENABLE) / on, 0.0, 1.0) * level
    if undershoot:
        # one dip below the 90 % level long after the ramp
        ramp = np.where((t > 400e-9) & (t < 410e-9), level * (1 - undershoot), ramp)
    return t, sign * ramp, en, np.full_like(t, 1.2)


def test_enable_time_between_samples():
    t = np.arange(0, 20) * STEP
    en = np.where(t >= 10e-9, 1.2, 0.0)
    assert post.enable_time(t, en, np.full_like(t, 1.2)) == pytest.approx(9.5e-9)


def test_enable_that_falls_again_fails():
    t = np.arange(0, 20) * STEP
    en = np.where((t >= 5e-9) & (t < 15e-9), 1.2, 0.0)
    with pytest.raises(ValueError):
        post.enable_time(t, en, np.full_like(t, 1.2))


def test_turn_on_of_a_ramp():
    t, current, en, vdd = held(on=150e-9)
    enabled = post.enable_time(t, en, vdd)
    time, level = post.turn_on(t, current, enabled)
    assert level == pytest.approx(500e-6)
    # 90 % of a 150 ns ramp from the step at 10 ns, measured from the enable crossing at 9.5 ns
    assert time == pytest.approx(135.5e-9, abs=0.1e-9)


def test_turn_on_of_a_sink_with_its_sign():
    t, current, en, vdd = held(on=50e-9, sign=-1.0)
    time, level = post.turn_on(t, current, post.enable_time(t, en, vdd), sign=-1.0)
    assert level == pytest.approx(500e-6) and time == pytest.approx(45.5e-9, abs=0.1e-9)


def test_a_later_dip_counts_as_not_yet_on():
    t, current, en, vdd = held(on=50e-9, undershoot=0.2)
    time, _ = post.turn_on(t, current, post.enable_time(t, en, vdd))
    assert time > 390e-9


def test_a_current_that_never_flows_fails():
    t, current, en, vdd = held(level=0.0)
    with pytest.raises(ValueError):
        post.turn_on(t, current + 0.0, post.enable_time(t, en, vdd))


PERIOD = 4e-9
CENTRES = 12e-9 + np.arange(120) * PERIOD


def clocked(per_cycle=-50e-15, extra=0.0, gate=0.0, early=0.0, stop=500e-9):
    """Net current of a pump with per_cycle charge at each ref edge from 12 ns, none before gate, and
    extra added once at 100 ns; early adds that charge to each cycle before gate."""
    t = np.arange(0, round(stop / 0.05e-9) + 1) * 0.05e-9
    current = np.zeros_like(t)
    for edge in CENTRES:
        charge = per_cycle if edge >= gate else early
        current[(t >= edge) & (t < edge + 0.4e-9)] += charge / 0.4e-9
    current[(t >= 100e-9 + 1e-9) & (t < 100e-9 + 2e-9)] += extra / 1e-9
    return t, current


def test_enable_charge_is_the_extra_charge():
    charge, first, tail = post.enable_charge(clocked(extra=-80e-15), clocked(), CENTRES, PERIOD)
    assert charge == pytest.approx(-80e-15, rel=1e-3)
    assert first == 0 and tail == pytest.approx(0.0, abs=1e-18)


def test_cycles_held_off_cost_nothing():
    charge, first, _ = post.enable_charge(clocked(gate=150e-9), clocked(), CENTRES, PERIOD)
    assert charge == pytest.approx(0.0, abs=1e-18)
    assert first == int(np.ceil((150e-9 - 12e-9) / PERIOD))


def test_cycles_pumped_one_way_while_turning_on_count_in_full():
    # the first cycles pump ten times the net charge, as a down side on before the up side does
    charge, first, _ = post.enable_charge(clocked(gate=100e-9, early=-500e-15), clocked(), CENTRES, PERIOD)
    assert first == 0
    assert charge == pytest.approx(22 * -450e-15, rel=1e-6)


def test_a_pump_that_never_acts_fails():
    with pytest.raises(ValueError):
        post.enable_charge(clocked(per_cycle=0.0), clocked(), CENTRES, PERIOD)


def test_a_pump_that_stops_again_fails():
    t, current = clocked()
    current[(t > 200e-9) & (t < 210e-9)] = 0.0
    with pytest.raises(ValueError):
        post.enable_charge((t, current), clocked(), CENTRES, PERIOD)


def write(path, t, columns):
    names = ["time", *columns]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                for row in zip(t, *columns.values())]
    path.write_text("\n".join(rows) + "\n")


def folder_with(tmp_path, extra=0.0):
    for name, sign in (("enable_up.txt", 1.0), ("enable_dn.txt", -1.0)):
        t, current, en, vdd = held(sign=sign)
        write(tmp_path / name, t, {"i(vhold)": current, "v(en)": en, "v(up)": vdd, "v(dn)": 0 * vdd,
                                   "v(vdd)": vdd})
    t, steady = clocked()
    _, sequenced = clocked(gate=120e-9, extra=extra)
    vdd = np.full_like(t, 1.2)
    up = np.zeros_like(t)
    for edge in CENTRES:
        up[(t >= edge) & (t < edge + 0.5e-9)] = 1.2
    write(tmp_path / "enable_sequenced.txt", t, {"i(vhold)": sequenced, "v(en)": np.where(t >= ENABLE, 1.2, 0.0),
                                                 "v(up)": up, "v(dn)": up, "v(vdd)": vdd})
    write(tmp_path / "enable_steady.txt", t, {"i(vhold)": steady, "v(en)": vdd, "v(up)": up, "v(dn)": up,
                                              "v(vdd)": vdd})
    return tmp_path


def test_figures_of_a_folder(tmp_path):
    lines = post.lines(folder_with(tmp_path, extra=30e-15))
    assert "turn_on_ns = 135.50" in lines
    assert "held_off_cycles = 27" in lines
    assert "enable_charge_fc = 30.00" in lines
