import numpy as np
import pytest

from model.node import (FIRST_EDGE, RELEASE, SEGMENTS, TREF, clock_edges, cycle_charges, figures, need,
                        pump_gain, running_admittance)

VDD = 1.2
OVERLAP = 300e-12
STEP = 1e-12


def pfd_waveforms(up, down, skews=SEGMENTS, spike=0.0):
    """refc, fb and the pump's net current of an ideal tri-state pfd with the given skews."""
    cycles = sum(count for _, count in skews)
    edges = RELEASE + FIRST_EDGE + np.arange(cycles) * TREF
    phases = np.concatenate([np.full(count, skew) for skew, count in skews])
    t = np.arange(0, edges[-1] + TREF, STEP)
    refc = np.zeros_like(t)
    fb = np.zeros_like(t)
    current = np.zeros_like(t)
    for edge, phase in zip(edges, phases):
        late = edge + phase
        reset = max(edge, late) + OVERLAP
        refc[(t >= edge) & (t < edge + TREF / 2)] = VDD
        fb[(t >= late) & (t < late + TREF / 2)] = VDD
        current[(t >= edge) & (t < reset)] += up
        current[(t >= late) & (t < reset)] -= down
        current[(t >= reset) & (t < reset + 20e-12)] += spike
    return t, refc, fb, current


def test_gain_and_offset_of_unequal_currents_in_both_orders():
    for up, down in ((420e-6, 380e-6), (380e-6, 420e-6)):
        pump = pump_gain(*cycle_charges(*pfd_waveforms(up, down), VDD), 0.6)
        assert pump.up == pytest.approx(up, rel=0.01)
        assert pump.down == pytest.approx(down, rel=0.01)
        assert pump.current == pytest.approx(400e-6, rel=0.01)
        offset = (up - down) * OVERLAP / 400e-6
        assert pump.static_offset == pytest.approx(offset, abs=1.5e-12)
        assert np.sign(pump.static_offset) == np.sign(up - down)


def test_reference_rate_current_of_a_known_pulse():
    # equal currents leave only the spike after each reset, 20 ps of 1 mA: 20 fC a cycle, so
    # the offset moves the phase to cancel it and the fundamental is that of the residual pulses
    pump = pump_gain(*cycle_charges(*pfd_waveforms(400e-6, 400e-6, spike=1e-3), VDD), 0.6)
    assert pump.static_offset == pytest.approx(20e-15 / 400e-6, rel=0.05)
    t, refc, fb, current = pfd_waveforms(400e-6, 400e-6, skews=((0.0, 26),))
    charges, _, fundamentals = cycle_charges(t, refc, fb, current, VDD)
    assert np.all(np.abs(fundamentals) == pytest.approx(0.0, abs=1e-9))
    t, refc, fb, current = pfd_waveforms(400e-6, 0.0, skews=((0.0, 26),))
    charges, _, fundamentals = cycle_charges(t, refc, fb, current, VDD)
    assert charges == pytest.approx(np.full(charges.size, 400e-6 * OVERLAP), rel=0.01)
    assert np.abs(fundamentals) == pytest.approx(np.full(charges.size, 2 * 400e-6 * OVERLAP / TREF), rel=0.02)


def test_gain_needs_every_segment_and_rising_charge():
    t, refc, fb, current = pfd_waveforms(400e-6, 400e-6)
    cycles = cycle_charges(t, refc, fb, current, VDD)
    with pytest.raises(ValueError):
        pump_gain(*(values[:10] for values in cycles), 0.6)
    with pytest.raises(ValueError):
        pump_gain(*cycle_charges(t, refc, fb, -current, VDD), 0.6)
    with pytest.raises(ValueError):
        cycle_charges(t, refc, np.zeros_like(fb), current, VDD)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        cycle_charges(t, refc, fb, broken, VDD)


def test_clock_edges_move_by_the_segment_skew():
    text = clock_edges(120e-9, VDD).split()
    values = np.array(text, dtype=float).reshape(-1, 2)
    rises = values[1:][::4, 0]
    gaps = np.diff(rises)
    assert np.sum(np.abs(gaps - TREF / 2) > 1e-15) == 2
    assert np.max(gaps) == pytest.approx(TREF / 2 + SEGMENTS[1][0])
    assert np.min(gaps) == pytest.approx(TREF / 2 + SEGMENTS[2][0] - SEGMENTS[1][0])


def test_running_admittance_scales_only_the_feed_capacitance():
    f = np.logspace(5, 9, 41)
    s = 2j * np.pi * f
    feed = 1 / (1e3 + 1 / (s * 0.9e-12))
    rest = s * 2e-12 + 1 / (4e3 + 1 / (s * 60e-12))
    scaled = running_admittance(f, rest + feed, feed, 1.2)
    assert scaled == pytest.approx(rest + 1 / (1e3 + 1 / (s * 1.08e-12)), rel=1e-9)
    assert running_admittance(f, rest + feed, feed, 1.0) == pytest.approx(rest + feed, rel=1e-12)
    with pytest.raises(ValueError):
        running_admittance(f, rest + feed, 1 / (1e3 + s * 1e-9), 1.1)
    with pytest.raises(ValueError):
        running_admittance(f, rest + feed, feed, float("nan"))
    with pytest.raises(ValueError):
        running_admittance(f[:-1], rest + feed, feed, 1.1)


def test_figures_read_printed_lines_only():
    log = "noise\nz_1mhz_kohm = 8.86302\nfeed_cap_running_pf = \nError: x\n  swing = -1.5e-3  \n"
    found = figures(log)
    assert found == {"z_1mhz_kohm": 8.86302, "swing": -1.5e-3}
    assert need(found, ["swing"], "deck") == [-1.5e-3]
    with pytest.raises(RuntimeError, match="feed_cap_running_pf"):
        need(found, ["feed_cap_running_pf"], "deck")


def test_node_deck_sets_the_vctrl_point(tmp_path, monkeypatch):
    from model import node

    text = node.node_deck(0.3)
    assert ".param vctl=0.300000 vstep=0.02" in text
    assert "vctl={vdd/2}" not in text
    broken = tmp_path / "deck.sp"
    broken.write_text(node.NODE_DECK.read_text().replace(".param vctl={vdd/2}", ".param vctl=0.6"))
    monkeypatch.setattr(node, "NODE_DECK", broken)
    with pytest.raises(RuntimeError, match="vctl"):
        node.node_deck(0.3)
