import numpy as np
import pytest

from benches.loopdeck import TREF, Run, pulse_centres, reference_edges
from benches.loop import wrap


def dipped(centres, depth, ripple=0.02, step=2.5e-12, stop=40e-9):
    t = np.arange(0, stop, step)
    level = 0.6 + ripple * np.sin(2 * np.pi * 16e9 * t)
    for centre in centres:
        level = level - depth * np.exp(-0.5 * ((t - centre) / 6e-12) ** 2)
    return t, level


def test_pulse_centres_between_samples():
    ref = 1e-9 + np.arange(10) * TREF
    centres = ref[:-1] + 0.7e-9 + np.array([0.0, 0.4, 0.9, 1.3, 2.1, 0.6, 1.7, 0.2, 1.1]) * 1e-12
    t, level = dipped(centres, 0.25)
    found = pulse_centres(t, level, ref, ref[0], ref[-1] + 1e-12)
    assert found == pytest.approx(centres, abs=0.3e-12)


def test_pulse_centres_peak_or_dip():
    ref = 1e-9 + np.arange(4) * TREF
    centres = ref[:-1] + 1.5e-9
    t, level = dipped(centres, -0.25)
    assert pulse_centres(t, level, ref, ref[0], ref[-1] + 1e-12) == pytest.approx(centres, abs=0.3e-12)


def test_pulse_centres_without_pulses_fail():
    ref = 1e-9 + np.arange(4) * TREF
    t, level = dipped([], 0.25)
    with pytest.raises(ValueError):
        pulse_centres(t, level, ref, ref[0], ref[-1] + 1e-12)


def test_pulse_centres_short_record_fails():
    ref = 1e-9 + np.arange(4) * TREF
    t, level = dipped(ref[:-1] + 1e-9, 0.25, stop=3e-9)
    with pytest.raises(ValueError):
        pulse_centres(t, level, ref, ref[0], ref[-1] + 1e-12)


def test_reference_step_and_shift():
    run = Run(stop=40e-9, band=0, delay=0, vctrl=0.6, shift=28e-12, step=50e-12, step_at=20e-9)
    edges = reference_edges(run)
    assert edges[0] == pytest.approx(1e-9 + 28e-12)
    later = edges >= 20e-9
    assert np.diff(edges[~later]) == pytest.approx(TREF)
    assert edges[later][0] - edges[~later][-1] == pytest.approx(TREF + 50e-12)


@pytest.mark.parametrize("value, expected", [(46.9e-12, -15.6e-12), (-40e-12, 22.5e-12), (10e-12, 10e-12)])
def test_wrap_to_half_period(value, expected):
    assert wrap(value, 62.5e-12) == pytest.approx(expected)


def pump_en_lines(run):
    from benches.loopdeck import deck

    return [line for line in deck(run, 1.2).split("\n") if "pump_en" in line and not line.startswith("xtop")]


def test_pump_enabled_from_the_start_is_held():
    lines = pump_en_lines(Run(stop=100e-9, band=3, delay=32, vctrl=0.6))
    assert "vpump_en_source pump_en_source 0 1.2" in lines
    assert not any("pwl" in line for line in lines)


def test_pump_enable_rises_at_its_time_behind_an_inverter():
    lines = pump_en_lines(Run(stop=100e-9, band=3, delay=32, vctrl=0.6, pump_on=33e-9))
    source = next(line for line in lines if line.startswith("vpump_en_source"))
    # the inverter's input is high while pump_en is low, and falls 50 ps after the enable time
    assert "pwl(0.000000e+00 1.2 3.300000e-08 1.2 3.305000e-08 0)" in source
    assert any(line.startswith("xpump_en_driver pump_en pump_en_source") for line in lines)
