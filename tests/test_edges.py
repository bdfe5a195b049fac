import numpy as np
import pytest

from lastide.edges import crossings, differential, frequency


def sine(frequency_hz=1e9, cycles=10, points=100, phase=0.0):
    t = np.arange(cycles * points + 1) / (points * frequency_hz)
    return t, np.sin(2 * np.pi * frequency_hz * t + phase)


def test_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    assert crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25])


def test_crossings_of_a_sine():
    t, v = sine(phase=0.3)
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    assert rise[:3] == pytest.approx((np.arange(1, 4) - 0.3 / (2 * np.pi)) * 1e-9, abs=1e-14)
    assert fall[:3] == pytest.approx((np.arange(3) + 0.5 - 0.3 / (2 * np.pi)) * 1e-9, abs=1e-14)


def test_bad_direction_and_input():
    t, v = sine()
    with pytest.raises(ValueError, match="direction"):
        crossings(t, v, 0.0, "up")
    with pytest.raises(ValueError):
        crossings(t[:-1], v, 0.0)
    with pytest.raises(ValueError):
        crossings(t[::-1], v, 0.0)
    with pytest.raises(ValueError):
        crossings([], [], 0.0)
    with pytest.raises(ValueError):
        differential(v, v[:-1])


def test_differential():
    assert differential([1.5, 1.2], [1.2, 1.5]) == pytest.approx([0.3, -0.3])


def test_frequency():
    t, v = sine(frequency_hz=8e9, cycles=40, points=50, phase=1.0)
    assert frequency(t, 1.5 + 0.4 * v, 1.5) == pytest.approx(8e9, rel=1e-6)
    window = frequency(t, 1.5 + 0.4 * v, 1.5, start=1e-9, stop=3e-9)
    assert window == pytest.approx(8e9, rel=1e-6)


def test_frequency_needs_whole_cycles():
    t, v = sine(cycles=4)
    with pytest.raises(ValueError, match="whole cycles"):
        frequency(t, v, 0.0)
    with pytest.raises(ValueError, match="whole cycles"):
        frequency(t, v, 2.0)
    with pytest.raises(ValueError, match="before stop"):
        frequency(t, v, 0.0, start=2e-9, stop=1e-9)
