import numpy as np
import pytest

from benches import fb_chain_post

F_TANK = 8.16e9
POINTS = 40
VDD = 1.14
RELEASE = 3e-9


def run(periods=14, swallow=None, stop=None, duty=0.5, odd_duty=None, first_late=0.0):
    """Columns of a chain whose fb rises every 32 tank cycles after the release, and c2 every 4.

    The run ends 40 tank cycles after the last fb edge, and the duty is resolved to 0.625 percent.
    """
    # fb rises 0.4 of a cycle after a tank edge, the first one 40 cycles after the release
    first = int(np.ceil(RELEASE * F_TANK)) + 40
    cycles = first + 32 * periods + 41
    t = np.arange(cycles * POINTS) / (POINTS * F_TANK)
    tank = 0.4 * np.sin(2 * np.pi * F_TANK * t)
    starts = [first]
    for period in range(periods):
        starts.append(starts[-1] + (33 if period == swallow else 32))
    fb_rises = (np.array(starts) + 0.4) / F_TANK
    fb_rises[0] += first_late / F_TANK
    if stop is not None:
        fb_rises = fb_rises[fb_rises < stop]
    fb = np.zeros_like(t)
    for rise in fb_rises:
        fb[(t >= rise) & (t < rise + 16 / F_TANK)] = VDD

    # c2 rises every 4 tank cycles, and one fb period may carry another duty
    c2 = np.zeros_like(t)
    for cycle in range(0, cycles - 4, 4):
        rise = (cycle + 0.2) / F_TANK
        share = duty
        if odd_duty is not None and fb_rises[3] <= rise < fb_rises[4]:
            share = odd_duty
        c2[(t >= rise) & (t < rise + share * 4 / F_TANK)] = VDD

    reset = np.where(t < RELEASE, VDD, 0.0)
    return t, {
        "v(fb)": fb,
        "v(c2)": c2,
        "v(tank_p)": 1.425 + tank / 2,
        "v(tank_n)": 1.425 - tank / 2,
        "v(vdd)": np.full_like(t, VDD),
        "v(rst)": reset,
    }


def test_good_chain():
    figures = fb_chain_post.figures(*run())
    assert figures["fb_toggles_ok"] == 1
    assert figures["fb_periods"] == 13
    assert figures["count_min"] == figures["count_max"] == 32
    assert figures["first_period_cycles"] == pytest.approx(32, abs=0.01)
    assert figures["release_cycles"] == 40
    assert figures["tank_ghz"] == pytest.approx(8.16, rel=1e-4)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.5)


def test_late_first_edge_is_not_judged():
    figures = fb_chain_post.figures(*run(first_late=0.7))
    assert figures["fb_toggles_ok"] == 1
    assert figures["first_period_cycles"] == pytest.approx(31.3, abs=0.01)


def test_second_period_is_judged():
    figures = fb_chain_post.figures(*run(swallow=1))
    assert figures["fb_toggles_ok"] == 0
    assert figures["count_max"] == 33


def test_one_swallowed_cycle_fails():
    figures = fb_chain_post.figures(*run(swallow=9))
    assert figures["fb_toggles_ok"] == 0
    assert figures["count_max"] == 33
    assert figures["count_min"] == 32


def test_stopped_fb_fails():
    figures = fb_chain_post.figures(*run(stop=30e-9))
    assert figures["fb_toggles_ok"] == 0
    assert figures["count_min"] == figures["count_max"] == 32


def test_too_few_periods_fail():
    t, columns = run(periods=13)
    figures = fb_chain_post.figures(t, columns)
    assert figures["fb_periods"] == 12
    assert figures["fb_toggles_ok"] == 0


@pytest.mark.parametrize("duty, odd, worst", [(0.5, 0.6, 60.0), (0.52, 0.41, 41.0), (0.41, 0.52, 41.0)])
def test_duty_is_the_worst_period(duty, odd, worst):
    figures = fb_chain_post.figures(*run(duty=duty, odd_duty=odd))
    assert figures["duty_pct"] == pytest.approx(worst, abs=0.7)
    assert figures["duty_low_pct"] == pytest.approx(min(duty, odd) * 100, abs=0.7)
    assert figures["duty_high_pct"] == pytest.approx(max(duty, odd) * 100, abs=0.7)


def test_no_fb_gives_zero_and_no_duty():
    t, columns = run()
    columns["v(fb)"] = np.zeros_like(t)
    figures = fb_chain_post.figures(t, columns)
    assert figures["fb_toggles_ok"] == 0
    assert figures["fb_periods"] == 0
    assert "duty_pct" not in figures


def test_missing_or_garbled_input_fails(tmp_path):
    t, columns = run()
    del columns["v(c2)"]
    with pytest.raises(ValueError, match="v\\(c2\\)"):
        fb_chain_post.figures(t, columns)
    t, columns = run()
    columns["v(rst)"] = np.where((t < RELEASE) | (t > 20e-9), VDD, 0.0)
    columns["v(rst)"][t > 30e-9] = 0.0
    with pytest.raises(ValueError, match="reset falls 2 times"):
        fb_chain_post.figures(t, columns)
    t, columns = run()
    columns["v(fb)"][100] = np.nan
    with pytest.raises(ValueError):
        fb_chain_post.figures(t, columns)


def write(path, t, columns):
    names = list(columns)
    rows = np.column_stack([t] + [columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(["time"] + names), comments="", fmt="%.15e")


def test_every_run_is_printed_in_order(tmp_path):
    write(tmp_path / "fb_chain_a.txt", *run())
    write(tmp_path / "fb_chain_b.txt", *run(swallow=5))
    printed = fb_chain_post.lines(tmp_path, runs=("a", "b"))
    assert [line for line in printed if line.startswith("fb_toggles_ok")] == ["fb_toggles_ok = 1", "fb_toggles_ok = 0"]
    assert printed[0].startswith("tank_ghz = 8.16")


def test_missing_run_fails(tmp_path):
    write(tmp_path / "fb_chain_a.txt", *run())
    with pytest.raises(ValueError, match="fb_chain_b.txt"):
        fb_chain_post.lines(tmp_path, runs=("a", "b"))


def test_run_without_fb_prints_its_zero_and_fails(tmp_path):
    t, columns = run()
    columns["v(fb)"] = np.zeros_like(t)
    write(tmp_path / "fb_chain_a.txt", t, columns)
    with pytest.raises(fb_chain_post.post.Partial) as failure:
        fb_chain_post.lines(tmp_path, runs=("a",))
    assert "fb_toggles_ok = 0" in failure.value.lines


def test_main_fails_without_a_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fb_chain_post.main() == 1
    assert "fb_chain_8.16g.txt" in capsys.readouterr().err
