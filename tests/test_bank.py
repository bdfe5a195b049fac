import pytest

from benches import bank

POINTS = (0.3, 0.6, 0.9)


def linear(code, vctrl, gap=0.0):
    frequency = 8.8e9 - 40e6 * code + 300e6 * (vctrl - 0.6)
    return frequency + (gap if code >= 16 else 0.0)


def surface(gap=0.0, codes=None):
    middle = {code: linear(code, 0.6, gap) for code in range(32)}
    chosen = bank.selected(middle) if codes is None else codes
    found = {(code, 0.6): value for code, value in middle.items()}
    found.update({(code, v): linear(code, v, gap) for code in chosen for v in (0.3, 0.9)})
    return found


def test_linear_bank_figures():
    found = bank.figures(surface(), POINTS)
    assert found["overlap_steps"] == pytest.approx(180e6 / 40e6 - 1)
    assert found["f_low_ghz"] == pytest.approx(8.8 - 1.24 - 0.09)
    assert found["f_high_ghz"] == pytest.approx(8.8 + 0.09)
    assert found["f_low_mid_ghz"] == pytest.approx(8.8 - 1.24)
    assert found["f_high_mid_ghz"] == pytest.approx(8.8)
    assert found["kvco_min_mhz_v"] == pytest.approx(300)
    assert found["span_ghz"] == pytest.approx(0.09)


def test_selection_takes_the_end_codes_and_the_neighbours_of_the_range():
    middle = {code: linear(code, 0.6) for code in range(32)}
    chosen = bank.selected(middle)
    assert chosen[0] == 0 and chosen[-1] == 31
    near = [code for code, f in middle.items() if 7.64e9 < f < 8.36e9]
    assert set(range(min(near) - 1, max(near) + 2)) <= set(chosen)
    assert 5 not in chosen


def test_a_gap_between_codes_reads_negative_overlap():
    # the upper half of the bank tunes 260 MHz higher, as if its largest plate were missing
    found = bank.figures(surface(gap=260e6), POINTS)
    assert found["overlap_steps"] < 0


def test_missing_or_partial_codes_fail():
    found = surface()
    del found[(20, 0.6)]
    with pytest.raises(ValueError, match="no frequency at vdd/2"):
        bank.figures(found, POINTS)
    found = surface()
    del found[(0, 0.9)]
    with pytest.raises(ValueError, match="ran at 2"):
        bank.figures(found, POINTS)


def test_a_varactor_wider_than_the_margin_fails():
    found = surface()
    found[(0, 0.9)] = found[(0, 0.6)] + 0.25e9
    with pytest.raises(ValueError, match="margin"):
        bank.figures(found, POINTS)
