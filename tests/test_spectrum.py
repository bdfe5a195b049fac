import numpy as np
import pytest

from lastide.spectrum import ripple, spur_dbc

F_REF = 250e6
F_CARRIER = 8e9


def record(cycles=20, points=40, carrier=F_CARRIER, am=0.0, pm=0.0, skew=0.0):
    """Tank-like signal sampled unevenly, so the resampling is exercised."""
    count = int(cycles * carrier / F_REF * points)
    base = np.arange(count + 1) / (points * carrier)
    t = base + 0.3 / (points * carrier) * np.sin(2 * np.pi * 3.7e8 * base) ** 2
    t = t + 1.1e-9
    reference = 2 * np.pi * F_REF * t + skew
    amplitude = 0.4 * (1 + am * np.cos(reference))
    return t, 1.5 + amplitude * np.sin(2 * np.pi * carrier * t + pm * np.sin(reference) + 0.7)


def test_phase_modulation():
    beta = 0.02
    t, v = record(pm=beta, skew=0.4)
    assert spur_dbc(t, v, F_REF, F_CARRIER) == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_amplitude_modulation():
    depth = 0.05
    t, v = record(am=depth, skew=1.3)
    assert spur_dbc(t, v, F_REF, F_CARRIER) == pytest.approx(20 * np.log10(depth / 2), abs=0.5)


def test_both_modulations_off_grid_carrier():
    # am and pm sidebands add above the carrier and partly cancel below it
    depth = 0.01
    beta = 0.004
    carrier = 8.0137e9
    t, v = record(carrier=carrier, am=depth, pm=beta)
    assert spur_dbc(t, v, F_REF, carrier) == pytest.approx(20 * np.log10((depth + beta) / 2), abs=0.5)


def test_clean_sine():
    t, v = record(carrier=8.0137e9, cycles=17.3)
    assert spur_dbc(t, v, F_REF, 8.0137e9) < -90


def test_explicit_cycles():
    t, v = record(cycles=24.5, pm=0.02)
    assert spur_dbc(t, v, F_REF, F_CARRIER, cycles=24) == pytest.approx(-40, abs=0.5)
    with pytest.raises(ValueError, match="reference cycles"):
        spur_dbc(t, v, F_REF, F_CARRIER, cycles=25)


def test_short_record_fails():
    t, v = record(cycles=15.5, pm=0.02)
    with pytest.raises(ValueError, match="reference cycles"):
        spur_dbc(t, v, F_REF, F_CARRIER)


def test_coarse_or_flat_record_fails():
    t, v = record()
    with pytest.raises(ValueError, match="coarse"):
        spur_dbc(t[::8], v[::8], F_REF, F_CARRIER)
    with pytest.raises(ValueError, match="carrier"):
        spur_dbc(t, np.full_like(t, 1.5), F_REF, F_CARRIER)
    with pytest.raises(ValueError):
        spur_dbc(t, v, F_REF, 0.5e9)


def test_ripple_on_a_ramp():
    t = np.linspace(0, 10 / F_REF, 20001)
    ramp = 0.6 + 2e3 * t
    tone = 5e-3 * np.sin(2 * np.pi * F_REF * t + 0.7)
    second = 8e-3 * np.cos(4 * np.pi * F_REF * t)
    assert ripple(t, ramp + tone + second, F_REF) == pytest.approx(5e-3, rel=0.01)
    assert ripple(t, ramp + 2 * tone, F_REF) == pytest.approx(10e-3, rel=0.01)
    assert ripple(t, ramp + second, F_REF) < 1e-4


def test_ripple_of_a_reference_edge_drop():
    # a drop after each reference edge and a ramp back, as the pump's overlap leaves on vctrl
    t = np.linspace(0, 8 / F_REF, 40001)
    phase = (t * F_REF) % 1
    v = 0.6 - 0.065 * np.exp(-phase * 4) * (phase < 0.75)
    expected = abs(2 * np.mean((v - v.mean()) * np.exp(-2j * np.pi * F_REF * t)))
    assert ripple(t, v, F_REF) == pytest.approx(expected, rel=0.01)


def test_ripple_needs_whole_cycles_and_a_clean_record():
    t = np.linspace(0, 3.5 / F_REF, 2001)
    with pytest.raises(ValueError):
        ripple(t, np.sin(2 * np.pi * F_REF * t), F_REF)
    t = np.linspace(0, 6 / F_REF, 2001)
    v = np.sin(2 * np.pi * F_REF * t)
    v[100] = np.nan
    with pytest.raises(ValueError):
        ripple(t, v, F_REF)
