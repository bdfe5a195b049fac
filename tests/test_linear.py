import numpy as np
import pytest

from model.linear import Node, crossover, open_loop

ICP = 400e-6
KVCO = 300e6
R = 6e3
C = 40e-12


def zero_node(resistance=R, capacitance=C, per_decade=200):
    f = np.logspace(4, 9, 5 * per_decade + 1)
    return Node(f, resistance + 1 / (2j * np.pi * f * capacitance))


def closed_form(current, kvco, resistance=R, capacitance=C, ratio=32):
    """Integrator plus zero: |K/s (R + 1/sC)| = 1 solved for w, margin atan(w R C)."""
    k = current * kvco / ratio
    w2 = (k**2 * resistance**2 + np.sqrt(k**4 * resistance**4 + 4 * k**2 / capacitance**2)) / 2
    w = np.sqrt(w2)
    return w / (2 * np.pi), np.degrees(np.arctan(w * resistance * capacitance))


def test_integrator_plus_zero_matches_closed_form():
    f, margin = closed_form(ICP, KVCO)
    result = crossover(zero_node(), ICP, KVCO, delay=0)
    assert result.frequency == pytest.approx(f, rel=1e-3)
    assert result.margin == pytest.approx(margin, abs=0.05)
    assert 2e6 < f < 5e6


def test_coarse_table_interpolates():
    f, margin = closed_form(ICP, KVCO)
    result = crossover(zero_node(per_decade=10), ICP, KVCO, delay=0)
    assert result.frequency == pytest.approx(f, rel=0.01)
    assert result.margin == pytest.approx(margin, abs=0.5)


def test_delay_costs_its_phase_only():
    plain = crossover(zero_node(), ICP, KVCO, delay=0)
    delayed = crossover(zero_node(), ICP, KVCO, delay=2e-9)
    assert delayed.frequency == pytest.approx(plain.frequency, rel=1e-6)
    assert plain.margin - delayed.margin == pytest.approx(360 * plain.frequency * 2e-9, abs=0.01)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_factor_of_two_in_current_or_kvco_shows(scale):
    node = zero_node()
    base = crossover(node, ICP, KVCO, delay=0)
    for result in (crossover(node, ICP * scale, KVCO, delay=0), crossover(node, ICP, KVCO * scale, delay=0)):
        f, margin = closed_form(ICP * scale, KVCO)
        assert result.frequency == pytest.approx(f, rel=1e-3)
        assert result.margin == pytest.approx(margin, abs=0.05)
        ratio = result.frequency / base.frequency
        assert ratio > 1.5 if scale > 1 else ratio < 1 / 1.5


def test_gain_formula_in_hz_per_volt():
    node = zero_node()
    f = 1e8
    gain = open_loop(node, f, ICP, KVCO, delay=0)
    expected = ICP * (R + 1 / (2j * np.pi * f * C)) * KVCO / (2j * np.pi * f) / 32
    assert gain == pytest.approx(expected, rel=1e-3)


def test_table_that_never_crosses_fails():
    f = np.logspace(5, 9, 81)
    with pytest.raises(ValueError, match="never falls"):
        crossover(Node(f, 1 + 1 / (2j * np.pi * f * 1e-6)), ICP, KVCO)
    with pytest.raises(ValueError, match="never falls"):
        crossover(Node(f, 1e9 + 0j * f), ICP, KVCO)


def test_garbled_tables_fail():
    f = np.logspace(5, 9, 81)
    z = R + 1 / (2j * np.pi * f * C)
    broken = z.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        Node(f, broken)
    with pytest.raises(ValueError):
        Node(f[::-1], z)
    with pytest.raises(ValueError):
        Node(f[:-1], z)
    with pytest.raises(ValueError):
        Node(f[:1], z[:1])
    with pytest.raises(ValueError):
        crossover(Node(f, z), -ICP, KVCO)
    with pytest.raises(ValueError, match="outside"):
        Node(f, z)(2e9)
