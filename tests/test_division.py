import numpy as np
import pytest

from lastide import division

F_TANK = 8e9
POINTS = 40


def tank_and_clock(periods=6, swallow=None, duty=0.5, stop=None):
    """A tank sine and a clock that rises every 32 tank cycles, with one period lengthened by a cycle at swallow."""
    cycles = 32 * periods + 40
    t = np.arange(cycles * POINTS) / (POINTS * F_TANK)
    tank = np.sin(2 * np.pi * F_TANK * t)

    # the clock rises 0.3 of a tank cycle after a rising tank crossing
    starts = []
    cycle = 5
    for period in range(periods + 1):
        starts.append(cycle)
        cycle += 33 if period == swallow else 32
    rises = (np.array(starts) + 0.3) / F_TANK
    if stop is not None:
        rises = rises[rises < stop]
    clock = np.zeros_like(t)
    for rise in rises:
        clock[(t >= rise) & (t < rise + duty * 32 / F_TANK)] = 1.2
    return t, clock, tank, rises


def test_known_counts():
    t, clock, tank, rises = tank_and_clock()
    edges, counts = division.period_counts(t, clock, tank, 0.6, 0.0)
    assert edges.size == rises.size
    assert list(counts) == [32] * (rises.size - 1)
    assert edges == pytest.approx(rises, abs=1 / (POINTS * F_TANK))


def test_swallowed_cycle_shows():
    t, clock, tank, _ = tank_and_clock(swallow=2)
    _, counts = division.period_counts(t, clock, tank, 0.6, 0.0)
    assert list(counts) == [32, 32, 33, 32, 32, 32]


def test_delay_drift_near_a_tank_edge_keeps_the_count():
    # fb sits just before a tank edge and drifts across it, which moves no whole cycle
    t, clock, tank, rises = tank_and_clock()
    drift = np.array([0.0, 0.04, -0.03, 0.05, 0.0, -0.04, 0.02]) + 0.68
    shifted = np.zeros_like(clock)
    for rise, late in zip(rises, drift):
        start = rise + late / F_TANK
        shifted[(t >= start) & (t < start + 16 / F_TANK)] = 1.2
    edges, counts = division.period_counts(t, shifted, tank, 0.6, 0.0)
    assert list(counts) == [32] * 6


def test_start_drops_earlier_edges():
    t, clock, tank, rises = tank_and_clock()
    edges, counts = division.period_counts(t, clock, tank, 0.6, rises[2] + 1e-12)
    assert edges.size == rises.size - 3
    assert counts.size == rises.size - 4


def test_no_period_fails():
    t, clock, tank, rises = tank_and_clock()
    with pytest.raises(ValueError, match="no period"):
        division.period_counts(t, clock, tank, 0.6, rises[-1])
    with pytest.raises(ValueError):
        division.period_counts(t[:-1], clock, tank, 0.6, 0.0)


def test_stopped_clock():
    t, clock, tank, rises = tank_and_clock(stop=15e-9)
    edges, _ = division.period_counts(t, clock, tank, 0.6, 0.0)
    assert division.stopped(edges, t[-1], 32, F_TANK)
    t, clock, tank, rises = tank_and_clock()
    edges, _ = division.period_counts(t, clock, tank, 0.6, 0.0)
    assert not division.stopped(edges, rises[-1] + 40 / F_TANK, 32, F_TANK)


@pytest.mark.parametrize("duty", [0.3, 0.62])
def test_known_duty(duty):
    t, clock, tank, rises = tank_and_clock(duty=duty)
    duties = division.duty_by_period(t, clock, 0.6, [(rises[0], rises[3]), (rises[3], rises[6])])
    assert duties == pytest.approx([100 * duty] * 2, abs=0.2)


def test_duty_needs_whole_cycles():
    t, clock, tank, rises = tank_and_clock()
    with pytest.raises(ValueError, match="no whole cycle"):
        division.duty_by_period(t, clock, 0.6, [(rises[0] + 1e-12, rises[1] - 1e-12)])


def test_worst_in_both_orders():
    assert division.worst_from([49.0, 56.0, 47.0]) == 56.0
    assert division.worst_from([56.0, 49.0, 43.0]) == 43.0
    assert division.worst_from([43.0, 56.0]) == 43.0
    with pytest.raises(ValueError):
        division.worst_from([])
