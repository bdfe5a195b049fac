import numpy as np
import pytest

from benches import pump_post

STEP = 1e-9
UP = (2e-9, 802e-9)
DN = (804e-9, 1604e-9)


def run(source=505e-6, sink=500e-6, vdd=1.2, resistance=3200.0):
    t = np.arange(0, 1605) * STEP
    up = np.where((t > UP[0]) & (t < UP[1]), vdd, 0.0)
    dn = np.where((t > DN[0]) & (t < DN[1]), vdd, 0.0)
    current = np.where(up > 0, source, 0.0) - np.where(dn > 0, sink, 0.0)
    return t, {
        "v(vctrl)": np.full_like(t, 0.6),
        "i(vhold)": current,
        "v(up)": up,
        "v(dn)": dn,
        "v(vdd)": np.full_like(t, vdd),
        "r_filter": np.full_like(t, resistance),
    }


def test_known_currents():
    figures = pump_post.point(*run())
    assert figures["iup_ua"] == pytest.approx(505, rel=1e-6)
    assert figures["idn_ua"] == pytest.approx(500, rel=1e-6)
    assert figures["icp_ua"] == pytest.approx(502.5, rel=1e-6)
    assert figures["icp_r_v"] == pytest.approx(502.5e-6 * 3200, rel=1e-6)
    assert figures["mismatch_pct"] == pytest.approx(100 * 5 / 502.5, rel=1e-6)
    assert figures["vctrl_v"] == pytest.approx(0.6)
    assert figures["settle_pct"] == pytest.approx(0, abs=1e-9)


def test_mismatch_sign_follows_the_larger_current():
    assert pump_post.point(*run(source=495e-6, sink=505e-6))["mismatch_pct"] < 0


def test_trapezoidal_ringing_averages_out():
    t = np.arange(0, 101) * STEP
    alternating = 505e-6 + 68e-6 * (-1.0) ** np.arange(101)
    assert pump_post.window_mean(t, alternating, 20e-9, 80e-9) == pytest.approx(505e-6, rel=1e-9)


def test_late_step_shows_in_the_spread():
    t, columns = run()
    columns["i(vhold)"] = columns["i(vhold)"] * np.where((t >= 750e-9) & (t < UP[1]), 1.01, 1.0)
    figures = pump_post.point(t, columns)
    assert figures["settle_pct"] == pytest.approx(100 * 0.01 / 1.01, rel=1e-6)
    assert figures["iup_ua"] == pytest.approx(505 * 1.01, rel=1e-6)


def test_swapped_states_fail():
    t, columns = run()
    columns["v(up)"], columns["v(dn)"] = columns["v(dn)"], columns["v(up)"]
    with pytest.raises(ValueError):
        pump_post.point(t, columns)


def test_reversed_current_fails():
    t, columns = run()
    columns["i(vhold)"] = -columns["i(vhold)"]
    with pytest.raises(ValueError):
        pump_post.point(t, columns)


def test_up_never_set_fails():
    t, columns = run()
    columns["v(up)"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        pump_post.point(t, columns)


def test_short_state_fails():
    t, columns = run()
    columns["v(up)"] = np.where((t > 2e-9) & (t < 60e-9), 1.2, 0.0)
    with pytest.raises(ValueError):
        pump_post.point(t, columns)


def test_missing_column_fails():
    t, columns = run()
    del columns["r_filter"]
    with pytest.raises(ValueError):
        pump_post.point(t, columns)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        pump_post.figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    t, columns = run()
    names = ["time"] + list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row)
                                for row in zip(t, *columns.values())]
    rows[5] = rows[5].replace("e", "x", 1)
    for index in range(pump_post.POINTS):
        (tmp_path / f"pump_{index}.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        pump_post.figures(tmp_path)
    rows[5] = rows[6]
    rows[6] = rows[7]
    for index in range(pump_post.POINTS):
        (tmp_path / f"pump_{index}.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        pump_post.figures(tmp_path)


def test_written_runs_read_back(tmp_path):
    t, columns = run()
    names = ["time"] + list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row)
                                for row in zip(t, *columns.values())]
    for index in range(pump_post.POINTS):
        (tmp_path / f"pump_{index}.txt").write_text("\n".join(rows) + "\n")
    results = pump_post.figures(tmp_path)
    assert len(results) == pump_post.POINTS
    assert results[0]["icp_ua"] == pytest.approx(502.5, rel=1e-6)
