import numpy as np
import pytest

from lastide.lock import count_error, cycles, drift, lock_time, step_error

PERIOD = 4e-9
FIRST = 1e-9


def edges(offset, extra=None):
    """Reference, fb and oscillator edges for per-cycle fb offsets; extra adds oscillator edges to cycles."""
    offset = np.asarray(offset)
    ref = FIRST + PERIOD * np.arange(offset.size + 1)
    fb = ref[:-1] + offset
    added = {} if extra is None else extra
    osc = []
    for k, start in enumerate(ref[:-1]):
        number = 32 + added.get(k, 0)
        osc.extend(start + 40e-12 + np.arange(number) * PERIOD / number)
    return ref, fb, np.array(osc)


def settling(size=200):
    # 48 ps decaying with 25 cycles, so 48 exp(-k/25) is first within 2 ps at k = 80
    return 20e-12 + 48e-12 * np.exp(-np.arange(size) / 25)


def test_cycles_counts_and_offsets():
    ref, fb, osc = edges([10e-12, -5e-12, 30e-12, 0.0], extra={2: 1})
    result = cycles(ref, fb, osc)
    assert result.start == pytest.approx(ref[:-1])
    assert list(result.count) == [32, 32, 33, 32]
    assert result.offset == pytest.approx([10e-12, -5e-12, 30e-12, 0.0], abs=1e-18)


def test_offset_sign_and_nearest_edge():
    ref = np.array([0.0, 4e-9, 8e-9])
    fb = np.array([-0.1e-9, 3.95e-9, 5e-9])
    osc = np.linspace(0.0, 8e-9, 65)[:-1]
    result = cycles(ref, fb, osc)
    assert result.offset == pytest.approx([-0.1e-9, -0.05e-9])
    assert list(result.count) == [32, 32]


def test_settling_lock_time():
    # within 2 ps from cycle 80; the eight-cycle means at both ends of a 32-cycle window differ by
    # 48 exp(-k/25) (1 - exp(-24/25)) (1 - exp(-8/25)) / (8 (1 - exp(-1/25))) = 25.9 exp(-k/25) ps,
    # which first falls under 1 ps at cycle 82
    result = cycles(*edges(settling()))
    assert lock_time(result) == pytest.approx(FIRST + 82 * PERIOD)
    assert count_error(result, lock_time(result)) == 0


def test_slow_drift_delays_lock():
    # 1.95 ps above the final offset at cycle 60, falling 0.1 ps a cycle; the first eight of a
    # window then average 1.6 - 0.1 (k - 60) ps against 0 for the last eight
    offset = np.concatenate([np.full(60, 30e-12), 1.95e-12 - 0.1e-12 * np.arange(20), np.zeros(120)])
    result = cycles(*edges(offset))
    assert lock_time(result) == pytest.approx(FIRST + 66 * PERIOD)
    assert lock_time(result, wander=3e-12) == pytest.approx(FIRST + 60 * PERIOD)


def test_drift_sign_and_short_input():
    ramp = np.arange(32) * 0.1e-12
    assert drift(ramp) == pytest.approx(2.4e-12)
    assert drift(-ramp) == pytest.approx(-2.4e-12)
    with pytest.raises(ValueError):
        drift(ramp[:10])


def test_drift_toward_a_static_offset_is_not_lock():
    # every cycle within 2 ps of the final value, but still moving 1.1 ps a 32 cycles
    offset = -73e-12 + 1.8e-12 - np.arange(120) * 0.05e-12
    with pytest.raises(ValueError, match="drift"):
        lock_time(cycles(*edges(offset)))


def test_slip_moves_lock_time():
    result = cycles(*edges(settling(), extra={120: 1}))
    assert lock_time(result) == pytest.approx(FIRST + 121 * PERIOD)
    assert count_error(result, FIRST + 80 * PERIOD) == 1


def test_never_settles():
    offset = 20e-12 + 10e-12 * np.sin(np.arange(200) * 0.7)
    with pytest.raises(ValueError, match="locked"):
        lock_time(cycles(*edges(offset)))


def test_lock_too_late_or_record_too_short():
    with pytest.raises(ValueError, match="locked"):
        lock_time(cycles(*edges(settling(100))))
    with pytest.raises(ValueError, match="reference cycles"):
        lock_time(cycles(*edges(np.full(20, 20e-12))))


@pytest.mark.parametrize("extra", [{130: 1, 150: -2}, {130: -2, 150: 1}])
def test_count_error_picks_the_largest(extra):
    result = cycles(*edges(settling(), extra=extra))
    assert count_error(result, FIRST + 100 * PERIOD) == 2
    assert count_error(result, FIRST + 151 * PERIOD) == 0
    with pytest.raises(ValueError):
        count_error(result, FIRST + 300 * PERIOD)


def test_garbled_edges():
    ref, fb, osc = edges(settling(40))
    with pytest.raises(ValueError):
        cycles(ref[:1], fb, osc)
    with pytest.raises(ValueError):
        cycles(ref[::-1], fb, osc)
    with pytest.raises(ValueError):
        cycles(ref, [], osc)
    with pytest.raises(ValueError):
        cycles(ref, fb, np.append(osc, np.nan))


def test_edge_drifting_across_the_reference_is_no_slip():
    # the oscillator runs 1 ps a cycle slow, with an edge 4.5 ps ahead of a reference edge, so the
    # edge crosses it in the fifth cycle while the phase moves smoothly
    ref = FIRST + PERIOD * np.arange(11)
    slow = PERIOD / 32 + 1e-12 / 32
    osc = FIRST - 4.5e-12 - PERIOD / 32 + slow * np.arange(32 * 10 + 2)
    inside = np.diff(np.searchsorted(osc, ref))
    assert 31 in inside
    result = cycles(ref, ref[:-1], osc)
    assert list(result.count) == [32] * 10


def test_missing_oscillator_cycle_still_counts_31():
    ref = FIRST + PERIOD * np.arange(6)
    osc = FIRST + 40e-12 + PERIOD / 32 * np.arange(32 * 5 + 1)
    osc = np.delete(osc, 70)
    assert list(cycles(ref, ref[:-1], osc).count) == [32, 32, 31, 32, 32]


def test_reference_far_outside_the_oscillator_edges_fails():
    ref = FIRST + PERIOD * np.arange(4)
    osc = FIRST + 40e-12 + PERIOD / 32 * np.arange(64)
    with pytest.raises(ValueError, match="outside"):
        cycles(ref, ref[:-1], osc)


def test_step_error_compares_responses_not_offsets():
    step = 50e-12
    decay = np.exp(-np.arange(10) / 6)
    reference = -step * decay - 1.3e-12
    model = -step * decay + 3.2e-12
    assert step_error(reference, model, step) == pytest.approx(0, abs=1e-9)


def test_step_error_is_the_largest_difference_in_either_order():
    step = 50e-12
    reference = -step * np.exp(-np.arange(10) / 6)
    model = reference.copy()
    model[4] += 5e-12
    model[7] -= 2e-12
    assert step_error(reference, model, step) == pytest.approx(10)
    assert step_error(model, reference, step) == pytest.approx(10)
    assert step_error(reference, model, -step) == pytest.approx(10)


def test_step_error_needs_ten_cycles_of_each_run():
    reference = np.linspace(-50e-12, -10e-12, 10)
    with pytest.raises(ValueError):
        step_error(reference, reference[:9], 50e-12)
    with pytest.raises(ValueError):
        step_error(reference, np.where(np.arange(10) == 3, np.nan, reference), 50e-12)
    with pytest.raises(ValueError):
        step_error(reference, reference, 0.0)
