import numpy as np
import pytest

from lastide.quadrature import duty_pct, error_deg, lag_deg, worst_duty_pct

F_OUT = 4e9


def outputs(lag, cycles=12, points=150, shape=None, offset=0.0):
    """I and Q as CML pairs around 1.35 V, Q lagging I by lag degrees."""
    t = np.arange(int(cycles * points) + 1) / (points * F_OUT) + 0.37e-9
    phase = 2 * np.pi * F_OUT * t

    def pair(angle):
        wave = np.sin(phase - np.radians(angle)) - offset
        if shape is not None:
            wave = np.tanh(shape * wave)
        return 1.35 + 0.15 * wave, 1.35 - 0.15 * wave

    return (t, *pair(0.0), *pair(lag))


@pytest.mark.parametrize("skew", [2.0, -3.0])
@pytest.mark.parametrize("shape", [None, 4.0])
def test_known_skew(skew, shape):
    t, ip, in_, qp, qn = outputs(90.0 + skew, shape=shape)
    assert lag_deg(t, ip, in_, qp, qn) == pytest.approx(90.0 + skew, abs=0.05)
    assert error_deg(t, ip, in_, qp, qn) == pytest.approx(skew, abs=0.05)


@pytest.mark.parametrize("skew", [2.0, -3.0])
def test_swapped_i_and_q_flips_sign(skew):
    t, ip, in_, qp, qn = outputs(90.0 + skew, shape=4.0)
    assert lag_deg(t, qp, qn, ip, in_) == pytest.approx(-90.0 - skew, abs=0.05)
    assert error_deg(t, qp, qn, ip, in_) == pytest.approx(-skew, abs=0.05)


def test_skew_survives_duty_error():
    # the duty error moves rising and falling edges apart, and their average cancels it
    t, ip, in_, qp, qn = outputs(92.0, shape=4.0, offset=0.05)
    assert error_deg(t, ip, in_, qp, qn) == pytest.approx(2.0, abs=0.05)


def test_lag_wraps():
    t, ip, in_, qp, qn = outputs(260.0)
    assert lag_deg(t, ip, in_, qp, qn) == pytest.approx(-100.0, abs=0.05)
    assert error_deg(t, ip, in_, qp, qn) == pytest.approx(-10.0, abs=0.05)
    t, ip, in_, qp, qn = outputs(185.0)
    assert lag_deg(t, ip, in_, qp, qn) == pytest.approx(-175.0, abs=0.05)
    with pytest.raises(ValueError, match="not a quadrature pair"):
        error_deg(t, ip, in_, qp, qn)


def test_duty_cycle():
    # sin > sin(0.03 pi) for 47 percent of each cycle
    t, ip, in_, _, _ = outputs(90.0, shape=4.0, offset=np.sin(0.03 * np.pi))
    assert duty_pct(t, ip, in_) == pytest.approx(47.0, abs=0.05)
    assert duty_pct(t, in_, ip) == pytest.approx(53.0, abs=0.05)
    t, ip, in_, _, _ = outputs(90.0)
    assert duty_pct(t, ip, in_) == pytest.approx(50.0, abs=0.05)


def test_worst_duty_in_both_orders():
    assert worst_duty_pct([49.0, 52.0, 50.5]) == 52.0
    assert worst_duty_pct([50.5, 52.0, 49.0]) == 52.0
    assert worst_duty_pct([47.5, 51.0]) == 47.5
    assert worst_duty_pct([51.0, 47.5]) == 47.5
    with pytest.raises(ValueError):
        worst_duty_pct([])
    with pytest.raises(ValueError):
        worst_duty_pct([50.0, float("nan")])


def test_truncated_records_fail():
    t, ip, in_, qp, qn = outputs(92.0, cycles=2.6)
    with pytest.raises(ValueError, match="whole cycles"):
        lag_deg(t, ip, in_, qp, qn)
    with pytest.raises(ValueError, match="whole cycles"):
        error_deg(t, ip, in_, qp, qn)
    with pytest.raises(ValueError, match="whole cycles"):
        duty_pct(t, ip, in_)
    with pytest.raises(ValueError):
        duty_pct(t, ip, in_[:-5])
    with pytest.raises(ValueError):
        lag_deg(t, ip, in_, qp, np.full_like(qp, np.nan))
