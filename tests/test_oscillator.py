import subprocess

import numpy as np
import pytest

from lastide import waveform
from model.fit import compile_model

FNOM = 8e9
GAMMA = 0.1
CHARGE = 100e-15
QUIET = 0.02
THETA0 = 0.13
# 25 ps before the divided phase's rising crossing at theta = 12, 1.48375 ns
PULSE = dict(start=1.45875e-9, rise=2e-12, width=16e-12, height=20e-3)


def deck(gamma, pulse, f0=FNOM, stop=3e-9, tmax=100e-12, card=""):
    current = (f"ipulse sense 0 pulse(0 {pulse['height']} {pulse['start']} {pulse['rise']} "
               f"{pulse['rise']} {pulse['width']} 1)") if pulse else ""
    return "\n".join([
        "phase oscillator",
        f".model fitted oscillator fnom={FNOM} f0={f0} kv1=300e6 vmid=0.6 gamma={gamma} charge={CHARGE} "
        f"quiet={QUIET} theta0={THETA0} {card}",
        "vctrl vctrl 0 0.6",
        "vvcc vcc 0 1.5",
        current,
        "nosc vctrl sense vcc c2 phase fitted",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1e-12 {stop} 0 {tmax}",
        "wrdata out.txt v(c2) v(phase)",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(tmp_path, text):
    osdi = compile_model(tmp_path)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(result.stdout + result.stderr)
    t, columns = waveform.read_wrdata(tmp_path / "out.txt")
    return t, columns["v(c2)"], columns["v(phase)"]


def expected_phase(t, pulse, f0=FNOM, gamma=GAMMA):
    """Departure from FNOM * t, integrated finely with the oscillator's own equation."""
    step = 0.01e-12
    grid = np.arange(0, t[-1] + step, step)
    start, rise, width, height = (pulse[key] for key in ("start", "rise", "width", "height"))
    current = np.interp(grid, [0, start, start + rise, start + rise + width, start + 2 * rise + width, 1],
                        [0, 0, height, height, 0, 0])
    departure = np.zeros_like(grid)
    for index in range(1, grid.size):
        theta = THETA0 + FNOM * grid[index - 1] + departure[index - 1]
        pull = gamma / CHARGE * current[index - 1] * np.sin(4 * np.pi * (theta - QUIET)) / (4 * np.pi)
        departure[index] = departure[index - 1] + (f0 - FNOM - pull) * step
    return grid, departure


def rising_crossings(grid, departure):
    theta = (THETA0 + FNOM * grid + departure) / 4
    whole = np.arange(np.ceil(theta[0]), np.floor(theta[-1]) + 1)
    return np.interp(whole, theta, grid)


def first_points_after(t, c2, crossings):
    """Time of the first sample at or after each crossing where c2 is high, less the crossing."""
    late = []
    for crossing in crossings:
        index = np.searchsorted(t, crossing)
        assert c2[index] > 0.6 and c2[index - 1] < 0.6, f"no clean edge at {crossing * 1e9:.4f} ns"
        late.append(t[index] - crossing)
    return np.array(late)


def test_free_running_edges_land_just_after_each_crossing(tmp_path):
    t, c2, departure = simulate(tmp_path, deck(GAMMA, None, f0=8.02e9))
    grid = np.arange(0, t[-1], 0.01e-12)
    crossings = rising_crossings(grid, (8.02e9 - FNOM) * grid)
    late = first_points_after(t, c2, crossings)
    assert late.size == 6
    assert np.all(late >= 0) and np.all(late <= 0.1e-12)
    assert departure[-1] == pytest.approx((8.02e9 - FNOM) * t[-1], rel=1e-4)


def test_steps_between_edges_stay_near_the_step_limit(tmp_path):
    # at 7.99 GHz a divided cycle is 500.6 ps, just over ten steps of 50 ps
    t, c2, _ = simulate(tmp_path, deck(GAMMA, None, f0=7.99e9, tmax=50e-12, card="span=50e-12"))
    grid = np.arange(0, t[-1], 0.01e-12)
    crossings = rising_crossings(grid, (7.99e9 - FNOM) * grid)
    late = first_points_after(t, c2, crossings)
    assert late.size == 6
    assert np.all(late >= 0) and np.all(late <= 0.1e-12)
    steps = np.diff(t[(t > crossings[0]) & (t < crossings[-1] + 1e-12)])
    assert steps.min() > 45e-12
    assert steps.max() < 50.001e-12


def test_phase_step_next_to_an_edge(tmp_path):
    # the pulse ends 5 ps before a rising crossing of the divided phase
    t, c2, departure = simulate(tmp_path, deck(GAMMA, PULSE))
    grid, wanted = expected_phase(t, PULSE)
    step = wanted[-1]
    assert abs(step) > 0.02, "the planted pulse must move the phase by a visible share of a cycle"
    # 5e-4 cycles is 0.06 ps; the edges are then checked against the simulated phase itself
    assert departure[-1] == pytest.approx(step, abs=5e-4)
    fine = np.arange(0, t[-1], 0.01e-12)
    crossings = rising_crossings(fine, np.interp(fine, t, departure))
    late = first_points_after(t, c2, crossings)
    assert np.all(late >= 0) and np.all(late <= 0.1e-12)
    near = crossings[crossings > PULSE["start"]][0] - PULSE["start"]
    assert near == pytest.approx(25e-12 - step / FNOM, abs=0.5e-12)


def test_pull_has_the_sign_and_size_of_gamma(tmp_path):
    # a phase after the quiet point is pulled back by gamma sin(4 pi x) / (4 pi) for a pulse of CHARGE
    t, _, departure = simulate(tmp_path, deck(GAMMA, PULSE))
    charge = PULSE["height"] * (PULSE["width"] + PULSE["rise"])
    theta = THETA0 + FNOM * (PULSE["start"] + PULSE["rise"] + PULSE["width"] / 2)
    estimate = -GAMMA * charge / CHARGE * np.sin(4 * np.pi * (theta - QUIET)) / (4 * np.pi)
    assert departure[-1] == pytest.approx(estimate, rel=0.25)
    _, _, doubled = simulate(tmp_path, deck(2 * GAMMA, PULSE))
    assert doubled[-1] == pytest.approx(2 * departure[-1], rel=0.1)
