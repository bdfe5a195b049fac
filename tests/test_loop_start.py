from concurrent.futures import Future

import pytest

from benches import loop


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
