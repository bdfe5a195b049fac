import pytest

from benches import bank

POINTS = (0.3, 0.6, 0.9)


def linear(code, vctrl, gap=0.0, shift=0.0):
    frequency = 8.8e9 - 40e6 * code + 300e6 * (vctrl - 0.6) + shift
    return frequency + (gap if code >= 16 else 0.0)


def surface(gap=0.0, shift=0.0):
    calls = []

    def measure(points):
        calls.append(list(points))
        return {point: linear(*point, gap, shift) for point in points}
    return bank.survey(measure, POINTS), calls


def test_linear_bank_figures():
    found = bank.figures(surface()[0], POINTS)
    assert found["overlap_steps"] == pytest.approx(180e6 / 40e6 - 1)
    assert found["f_low_ghz"] == pytest.approx(8.8 - 1.24 - 0.09)
    assert found["f_high_ghz"] == pytest.approx(8.8 + 0.09)
    assert found["f_low_mid_ghz"] == pytest.approx(8.8 - 1.24)
    assert found["f_high_mid_ghz"] == pytest.approx(8.8)
    assert found["kvco_min_mhz_v"] == pytest.approx(300)
    assert found["span_ghz"] == pytest.approx(0.09)


def test_survey_runs_the_end_codes_and_the_codes_near_the_range():
    found, calls = surface()
    whole = sorted({code for code, v in found if v == 0.3})
    near = [code for code in range(32) if 7.64e9 < linear(code, 0.6) < 8.36e9]
    assert whole[0] == 0 and whole[-1] == 31
    assert set(range(min(near) - 1, max(near) + 2)) <= set(whole)
    assert 4 not in whole and (4, 0.6) in found
    assert len(calls) == 2


def test_a_gap_between_codes_reads_negative_overlap():
    # the upper half of the bank tunes 260 MHz higher, as if its largest plate were missing
    found = bank.figures(surface(gap=260e6)[0], POINTS)
    assert found["overlap_steps"] < 0


def test_missing_or_partial_codes_fail():
    found = surface()[0]
    del found[(20, 0.6)]
    with pytest.raises(ValueError, match="frequency at vdd/2"):
        bank.figures(found, POINTS)
    found = surface()[0]
    del found[(0, 0.9)]
    with pytest.raises(ValueError, match="ran at 2"):
        bank.figures(found, POINTS)
    found = surface()[0]
    first = min(code for code in range(32) if linear(code, 0.3) <= 8.16e9)
    code = first - 1
    for v in POINTS[::2]:
        del found[(code, v)]
    with pytest.raises(ValueError, match="whole window"):
        bank.figures(found, POINTS)


def test_a_varactor_wider_than_the_margin_fails():
    found = surface()[0]
    found[(0, 0.9)] = found[(0, 0.6)] + 0.25e9
    with pytest.raises(ValueError, match="margin"):
        bank.figures(found, POINTS)


def test_a_range_end_that_no_band_reaches_reads_negative_overlap():
    # every code 1.5 GHz higher: the bank's lowest band ends above 8.16 GHz
    found = surface(shift=1.5e9)[0]
    assert bank.figures(found, POINTS)["overlap_steps"] == pytest.approx(-(8.8e9 - 1.24e9 - 0.09e9 + 1.5e9 - 7.84e9) / 40e6)


def test_a_bank_that_stops_inside_the_range_reads_negative_overlap():
    # every code 0.4 GHz higher: the lowest band reaches 7.84 GHz only 50 MHz short
    found = surface(shift=0.4e9)[0]
    figures = bank.figures(found, POINTS)
    assert figures["overlap_steps"] == pytest.approx(-(8.8e9 - 1.24e9 - 0.09e9 + 0.4e9 - 7.84e9) / 40e6)
    assert figures["f_low_ghz"] > 7.84
