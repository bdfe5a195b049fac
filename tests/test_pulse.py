import numpy as np
import pytest

from benches import pulse

STEP = 1e-12
F0 = 8e9

NETLIST = """.subckt other a b
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
.subckt pulse_generator inp inn injp injn en ibias vcc vss
xm_ref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u
xq1 yb inn tg vss npn13G2 Nx=1 selft=0
xm_hs hm en vss vss sg13_lv_nmos w=2u l=0.13u ; switch
xr1 vcc yb vss rppd w=1u l=2u
.ends
"""
OUTSIDE = {"inp": "delp", "inn": "deln", "injp": "injp", "injn": "injn", "en": "inj_en",
           "ibias": "ib_pulse", "vcc": "vccp", "vss": "0"}


def tanks(delay=0.0, gain=1.0, stop=6e-9):
    t = np.arange(0, stop, STEP)
    held = 0.5 * np.sin(2 * np.pi * F0 * t)
    toggled = 0.5 * gain * np.sin(2 * np.pi * F0 * (t - delay))
    return t, held, toggled


def test_toggle_step_reads_delay_and_amplitude():
    t, held, toggled = tanks(delay=0.3e-12, gain=1.002)
    phase, amplitude = pulse.toggle_step(t, held, toggled, 2e-9, 4e-9)
    assert phase == pytest.approx(0.3e-12, abs=0.01e-12)
    assert amplitude == pytest.approx(0.002, abs=0.0002)


def test_toggle_step_signs():
    t, held, toggled = tanks(delay=-0.15e-12, gain=0.998)
    phase, amplitude = pulse.toggle_step(t, held, toggled, 2e-9, 4e-9)
    assert phase == pytest.approx(-0.15e-12, abs=0.01e-12)
    assert amplitude == pytest.approx(-0.002, abs=0.0002)
    # swapped runs flip both signs
    phase, amplitude = pulse.toggle_step(t, toggled, held, 2e-9, 4e-9)
    assert phase == pytest.approx(0.15e-12, abs=0.01e-12)
    assert amplitude == pytest.approx(0.002, abs=0.0002)


def test_toggle_step_fails_on_a_short_or_broken_run():
    t, held, toggled = tanks()
    with pytest.raises(ValueError):
        pulse.toggle_step(t, held, toggled, 5.9e-9, 6.5e-9)
    with pytest.raises(ValueError):
        pulse.toggle_step(t, held, np.zeros_like(t) + 0.1, 2e-9, 4e-9)
    with pytest.raises(ValueError):
        pulse.toggle_step(t, held[:-1], toggled, 2e-9, 4e-9)


def gaussian_pulses(width, charge, count=3, idle=0.1e-3):
    t = np.arange(0, count * 4e-9, 0.5e-12)
    sigma = width / (2 * np.sqrt(2 * np.log(2)))
    current = np.full_like(t, idle)
    for index in range(count):
        centre = 1.5e-9 + index * 4e-9
        current += charge / (sigma * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((t - centre) / sigma) ** 2)
    return t, current


def test_pulses_read_width_and_charge():
    widths, charges = pulse.pulses(*gaussian_pulses(20e-12, 100e-15))
    assert widths.size == 3
    assert widths == pytest.approx(20e-12, abs=0.2e-12)
    assert charges == pytest.approx(100e-15, rel=0.01)
    widths, charges = pulse.pulses(*gaussian_pulses(10e-12, 50e-15), minimum=3)
    assert widths == pytest.approx(10e-12, abs=0.2e-12)
    assert charges == pytest.approx(50e-15, rel=0.01)


def test_pulses_fail_without_enough_pulses():
    t, current = gaussian_pulses(20e-12, 100e-15, count=1)
    with pytest.raises(ValueError):
        pulse.pulses(t, current, minimum=2)
    with pytest.raises(ValueError):
        pulse.pulses(t, np.full_like(t, 0.1e-3))
    # a pulse cut by the run's end
    with pytest.raises(ValueError):
        pulse.pulses(t[t < 1.5e-9], current[t < 1.5e-9])


def test_lv_devices_map_ports_and_inner_nodes():
    devices = pulse.lv_devices(NETLIST, "xpulse", OUTSIDE)
    assert devices == [("xm_ref", ("v(ib_pulse)", "v(ib_pulse)", None, None)),
                       ("xm_hs", ("v(xpulse.hm)", "v(inj_en)", None, None))]


def test_lv_devices_fail_on_a_missing_block_or_ports():
    with pytest.raises(ValueError):
        pulse.lv_devices(NETLIST.replace("pulse_generator", "pulse_gen"), "xpulse", OUTSIDE)
    with pytest.raises(ValueError):
        pulse.lv_devices(NETLIST, "xpulse", {**OUTSIDE, "extra": "x"})


def test_largest_lv_takes_every_terminal_pair_and_both_orders():
    devices = [("xm_a", ("v(d)", "v(g)", None, None)), ("xm_b", ("v(x)", "v(y)", None, None))]
    columns = {"v(d)": np.array([0.2, 1.25]), "v(g)": np.array([0.0, 0.1]),
               "v(x)": np.array([0.5, 0.6]), "v(y)": np.array([1.3, 0.0])}
    assert pulse.largest_lv(columns, devices) == (pytest.approx(1.3), "xm_b")
    columns["v(y)"] = np.array([1.0, 0.0])
    assert pulse.largest_lv(columns, devices) == (pytest.approx(1.25), "xm_a")
    del columns["v(x)"]
    with pytest.raises(ValueError):
        pulse.largest_lv(columns, devices)


def test_tank_text_toggles_inj_en_and_holds_the_reference():
    toggled, held = pulse.tank_text(True), pulse.tank_text(False)
    assert "vref_source ref_source 0 0\n" in toggled
    assert "vvcc_pulse vccp 0 {vcc}" in toggled
    assert " vccp 0 pulse_generator" in toggled
    # held low keeps the same breakpoints at vdd
    assert held.count("{vdd}") > toggled.count("{vdd}")


def test_main_pulses_drop_the_falling_edge_pulses():
    widths, charges, second = pulse.main_pulses([21e-12, 14e-12, 20e-12], [95e-15, 25e-15, 92e-15])
    assert list(widths) == [21e-12, 20e-12]
    assert list(charges) == [95e-15, 92e-15]
    assert list(second) == [25e-15]
    with pytest.raises(ValueError):
        pulse.main_pulses([], [])


def reference(t, period=4e-9, first=1e-9, vdd=1.2):
    return np.where((t - first) % period < period / 2, vdd, 0.0) * (t >= first)


def test_falling_charges_read_a_small_second_pulse():
    t, current = gaussian_pulses(20e-12, 100e-15)
    refc = reference(t, first=1.1e-9)
    # the pulses peak 0.4 ns after each rising edge; add one of 2 fC 0.4 ns after each falling edge
    sigma = 15e-12 / (2 * np.sqrt(2 * np.log(2)))
    for centre in (3.5e-9, 7.5e-9, 11.5e-9):
        current = current + 2e-15 / (sigma * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((t - centre) / sigma) ** 2)
    charges = pulse.falling_charges(t, current, refc, 1.2)
    assert charges.size == 3
    assert charges == pytest.approx(2e-15, rel=0.05)


def test_falling_charges_ignore_a_slow_drift_and_fail_without_edges():
    t, current = gaussian_pulses(20e-12, 100e-15)
    current = current + 0.2e-3 * t / t[-1]
    charges = pulse.falling_charges(t, current, reference(t, first=1.1e-9), 1.2)
    assert np.max(np.abs(charges)) < 0.01e-15
    with pytest.raises(ValueError):
        pulse.falling_charges(t, current, np.zeros_like(t), 1.2)
