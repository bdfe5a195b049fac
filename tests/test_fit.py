import numpy as np
import pytest

from model.fit import Oscillator, chain, circular_mean, delays, injection, misalignment, tuning

PERIOD = 125e-12


def pulled(gamma, quiet, drift, start, jumps):
    x = [start]
    for jump in jumps:
        x.append(x[-1] + drift + jump - gamma * np.sin(4 * np.pi * (x[-1] - quiet)) / (4 * np.pi))
    return np.array(x)


def test_tuning_recovers_a_parabola():
    v = np.array([0.45, 0.55, 0.6, 0.7])
    f = 8e9 + 330e6 * (v - 0.6) - 80e6 * (v - 0.6) ** 2
    assert tuning(zip(v, f), 0.6) == pytest.approx((8e9, 330e6, -80e6), rel=1e-6)
    assert tuning(zip(v[::-1], f[::-1]), 0.6) == pytest.approx((8e9, 330e6, -80e6), rel=1e-6)


def test_tuning_from_two_points_is_a_line():
    assert tuning([(0.5, 7.9e9), (0.7, 8.1e9)], 0.6) == pytest.approx((8e9, 1e9, 0.0))
    with pytest.raises(ValueError):
        tuning([(0.5, 7.9e9)], 0.6)


def test_vctrl_inverts_the_tuning():
    oscillator = Oscillator(f0=8e9, kv1=330e6, kv2=-80e6, vmid=0.6)
    for v in (0.35, 0.6, 0.82):
        assert oscillator.vctrl(oscillator.frequency(v)) == pytest.approx(v, abs=1e-9)
    with pytest.raises(ValueError):
        Oscillator(f0=8e9, kv1=-330e6).vctrl(8e9)


def test_misalignment_sign_and_nearest_crossing():
    crossings = np.arange(20) * PERIOD / 2
    pulses = crossings[[3, 7, 12]] + np.array([3e-12, -5e-12, 20e-12])
    assert misalignment(pulses, crossings, PERIOD) == pytest.approx(np.array([3, -5, 20]) / 125)
    with pytest.raises(ValueError):
        misalignment([crossings[-1] + 1e-12], crossings, PERIOD)
    with pytest.raises(ValueError):
        misalignment([], crossings, PERIOD)


@pytest.mark.parametrize("quiet", [0.015, -0.015])
def test_injection_recovers_gamma_quiet_and_drift(quiet):
    jumps = np.zeros(15)
    jumps[6] = 0.19
    x = pulled(0.09, quiet, 0.004, 0.12, jumps)
    gamma, found, drift = injection(x, jumps)
    assert gamma == pytest.approx(0.09, rel=1e-6)
    assert found == pytest.approx(quiet, abs=1e-9)
    assert drift == pytest.approx(0.004, abs=1e-9)


def test_injection_tells_a_doubled_gamma():
    jumps = np.zeros(12)
    jumps[5] = -0.15
    gamma, _, _ = injection(pulled(0.18, 0.0, 0.0, 0.1, jumps), jumps)
    assert gamma == pytest.approx(0.18, rel=1e-6)


def test_injection_needs_spread_and_matching_jumps():
    with pytest.raises(ValueError):
        injection(np.full(10, 0.05), np.zeros(9))
    with pytest.raises(ValueError):
        injection(np.linspace(0, 0.1, 10), np.zeros(8))


def test_delays_from_the_latest_earlier_edge():
    clock = np.arange(10) * 500e-12
    output = clock[1:] + 47e-12
    assert delays(clock, output) == pytest.approx(47e-12)
    assert delays(clock, output[::-1][::-1]) == pytest.approx(47e-12)
    with pytest.raises(ValueError):
        delays([], output)


def test_chain_lag_and_stage_delays():
    t = np.arange(0, 20e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * t / PERIOD)
    vdd = 1.2

    def square(period, delay):
        return vdd * (((t - delay) % period) < period / 2) * (t >= delay)

    c2 = square(4 * PERIOD, 60e-12)
    c4 = square(8 * PERIOD, 60e-12 + 45e-12)
    c8 = square(16 * PERIOD, 60e-12 + 45e-12 + 50e-12)
    fb = square(32 * PERIOD, 60e-12 + 45e-12 + 50e-12 + 70e-12)
    lag, stages = chain(t, tank, c2, c4, c8, fb, vdd, 2e-9)
    assert lag == pytest.approx(60 / 125, abs=0.01)
    assert stages == pytest.approx((45e-12, 50e-12, 70e-12), abs=1e-12)


def test_circular_mean_across_the_wrap():
    assert abs(circular_mean([0.24, -0.24])) == pytest.approx(0.25)
    assert circular_mean([0.01, 0.03]) == pytest.approx(0.02)
    assert circular_mean([-0.03, -0.01]) == pytest.approx(-0.02)
    with pytest.raises(ValueError):
        circular_mean([0.0, 0.25])
    with pytest.raises(ValueError):
        circular_mean([])


def pulse_record(gamma, quiet, drift, squeeze=0.0):
    """Tank, injection current and a voltage marker of pulses that pull by the sine law.

    The marker sits squeeze of the way from each current centroid toward the tank's nearest crossing,
    as injp's extremum does when the tank's swing lifts it.
    """
    tref, width, step = 4e-9, 6e-12, 0.25e-12
    jumps = np.zeros(14)
    jumps[5], jumps[9] = 0.17, -0.11
    x = pulled(gamma, quiet, drift, -0.08, jumps)
    centres = 2e-9 + np.arange(x.size) * tref + np.concatenate([[0.0], np.cumsum(jumps)]) * PERIOD
    t = np.arange(0.0, centres[-1] + 2e-9, step)
    tank = np.zeros_like(t)
    current = np.full_like(t, 0.2e-3)
    for centre, misaligned in zip(centres, x):
        inside = np.abs(t - centre) < tref / 2
        tank[inside] = np.sin(2 * np.pi * (t[inside] - centre + misaligned * PERIOD) / PERIOD)
        current += 4e-3 * np.exp(-0.5 * ((t - centre) / width) ** 2)
    reference = centres - tref / 2 - np.concatenate([[0.0], np.cumsum(jumps)]) * PERIOD
    reference = np.append(reference, reference[-1] + tref)
    markers = centres - squeeze * x * PERIOD
    return t, tank, current, reference, markers, jumps


@pytest.mark.parametrize("gamma, quiet", [(0.14, 0.012), (0.2, -0.02)])
def test_current_centroids_recover_gamma_where_a_squeezed_marker_inflates_it(gamma, quiet):
    from lastide import edges
    from model.fit import centroids

    t, tank, current, reference, markers, jumps = pulse_record(gamma, quiet, 0.006, squeeze=0.2)
    crossings = edges.crossings(t, tank, 0.0, "both")
    centres = centroids(t, current, reference, reference[0], reference[-1])
    found, place, drift = injection(misalignment(centres, crossings, PERIOD), jumps)
    assert found == pytest.approx(gamma, rel=0.01)
    assert place == pytest.approx(quiet, abs=0.001)
    assert drift == pytest.approx(0.006, abs=0.0005)

    # the marker moved a fifth of the way toward the crossing reads gamma over a tenth high
    squeezed, _, _ = injection(misalignment(markers, crossings, PERIOD), jumps)
    assert squeezed > 1.1 * gamma


def test_centroids_need_a_pulse_in_each_cycle():
    from model.fit import centroids

    t, _, current, reference, _, _ = pulse_record(0.14, 0.0, 0.006)
    with pytest.raises(ValueError):
        centroids(t, np.full_like(t, 0.2e-3), reference, reference[0], reference[-1])
    with pytest.raises(ValueError):
        centroids(t, current, reference[:1], reference[0], reference[-1])


def test_model_card_pulls_a_spread_pulse_by_the_sine_law_about_its_centroid():
    """A pulse spread over a good part of the tank cycle, pulled at each instant as the model does,
    moves the phase by the fitted law about its centroid once the card divides by the spread."""
    from model.fit import FNOM, Oscillator, centroids, spread

    tref, step, idle = 4e-9, 0.2e-12, 0.1e-3
    t = np.arange(0.0, 3 * tref, step)
    theta = FNOM * t
    reference = np.array([0.0, tref, 2 * tref, 3 * tref])
    # a skewed pulse: a main lobe and a later tail, 12 ps and 20 ps wide
    current = np.full_like(t, idle)
    for start in reference[:-1]:
        centre = start + tref / 2
        current += 4e-3 * np.exp(-0.5 * ((t - centre) / 12e-12) ** 2)
        current += 1.5e-3 * np.exp(-0.5 * ((t - centre - 25e-12) / 20e-12) ** 2)
    value = spread(t, current, theta, reference, reference[0], reference[-1], idle)
    assert 0.05 < abs(value) < 0.9

    fitted = Oscillator(f0=FNOM, kv1=400e6, gamma=0.12, quiet=0.015, spread=value)
    gamma, quiet = fitted.pull()
    one = (t >= reference[0]) & (t < reference[1])
    centre = centroids(t, current, reference, reference[0], reference[-1])[0]
    weight = np.maximum(current[one] - idle, 0.0)
    charge = np.trapezoid(weight, t[one])
    for x in (-0.2, -0.1, -0.03, 0.05, 0.16):
        # the tank phase puts the centroid x cycles after a zero crossing
        phase = theta[one] - FNOM * centre + x
        moved = -gamma / charge * np.trapezoid(weight * np.sin(4 * np.pi * (phase - quiet)), t[one]) / (4 * np.pi)
        assert moved == pytest.approx(-0.12 * np.sin(4 * np.pi * (x - 0.015)) / (4 * np.pi), abs=2e-5)

    # the card stays below its limit of 1 or says why not
    with pytest.raises(ValueError):
        Oscillator(f0=FNOM, kv1=400e6, gamma=0.5, spread=0.3).cards()
