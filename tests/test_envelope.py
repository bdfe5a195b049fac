import numpy as np
import pytest

from benches import envelope as bench
from lastide import envelope

HALF = 62.5e-12


def test_crossing_line_recovers_start_and_half_period():
    crossings = 1.234e-9 + np.arange(40) * HALF
    start, half = envelope.crossing_line(crossings)
    assert start == pytest.approx(1.234e-9, abs=1e-15)
    assert half == pytest.approx(HALF, rel=1e-9)


@pytest.mark.parametrize("crossings", [np.arange(5) * HALF, np.delete(np.arange(20) * HALF, 7),
                                       np.arange(20)[::-1] * HALF])
def test_crossing_line_fails_on_short_gapped_or_reversed_crossings(crossings):
    with pytest.raises(ValueError):
        envelope.crossing_line(crossings)


def test_error_to_line_has_sign_and_wraps_at_half_a_half_period():
    start = 1e-9
    assert envelope.error_to_line(start + 10 * HALF + 5e-12, start, HALF) == pytest.approx(5e-12)
    assert envelope.error_to_line(start + 10 * HALF - 5e-12, start, HALF) == pytest.approx(-5e-12)
    assert envelope.error_to_line(start + 10 * HALF + 0.4 * HALF, start, HALF) == pytest.approx(0.4 * HALF)
    assert envelope.error_to_line(start + 10 * HALF + 0.6 * HALF, start, HALF) == pytest.approx(-0.4 * HALF)
    with pytest.raises(ValueError):
        envelope.error_to_line(0.0, 0.0, 0.0)


def test_alternate_order_cancels_and_covers_every_offset():
    order = envelope.alternate(3)
    assert order == [0, 1, -1, 2, -2, 3, -3]
    assert sorted(order) == list(range(-3, 4))
    with pytest.raises(ValueError):
        envelope.alternate(-1)


def test_choose_code_picks_the_code_nearest_the_target():
    def delay(code):
        return 400e-12 + 2.5e-12 * code

    # crossings every 62.5 ps: code 17 lands 5 ps after the one at 437.5 ps, code 13 5 ps before it
    assert envelope.choose_code(delay, 0.0, 0.0, HALF, 5e-12, range(0, 20)) == 17
    assert envelope.choose_code(delay, 0.0, 0.0, HALF, -5e-12, range(0, 20)) == 13
    assert envelope.choose_code(delay, 0.0, 0.0, HALF, -5e-12, range(0, 10)) == 9


def test_dip_reads_level_less_the_lowest_sample():
    t = np.arange(0, 2e-9, 1e-12)
    v = 0.9 - 3e-3 * np.exp(-((t - 1.2e-9) / 50e-12) ** 2)
    assert envelope.dip(t, v, (0.2e-9, 0.9e-9), (1.0e-9, 1.6e-9)) == pytest.approx(3e-3, rel=1e-3)
    # a rise reads negative
    assert envelope.dip(t, 1.8 - v, (0.2e-9, 0.9e-9), (1.0e-9, 1.6e-9)) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        envelope.dip(t, v, (0.9e-9, 0.2e-9), (1.0e-9, 1.6e-9))
    with pytest.raises(ValueError):
        envelope.dip(t, v[:-1], (0.2e-9, 0.9e-9), (1.0e-9, 1.6e-9))
    with pytest.raises(ValueError):
        envelope.dip(t, v, (5e-9, 6e-9), (1.0e-9, 1.6e-9))


def test_flag_at_reads_levels_and_fails_mid_edge():
    t = np.arange(0, 2e-9, 1e-12)
    flag = np.where(t > 1e-9, 1.2, 0.0)
    assert envelope.flag_at(t, flag, 1.5e-9, 1.2) is True
    assert envelope.flag_at(t, flag, 0.5e-9, 1.2) is False
    with pytest.raises(ValueError):
        envelope.flag_at(t, flag, 1.02e-9, 1.2)
    with pytest.raises(ValueError):
        envelope.flag_at(t, np.full_like(t, 0.6), 0.5e-9, 1.2)
    with pytest.raises(ValueError):
        envelope.flag_at(t, flag, 3e-9, 1.2)


def test_quiet_window_width_and_centre():
    errors = np.arange(-6, 7) * 2.5e-12
    flags = np.abs(errors) > 6e-12
    first, last, width, centre = envelope.quiet_window(errors, flags)
    assert (first, last, width) == (4, 8, 5)
    assert centre == pytest.approx(0.0, abs=1e-18)
    # shifted window: centre follows
    first, last, width, centre = envelope.quiet_window(errors, np.abs(errors - 5e-12) > 6e-12)
    assert width == 5 and centre == pytest.approx(5e-12)


def test_quiet_window_takes_the_run_nearest_zero():
    errors = np.arange(-6, 7) * 2.5e-12
    flags = np.ones(13, dtype=bool)
    flags[[1, 2]] = False
    flags[[6, 7, 8]] = False
    _, _, width, centre = envelope.quiet_window(errors, flags)
    assert width == 3 and centre == pytest.approx(2.5e-12)


@pytest.mark.parametrize("flags", [np.ones(9, dtype=bool), np.array([0, 0, 0, 1, 1, 1, 1, 1, 1], dtype=bool),
                                   np.array([1, 1, 1, 1, 1, 1, 0, 0, 0], dtype=bool)])
def test_quiet_window_fails_when_none_or_incomplete(flags):
    with pytest.raises(ValueError):
        envelope.quiet_window(np.arange(-4, 5) * 2.5e-12, flags)


def test_quiet_window_fails_on_unsorted_or_mismatched_input():
    with pytest.raises(ValueError):
        envelope.quiet_window([0.0, -1e-12, 1e-12], [True, False, True])
    with pytest.raises(ValueError):
        envelope.quiet_window([-1e-12, 0.0, 1e-12], [True, False])


def test_match_and_disagreements_on_a_shifted_grid():
    step = 2.5e-12
    grid = np.arange(-4, 5) * step
    # the cold tests run 0.8 ps late and miss the last grid point
    other = grid[:-1] + 0.8e-12
    matched = envelope.match(grid, other, step)
    assert matched.tolist() == [0, 1, 2, 3, 4, 5, 6, 7, -1]
    grid_flags = np.abs(grid) > 6e-12
    other_flags = np.abs(other) > 6e-12
    other_flags[3] = True
    differing, compared = envelope.disagreements(grid_flags, other_flags, matched)
    assert (differing, compared) == (1, 8)
    with pytest.raises(ValueError):
        envelope.match(grid, other, 0.0)
    with pytest.raises(ValueError):
        envelope.disagreements(grid_flags, other_flags, matched[:-1])


def test_chain_gain_is_the_ratio_of_the_large_dips_in_either_order():
    env = np.array([0.2e-3, 2e-3, 4e-3, 5e-3])
    amp = np.array([5e-3, 20e-3, 40e-3, 50e-3])
    assert envelope.chain_gain(env, amp) == pytest.approx(10.0)
    assert envelope.chain_gain(env[::-1], amp[::-1]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        envelope.chain_gain(np.zeros(3), amp[:3])
    with pytest.raises(ValueError):
        envelope.chain_gain(env, amp[:2])


def test_trip_brackets_in_either_order_and_fails_when_garbled():
    dips = np.array([1e-3, 3e-3, 5e-3, 7e-3])
    flags = np.array([False, False, True, True])
    assert envelope.trip(dips, flags) == (3e-3, 5e-3)
    assert envelope.trip(dips[::-1], flags[::-1]) == (3e-3, 5e-3)
    with pytest.raises(ValueError):
        envelope.trip(dips, np.array([False, True, False, True]))
    with pytest.raises(ValueError):
        envelope.trip(dips, np.zeros(4, dtype=bool))
    with pytest.raises(ValueError):
        envelope.trip(dips, flags[:3])


def test_largest_change_keeps_sign_and_needs_both_runs():
    t = np.arange(0, 10e-9, 2e-12)
    reference = 0.9 + 1e-4 * np.sin(2 * np.pi * 1e9 * t)
    moved = reference - 2e-3 * ((t > 4e-9) & (t < 6e-9))
    assert envelope.largest_change(t, moved, t, reference, 1e-9, 9e-9) == pytest.approx(-2e-3)
    assert envelope.largest_change(t, 2 * reference - moved, t, reference, 1e-9, 9e-9) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        envelope.largest_change(t, moved, t[t < 5e-9], reference[t < 5e-9], 1e-9, 9e-9)


def test_margin_subtracts_each_term_once():
    assert envelope.margin(5e-3, 1e-3, 0.5e-3, -0.2e-3, 0.8e-3) == pytest.approx(1.5e-3)
    with pytest.raises(ValueError):
        envelope.margin(5e-3, float("nan"), 0.5e-3, 0.0, 0.0)
    with pytest.raises(ValueError):
        envelope.margin(-1e-3, 0.0, 0.0, 0.0, 0.0)


def test_thevenin_adds_the_drop_of_the_drawn_current():
    assert envelope.thevenin(np.array([1.0, 1.5]), np.array([1e-4, -2e-4]), 100.0) == \
        pytest.approx([1.01, 1.48])
    with pytest.raises(ValueError):
        envelope.thevenin(np.ones(2), np.ones(3), 100.0)
    with pytest.raises(ValueError):
        envelope.thevenin(np.ones(2), np.ones(2), 0.0)


def test_inverted_pwl_drives_the_inverter_input_opposite():
    text = bench.inverted_pwl([(1e-9, True), (2e-9, False)], 1.2, False)
    values = [float(value) for value in text.split()[1::2]]
    assert values == [1.2, 1.2, 0.0, 0.0, 1.2]


def test_cold_schedule_orders_clear_inject_and_read():
    schedule = bench.cold_schedule([30, 31, 29])
    assert [test[1] for test in schedule.tests] == [30, 31, 29]
    moment = bench.edge(bench.FIRST_TEST)
    assert (moment - bench.CLEAR_RISE, True) in schedule.clear
    assert (moment - bench.CLEAR_FALL, False) in schedule.clear
    assert (moment - bench.INJECT_LEAD, True) in schedule.inject
    assert schedule.inject[0] == (bench.TOGGLE[0], True)
    # clear falls with inj_en's rise, as the logic does it, and both come before the edge
    assert moment - bench.CLEAR_FALL <= moment - bench.INJECT_LEAD < moment
    assert schedule.stop > bench.edge(bench.FIRST_TEST + 2 * bench.SPACING) + bench.FLAG_READ
    # the next test's clear rises only after the flag is read
    tests = [bench.edge(index) for index, _ in schedule.tests]
    assert all(later - bench.CLEAR_RISE > earlier + bench.FLAG_READ for earlier, later in zip(tests, tests[1:]))


def test_lock_schedule_returns_to_the_centre_after_each_test():
    schedule = bench.lock_schedule(37, [37, 38, 36])
    assert schedule.inject == [(bench.LOCK_ON, True)]
    tests = [bench.edge(index) for index, _ in schedule.tests]
    assert np.diff(tests) == pytest.approx([max(bench.SPACING, 2) * bench.TREF] * 2)
    assert all(later - bench.CLEAR_RISE > earlier + bench.FLAG_READ for earlier, later in zip(tests, tests[1:]))
    assert (tests[1] + bench.INJECT_TAIL, 37) in schedule.codes
    assert (tests[1] - bench.CODE_LEAD, 38) in schedule.codes


def test_plan_puts_the_centre_code_on_the_crossing():
    found = bench.Probe(start=bench.edge(bench.FIRST_TEST) + 400e-12 + 37 * 2.5e-12, half=HALF,
                        offset=400e-12, step=2.5e-12, swing=0.5)
    centre, lock_codes, cold_codes = bench.plan(found)
    assert centre == 37 - 25 or centre == 37 or centre == 37 + 25
    assert lock_codes[:3] == [centre, centre + 1, centre - 1]
    offsets = sorted(code - centre for code in lock_codes)
    fine = list(range(-bench.FINE, bench.FINE + 1))
    coarse = [offset for offset in range(bench.FINE + 4, 13, 4)]
    assert offsets == sorted(fine + coarse + [-offset for offset in coarse])
    assert len(cold_codes) == len(lock_codes)
    assert all(abs(code - lock) <= 3 for code, lock in zip(cold_codes, lock_codes))


def test_mismatch_header_swaps_sections_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerHBT.lib hbt_typ\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1\n.temp 27\n")
    text = bench.mismatch_header(header, 13)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=13" in text and "seed=1\n" not in text
    header.write_text(".temp 27\n")
    with pytest.raises(ValueError):
        bench.mismatch_header(header, 13)


def test_check_probes_fails_without_amp(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator env vth flag clear en ibias vcc vdd vss\nxq1 c1 env t 0 npn\n.ends\n")
    with pytest.raises(RuntimeError, match="amp"):
        bench.check_probes(netlist)
    netlist.write_text(".subckt comparator env vth flag\nxn2 amp a2 0 0 nmos\n.ends\n")
    with pytest.raises(RuntimeError, match="r3"):
        bench.check_probes(netlist)
    netlist.write_text(".subckt comparator env vth flag\nxn2 amp a2 0 0 nmos\nxs3n o3 r3 a3 0 nmos\n.ends\n")
    bench.check_probes(netlist)


def test_tank_text_switches_the_controls_and_the_code():
    schedule = bench.cold_schedule([33, 34])
    text = bench.tank_text(schedule, 1.2)
    assert "vinj_in inj_in 0 pwl(" in text and "vclear_in clear_in 0 pwl(" in text
    assert "delay_line" in text and " d0 d1 d2 d3 d4 d5 " in text
    assert "vd0_source" in text


def test_latched_sees_a_flag_that_rises_late_and_fails_when_set_before():
    t = np.arange(0, 2e-9, 1e-12)
    rising = np.clip((t - 1.4e-9) / 0.1e-9, 0, 1) * 1.2
    assert envelope.latched(t, rising, 0.5e-9, 1.45e-9, 1.2) is True
    assert envelope.latched(t, rising, 0.5e-9, 1.3e-9, 1.2) is False
    with pytest.raises(ValueError):
        envelope.latched(t, rising, 1.6e-9, 1.9e-9, 1.2)
    with pytest.raises(ValueError):
        envelope.latched(t, rising, 0.5e-9, 3e-9, 1.2)


def test_release_time_takes_the_last_fall_before_stop():
    t = np.arange(0, 3e-9, 1e-12)
    held = np.where((t > 0.5e-9) & (t < 1.0e-9), 1.2, 0.0) + np.where((t > 1.5e-9) & (t < 2.0e-9), 1.2, 0.0)
    assert envelope.release_time(t, held, 0.2e-9, 2.5e-9, 1.2) == pytest.approx(2.0e-9, abs=2e-12)
    assert envelope.release_time(t, held, 0.2e-9, 1.4e-9, 1.2) == pytest.approx(1.0e-9, abs=2e-12)
    # still held at stop, no fall, or outside the record
    with pytest.raises(ValueError):
        envelope.release_time(t, held, 0.2e-9, 1.8e-9, 1.2)
    with pytest.raises(ValueError):
        envelope.release_time(t, held, 2.1e-9, 2.9e-9, 1.2)
    with pytest.raises(ValueError):
        envelope.release_time(t, held, 0.2e-9, 4e-9, 1.2)


def test_segment_moves_the_record_tests_and_clear_to_its_start():
    t = np.arange(0, 40e-9, 1e-11)
    schedule = bench.cold_schedule([30, 31])
    record = bench.Record(t, {"v(env)": t * 2}, schedule, None, 0.0, 0)
    test = bench.Test(30, 21e-9, 21.4e-9, 1e-12, False, 0.0, 0.0, 0.0, 0.0)
    moved, tests, clear = bench.segment(record, [test], [(5e-9, True), (18.5e-9, True), (19.5e-9, False)],
                                        10e-9, 25e-9)
    assert moved.t[0] == pytest.approx(0.0, abs=1e-15) and moved.t[-1] == pytest.approx(15e-9, rel=1e-6)
    assert moved["v(env)"][0] == pytest.approx(20e-9)
    assert tests[0].edge == pytest.approx(11e-9) and tests[0].centroid == pytest.approx(11.4e-9)
    assert clear == [(pytest.approx(8.5e-9), True), (pytest.approx(9.5e-9), False)]


def test_mismatch_window_follows_the_drawn_trip(capsys):
    dips = [30, 20, 12, 9, 8, 10, 14, 22, 31]
    errors = np.arange(-4, 5) * 2.7e-12
    tests = [bench.Test(code, 0.0, 0.0, error, dip >= 13, 0.0, dip * 1e-3, 0.0, 0.0)
             for code, error, dip in zip(range(9), errors, dips)]
    bench.mismatch(tests, 13e-3, [13e-3, 11e-3, 21e-3], 13e-3)
    out = capsys.readouterr().out
    assert "window 4 codes" in out and "window 3 codes" in out and "window 6 codes" in out
    assert "window_min_codes = 3" in out
