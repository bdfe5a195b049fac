import numpy as np
import pytest

from benches.blocks import gamma_post
from model import fit, gamma

FREF = 250e6
VDD = 1.2
STEP = 1e-12
LATENCY = 0.45e-9


def smooth(value):
    value = np.clip(value, 0.0, 1.0)
    return value * value * (3 - 2 * value)


def record(strength, quiet, drift, pulses=10, peak=5e-3, start=0.07):
    """Tank, refc and injection current of a tank drifting by drift a reference cycle, pulled by the sine law.

    Each pull is applied 1 ns after its pulse, well clear of the crossings that time the pulse, so
    the misalignment of pulse k + 1 is that of pulse k plus the drift and the pull, exactly.
    """
    frequency = 32 * FREF + drift * FREF
    first = 1.1e-9
    refs = first + np.arange(pulses) / FREF
    centres = refs + LATENCY
    t = np.arange(0, centres[-1] + 0.5e-9, STEP)
    theta0 = start - frequency * centres[0]
    x = [start]
    for _ in range(pulses - 1):
        x.append(x[-1] + drift - strength * np.sin(4 * np.pi * (x[-1] - quiet)) / (4 * np.pi))
    pulls = np.diff(x) - drift
    theta = theta0 + frequency * t
    for centre, pull in zip(centres, pulls):
        theta += pull * smooth((t - centre - 1e-9) / 0.2e-9)
    tank = 0.6 * np.sin(2 * np.pi * theta)
    refc = np.zeros_like(t)
    for edge in refs:
        refc += VDD * (smooth((t - edge) / 60e-12) - smooth((t - edge - 2e-9) / 60e-12))
    current = np.full_like(t, 0.1e-3)
    for centre in centres:
        current += peak * np.exp(-0.5 * ((t - centre) / 8e-12) ** 2)
    return t, tank, refc, current, np.array(x)


@pytest.mark.parametrize("strength, quiet, drift", [(0.12, 0.03, 0.09), (0.06, -0.04, -0.1)])
def test_analysis_recovers_gamma_quiet_and_drift(strength, quiet, drift):
    t, tank, refc, current, x = record(strength, quiet, drift)
    found = gamma.analyse(t, tank, refc, current, VDD, settle=1e-9)
    assert fit.wrap(found.x - x, 0.5) == pytest.approx(np.zeros(x.size), abs=2e-4)
    # offsets from the nearest crossing of either direction stay within a quarter cycle
    assert np.max(np.abs(found.x)) <= 0.25 + 1e-9
    assert np.max(np.abs(found.x)) > 0.2
    assert found.gamma == pytest.approx(strength, rel=0.03)
    assert found.quiet == pytest.approx(quiet, abs=2e-3)
    assert found.drift == pytest.approx(drift, abs=1e-3)
    assert found.swept > 0.5


def test_analysis_tells_a_doubled_gamma():
    t, tank, refc, current, _ = record(0.16, 0.0, 0.1)
    assert gamma.analyse(t, tank, refc, current, VDD, settle=1e-9).gamma == pytest.approx(0.16, rel=0.03)


def test_too_few_pulses_fail():
    t, tank, refc, current, _ = record(0.1, 0.0, 0.15, pulses=gamma.PULSES - 1)
    with pytest.raises(ValueError, match="at least"):
        gamma.analyse(t, tank, refc, current, VDD, settle=1e-9)


def test_no_injection_current_fails():
    t, tank, refc, current, _ = record(0.1, 0.0, 0.1, peak=0.0)
    with pytest.raises(ValueError, match="injection current"):
        gamma.analyse(t, tank, refc, current, VDD, settle=1e-9)
    t, tank, refc, current, _ = record(0.1, 0.0, 0.1, peak=0.1e-3)
    with pytest.raises(ValueError, match="injection current"):
        gamma.analyse(t, tank, refc, current, VDD, settle=1e-9)


def test_a_tank_near_the_harmonic_fails():
    t, tank, refc, current, _ = record(0.1, 0.0, 0.02)
    with pytest.raises(ValueError, match="sweep"):
        gamma.analyse(t, tank, refc, current, VDD, settle=1e-9)


@pytest.mark.parametrize("strength, quiet", [(0.1, -0.02), (0.05, 0.03)])
def test_runs_on_both_sides_share_one_gamma(strength, quiet):
    found = []
    for drift, start in ((0.12, 0.07), (-0.12, -0.05)):
        t, tank, refc, current, _ = record(strength, quiet, drift, pulses=gamma.PULSES, start=start)
        found.append(gamma.analyse(t, tank, refc, current, VDD, settle=1e-9))
    both = gamma.shared(found)
    assert both.gamma == pytest.approx(strength, rel=0.03)
    assert both.quiet == pytest.approx(quiet, abs=2e-3)
    assert both.drifts == pytest.approx((0.12, -0.12), abs=1e-3)
    assert both.x.size == 2 * gamma.PULSES

    # a gamma that grows with the detune reads near its mean from both sides
    t, tank, refc, current, _ = record(1.5 * strength, quiet, 0.12, pulses=gamma.PULSES, start=0.07)
    above = gamma.analyse(t, tank, refc, current, VDD, settle=1e-9)
    t, tank, refc, current, _ = record(0.5 * strength, quiet, -0.12, pulses=gamma.PULSES, start=-0.05)
    below = gamma.analyse(t, tank, refc, current, VDD, settle=1e-9)
    assert gamma.shared([above, below]).gamma == pytest.approx(strength, rel=0.2)


def test_runs_drifting_one_way_fail():
    runs = []
    for start in (0.07, -0.05):
        t, tank, refc, current, _ = record(0.1, 0.0, 0.12, pulses=gamma.PULSES, start=start)
        runs.append(gamma.analyse(t, tank, refc, current, VDD, settle=1e-9))
    with pytest.raises(ValueError, match="both ways"):
        gamma.shared(runs)
    with pytest.raises(ValueError):
        gamma.shared(runs[:1])


def test_placed_pulses_give_the_sine_law():
    x = np.array([-20, -10, 0, 10, 20]) / 125
    for strength, quiet, constant in ((0.1, 0.01, -0.002), (0.2, -0.02, 0.003)):
        dtheta = constant - strength * np.sin(4 * np.pi * (x - quiet)) / (4 * np.pi)
        assert gamma.placed(x, dtheta) == pytest.approx((strength, quiet, constant), abs=1e-9)
    with pytest.raises(ValueError):
        gamma.placed(x[:4], x[:4])
    with pytest.raises(ValueError):
        gamma.placed(np.zeros(5), np.zeros(5))


def log_of(timing_ps, shift_ps, fosc_ghz=8.0):
    lines = [f"timing_ps {a:g} shift_ps {s:g} dip_pct 3.1 width_ps 28" for a, s in zip(timing_ps, shift_ps)]
    return "\n".join(["Circuit: lastide", *lines, f"fosc_ghz = {fosc_ghz:g}", "gamma = 0.1"]) + "\n"


def test_block_log_gives_the_sine_law():
    period = 125.0
    timing = np.array([3.0, -20, -10, 0, 10, 20])
    # a pulse after the quiet point pulls the phase back, so the crossings come later
    shift = 0.1 * np.sin(4 * np.pi * timing / period) / (4 * np.pi) * period
    found, quiet, constant = gamma_post.law(log_of(timing, shift))
    assert found == pytest.approx(0.1, rel=1e-3)
    assert quiet == pytest.approx(0.0, abs=1e-4)
    assert abs(gamma_post.law(log_of(timing, -shift))[1]) == pytest.approx(0.25, abs=1e-4)


def test_block_log_without_figures_fails():
    text = log_of([0, -20, -10, 0, 10, 20], [0] * 6)
    with pytest.raises(ValueError):
        gamma_post.law(text.replace("fosc_ghz = 8", "Error: 1 pulse measures did not run"))
    with pytest.raises(ValueError):
        gamma_post.law("\n".join(text.splitlines()[:4]))


def test_cost_reads_the_rusage_lines():
    log = "Transient timepoints = 13702\nAccepted timepoints = 13500\nTotal analysis time (seconds) = 48.25\n"
    assert gamma.cost(log) == (13702, 48.25)
    with pytest.raises(ValueError):
        gamma.cost("Transient timepoints = 13702\n")
    with pytest.raises(ValueError):
        gamma.cost(log + log)


def test_runs_with_too_few_offsets_together_fail():
    up = gamma.Strength(0.1, 0.0, 0.1, np.array([0.0, 0.1, 0.2, 0.0, 0.1, 0.2]), 8e9, 0.5)
    down = gamma.Strength(0.1, 0.0, -0.1, np.array([0.2, 0.1, 0.0, 0.2, 0.1, 0.0]), 8e9, 0.5)
    with pytest.raises(ValueError, match="distinct"):
        gamma.shared([up, down])
