import math

import pytest

from benches import bank

POINTS = (0.3, 0.6, 0.9)


def linear(code, vctrl, gap=0.0, shift=0.0):
    frequency = 8.8e9 - 40e6 * code + 300e6 * (vctrl - 0.6) + shift
    return frequency + (gap if code >= 16 else 0.0)


def capacitive(code, vctrl):
    # 1/sqrt(C0 + k Cu), 8.8 GHz at code 0 and 7.6 GHz at code 31, with the varactor adding 1 % of C0 a volt
    c0, cu = 1.0, (8.8 / 7.6) ** 2 / 31 - 1 / 31
    return 8.8e9 / math.sqrt(c0 + code * cu - 0.01 * (vctrl - 0.6))


def surveyed(tune=linear, **shape):
    calls = []

    def measure(points):
        calls.append(list(points))
        return {point: tune(*point, **shape) for point in points}
    return bank.survey(measure, POINTS), calls


def meeting(tune, **shape):
    return {code for code in range(32)
            if max(tune(code, v, **shape) for v in POINTS) >= 7.84e9 and min(tune(code, v, **shape) for v in POINTS) <= 8.16e9}


def test_linear_bank_figures():
    found = bank.figures(surveyed()[0], POINTS)
    assert found["overlap_steps"] == pytest.approx(180e6 / 40e6 - 1)
    assert found["f_low_ghz"] == pytest.approx(8.8 - 1.24 - 0.09)
    assert found["f_high_ghz"] == pytest.approx(8.8 + 0.09)
    assert found["f_low_mid_ghz"] == pytest.approx(8.8 - 1.24)
    assert found["f_high_mid_ghz"] == pytest.approx(8.8)
    assert found["kvco_min_mhz_v"] == pytest.approx(300)
    assert found["span_ghz"] == pytest.approx(0.09)


def test_survey_of_a_capacitive_bank_runs_the_meeting_codes_and_neighbours_in_one_round():
    found, calls = surveyed(capacitive)
    codes = {code for code, _ in found}
    near = meeting(capacitive)
    assert near and codes == {0, 31} | near | {min(near) - 1, max(near) + 1}
    assert len(calls) == 2 and len(found) == 3 * len(codes)


def test_survey_of_a_linear_bank_covers_every_meeting_code_and_no_far_code():
    found, calls = surveyed()
    codes = {code for code, _ in found}
    near = meeting(linear)
    assert near | {min(near) - 1, max(near) + 1} <= codes
    assert codes <= {0, 31} | set(range(min(near) - 3, max(near) + 4))
    assert len(calls) <= 4


def test_a_survey_whose_first_guess_misses_extends_until_the_neighbours_ran():
    # a bank whose first half steps 60 MHz and second half 20 MHz, far from 1/f^2 linear in the code
    def bent(code, vctrl):
        mid = 8.8e9 - 60e6 * min(code, 16) - 20e6 * max(code - 16, 0)
        return mid + 300e6 * (vctrl - 0.6)
    found, calls = surveyed(bent)
    near = meeting(bent)
    assert near | {min(near) - 1, max(near) + 1} <= {code for code, _ in found}
    assert len(calls) > 2
    assert bank.figures(found, POINTS)["overlap_steps"] == pytest.approx(180e6 / 60e6 - 1)


def test_the_narrowest_pair_is_taken_in_either_order():
    found = surveyed()[0]
    for half, three_quarters in ((14, 17), (17, 14)):
        narrow = dict(found)
        for code, share in ((half, 0.5), (three_quarters, 0.75)):
            for v in POINTS:
                narrow[(code, v)] = linear(code, 0.6) + share * (linear(code, v) - linear(code, 0.6))
        # the code at half span shares 45 MHz each side with a neighbour 40 MHz away, which spans 90
        assert bank.figures(narrow, POINTS)["overlap_steps"] == pytest.approx((45e6 + 45e6) / 40e6)


def test_a_gap_between_codes_reads_negative_overlap():
    # the upper half of the bank tunes 260 MHz lower, as if its largest plate were too large
    found = bank.figures(surveyed(gap=-260e6)[0], POINTS)
    assert found["overlap_steps"] == pytest.approx(-(260e6 - 140e6) / 300e6)


def test_codes_out_of_order_fail():
    # the upper half tunes 260 MHz higher, as if its largest plate were missing
    found = {(code, v): linear(code, v, gap=260e6) for code in range(32) for v in POINTS}
    with pytest.raises(ValueError, match="not below code"):
        bank.figures(found, POINTS)


def test_missing_partial_or_garbled_codes_fail():
    found = surveyed()[0]
    del found[(20, 0.6)]
    with pytest.raises(ValueError, match="ran at 2"):
        bank.figures(found, POINTS)
    found = surveyed()[0]
    del found[(31, 0.3)], found[(31, 0.6)], found[(31, 0.9)]
    with pytest.raises(ValueError, match="end codes"):
        bank.figures(found, POINTS)
    found = surveyed()[0]
    first = min(code for code in range(32) if linear(code, 0.3) <= 8.16e9)
    for v in POINTS:
        del found[(first - 1, v)]
    with pytest.raises(ValueError, match="whole window"):
        bank.figures(found, POINTS)
    for bad in (float("nan"), 0.0, -8e9):
        found = surveyed()[0]
        found[(18, 0.9)] = bad
        with pytest.raises(ValueError, match="positive number"):
            bank.figures(found, POINTS)


def test_a_range_end_that_no_band_reaches_reads_negative_overlap():
    # every code 1.5 GHz higher: the bank's lowest band ends above 8.16 GHz
    found, calls = surveyed(shift=1.5e9)
    assert {code for code, _ in found} == {0, 31} and len(calls) == 1
    assert bank.figures(found, POINTS)["overlap_steps"] == pytest.approx(-(8.8e9 - 1.24e9 - 0.09e9 + 1.5e9 - 7.84e9) / 40e6)


def test_a_bank_that_stops_inside_the_range_reads_negative_overlap():
    # every code 0.4 GHz higher: the lowest band reaches 7.84 GHz only 50 MHz short
    figures = bank.figures(surveyed(shift=0.4e9)[0], POINTS)
    assert figures["overlap_steps"] == pytest.approx(-(8.8e9 - 1.24e9 - 0.09e9 + 0.4e9 - 7.84e9) / 40e6)
    assert figures["f_low_ghz"] > 7.84
