from concurrent.futures import Future

import numpy as np
import pytest

from benches import loop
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


def test_rest_takes_the_pump_static_offset_or_zero_after_a_failure():
    done = Future()
    done.set_result(type("Pump", (), {"static_offset": -21.2e-12})())
    assert loop.rest(done) == pytest.approx(-21.2e-12)
    failed = Future()
    failed.set_exception(RuntimeError("ngspice failed"))
    assert loop.rest(failed) == 0.0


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

        def settle(setup, begin, band, step, length):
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
