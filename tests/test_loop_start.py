from concurrent.futures import Future

import numpy as np
import pytest

from benches import loop
from model import fit
from model import loop as model_loop
from benches import loopdeck
from benches.loopdeck import Run
from lastide import lock


def test_delay_code_centres_a_pulse_already_on_the_crossing():
    assert loop.delay_code(0.0, 0.0, 2.8e-12) == 32


def test_delay_code_moves_the_pulses_back_by_the_shift():
    # the reference, and with it the pulses, moves 5.6 ps later, so the code falls by two steps
    assert loop.delay_code(0.0, 5.6e-12, 2.8e-12) == 30
    assert loop.delay_code(-2.8e-12, 5.6e-12, 2.8e-12) == 31


def test_delay_code_stays_in_range_by_half_periods():
    code = loop.delay_code(0.0, 60e-12, 1.0e-12)
    assert 0 <= code <= 63
    assert (32 - code) * 1.0e-12 == pytest.approx(60e-12 - loop.PERIOD / 2, abs=0.5e-12)


def test_rest_takes_the_pump_run_or_none_after_a_failure():
    done = Future()
    pump = type("Pump", (), {"static_offset": -21.2e-12})()
    done.set_result(pump)
    assert loop.rest(done) is pump
    failed = Future()
    failed.set_exception(RuntimeError("ngspice failed"))
    assert loop.rest(failed) is None


class Settled:
    """Edges of a settling run whose fb offset falls 0.6 ps a cycle to 3.8 ps at cycle locked."""

    def __init__(self, length, locked, close=40e-9):
        self.ref_edges = close + 1e-9 + np.arange(round(length / loop.TREF)) * loop.TREF
        offset = 3.8e-12 + 0.6e-12 * np.maximum(locked - np.arange(self.ref_edges.size), 0)
        self.fb_edges = self.ref_edges + offset
        self.osc_edges = close + np.arange(round(length / loop.TREF) * loop.RATIO + 40) * loop.PERIOD


@pytest.fixture
def settling(monkeypatch):
    def install(locked):
        lengths = []

        def settle(setup, begin, band, step, length, sequenced=False, name="model_settling"):
            assert sequenced
            lengths.append(length)
            return Settled(length, locked), 40e-9

        monkeypatch.setattr(loop.model_loop, "settle", settle)
        return lengths

    return install


def test_settling_stops_early_when_it_locks_in_time(settling):
    lengths = settling(locked=100)
    _, _, cycles, length = loop.settle_to_lock(None, None, 15)
    assert lengths == [loop.MODEL_SETTLE] and length == loop.MODEL_SETTLE
    assert lock.lock_time(cycles) == pytest.approx(41e-9 + 97 * loop.TREF)


def test_settling_without_lock_runs_again_to_the_long_length(settling):
    # 160 cycles is 640 ns, which leaves fewer than 32 locked cycles in the short run
    lengths = settling(locked=160)
    _, _, cycles, length = loop.settle_to_lock(None, None, 15)
    assert lengths == [loop.MODEL_SETTLE, loop.MODEL_SETTLE_LONG] and length == loop.MODEL_SETTLE_LONG
    assert lock.lock_time(cycles) == pytest.approx(41e-9 + 157 * loop.TREF)


def test_settling_without_lock_in_either_run_fails(settling):
    settling(locked=200)
    _, _, cycles, _ = loop.settle_to_lock(None, None, 15)
    with pytest.raises(ValueError):
        lock.lock_time(cycles)


class Measured:
    """A calibration run's held state: fb, the pulse centroid against the tank, and the delay step."""

    def __init__(self, offset, held, slope):
        self.offset, self.held, self.slope = offset, held, slope


def fitted(gamma=0.15, quiet=0.012):
    return fit.Oscillator(f0=fit.FNOM + 1.7e6, kv1=400e6, kv2=-50e6, vmid=0.578, gamma=gamma, quiet=quiet)


def closed_state(calibration, start):
    """fb and pulse misalignment of the closed run where the tank keeps the calibration run's phase."""
    moved = start.shift + (start.delay - 32) * calibration.slope
    held = float(fit.wrap(calibration.held + moved / loop.PERIOD, 0.5))
    # an earlier release makes every fb edge come as much earlier
    fb = calibration.offset - start.shift + (start.release - loop.RELEASE)
    return fb, held


@pytest.mark.parametrize("offset, held, slope", [(37.3e-12, 0.041, 1.9e-12), (-60.2e-12, -0.22, 2.6e-12),
                                                 (3.0e-12, 0.2, -2.2e-12), (190e-12, 0.1, 1.4e-12)])
def test_plan_puts_fb_and_pulses_where_it_says(offset, held, slope):
    calibration = Measured(offset, held, slope)
    oscillator = fitted()
    start = loop.plan(calibration, oscillator, static=-21.2e-12, fb_shift=1.3e-12)
    fb, pulses = closed_state(calibration, start)
    assert 0 <= start.delay <= 63
    assert fb == pytest.approx(-22.5e-12, abs=1e-15)
    assert start.fb == pytest.approx(-22.5e-12)
    assert pulses == pytest.approx(start.held, abs=1e-9)
    assert start.held == pytest.approx(0.012 + start.residual)
    assert abs(start.residual) * loop.PERIOD <= abs(slope) / 2 + 1e-18
    assert abs(start.shift) <= loop.PERIOD / 2


def test_plan_balances_the_pull_on_its_residual_with_vctrl():
    calibration = Measured(10e-12, 0.1, 2.5e-12)
    oscillator = fitted()
    start = loop.plan(calibration, oscillator, static=0.0)
    pull = 0.15 * np.sin(4 * np.pi * start.residual) / (4 * np.pi) / loop.TREF
    assert oscillator.frequency(start.vctrl) == pytest.approx(fit.FNOM + pull, abs=1.0)
    # the fitted tank runs 1.7 MHz high, so vctrl falls by about 1.7 MHz over 400 MHz/V
    assert start.vctrl == pytest.approx(0.578 - 1.7e6 / 400e6 + pull / 400e6, abs=2e-5)


@pytest.mark.parametrize("error, offset", [(0.03, 14e-12), (-0.21, -70e-12), (0.24, 55e-12)])
def test_model_start_meets_the_transistor_start_within_half_a_picosecond(error, offset):
    calibration = Measured(-8.0e-12, 0.17, 2.1e-12)
    oscillator = fitted()
    pump = model_loop.Pump(static_offset=-21.2e-12, charge=90e-15, idle=1e-3, fb_shift=1.3e-12,
                           spread=0.26 * np.exp(-0.17j))
    start = loop.plan(calibration, oscillator, pump.static_offset, pump.fb_shift)
    phase = model_loop.Phase(None, start.delay, offset, error, None)
    begin = model_loop.place(oscillator, pump, phase, start)
    turn = begin.oscillator.theta0

    # the model's pulses with the pfd held, and fb with the pump running
    held = float(fit.wrap(phase.error + turn, 0.5))
    running_fb = phase.offset + pump.fb_shift - turn * loop.PERIOD
    assert abs(loop.start_gap(start.held, held)) < 0.5e-12
    assert abs(running_fb - pump.static_offset) <= loop.PERIOD / 4
    assert begin.vctrl == start.vctrl and begin.delay == start.delay
    assert begin.release == pytest.approx(model_loop.RELEASE - turn * loop.PERIOD)
    # the placement works in the fitted law about the centroid; only the card carries the spread
    assert begin.oscillator.quiet == oscillator.quiet and begin.oscillator.spread == pump.spread


def test_start_gap_wraps_at_half_a_cycle():
    assert loop.start_gap(0.249, -0.249) == pytest.approx(0.002 * loop.PERIOD)
    assert loop.start_gap(0.01, 0.014) == pytest.approx(0.004 * loop.PERIOD)
    assert loop.start_gap(0.014, 0.01) == pytest.approx(-0.004 * loop.PERIOD)


class Held:
    """Edges of a run whose fb sits 4 ps after the reference and pulses 0.03 cycle after a crossing."""

    def __init__(self, release):
        self.ref_edges = 1e-9 + np.arange(20) * loop.TREF
        self.fb_edges = self.ref_edges[self.ref_edges > release + 3e-9] + 4e-12
        # the first edge after the release comes late
        self.fb_edges[0] += 38e-12

    def offset(self, edge):
        return edge - self.ref_edges[np.argmin(np.abs(self.ref_edges - edge))]

    def centroids(self, start, stop):
        ref = self.ref_edges[(self.ref_edges >= start) & (self.ref_edges <= stop)]
        return ref[:-1] + 1e-9

    def misalignment(self, times):
        return np.full(len(times), 0.03)


def test_held_state_reads_fb_after_the_release_and_the_last_pulses():
    result = Held(release=30e-9)
    fb, held = loop.held_state(result, close=43e-9, release=30e-9)
    assert fb == pytest.approx(4e-12)
    assert held == pytest.approx(0.03)
    with pytest.raises(ValueError):
        loop.held_state(Held(release=45e-9), close=43e-9, release=45e-9)


def test_fb_phase_and_the_model_divider_delay():
    rising = 1e-9 + np.arange(200) * loop.PERIOD
    fb = rising[[40, 72, 104]] + 26.9e-12
    transistor = loop.fb_phase(fb, rising, loop.PERIOD)
    assert transistor == pytest.approx(26.9 / 125)
    model = loop.fb_phase(rising[[41, 73]] + 42.6e-12, rising, loop.PERIOD)
    assert loop.divider_delay(model, transistor) == pytest.approx(15.7e-12)
    assert loop.divider_delay(transistor, model) == pytest.approx(-15.7e-12)
    # a model edge just after the next crossing still reads as a short delay, not a near period
    late = loop.fb_phase(rising[[41]] + 2e-12, rising, loop.PERIOD)
    assert loop.divider_delay(late, loop.fb_phase(rising[[41]] + 120e-12, rising, loop.PERIOD)) == pytest.approx(7e-12)
    with pytest.raises(ValueError):
        loop.fb_phase([rising[-1] + 1e-12], rising, loop.PERIOD)


def test_code_at_follows_the_staircase():
    changes = ((56e-9, 35), (60e-9, 38), (64e-9, 41))
    assert loop.code_at(changes, 55e-9) == 32
    assert loop.code_at(changes, 57.2e-9) == 35
    assert loop.code_at(changes, 64e-9) == 41
    assert loop.code_at(changes, 90e-9) == 41


def test_held_frequency_counts_tank_cycles_over_the_held_cycles():
    result = Held(release=30e-9)
    result.osc_edges = 1e-9 + np.arange(3000) / (fit.FNOM + 2e6)
    assert loop.held_frequency(result, close=43e-9) == pytest.approx(2e6, rel=1e-3)
    result.osc_edges = np.array([1e-9])
    with pytest.raises(ValueError):
        loop.held_frequency(result, close=43e-9)


@pytest.mark.parametrize("release, shift", [(18.0e-9, -56.6e-12), (20.0e-9, 0.0), (22.0e-9, 40e-12)])
def test_both_runs_close_before_the_same_reference_edge(release, shift):
    transistor = model_loop.shared_close(release, shift)
    settling = model_loop.shared_close(release - 1.3e-9)
    assert transistor - settling == pytest.approx(shift, abs=1e-15)
    held = loopdeck.reference_edges(Run(stop=transistor, band=0, delay=0, vctrl=0, shift=shift))
    assert np.sum(held < transistor) == model_loop.CLOSE_EDGE
    assert transistor - release >= 6e-9


def test_a_release_too_late_for_the_shared_closure_fails():
    with pytest.raises(ValueError):
        model_loop.shared_close(model_loop.LATEST_RELEASE + 0.1e-9)
