import sys
import types
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from model.node import NodeTable, Pump


class Setup:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = Path(folder)


def surface(code, vctrl, curvature=0.0):
    offset = vctrl - 0.6
    return 8.8e9 - 36e6 * code + 300e6 * offset + curvature * offset**2


@pytest.fixture
def tuning(monkeypatch):
    from model import tuning as module

    calls = []

    def install(curvature=0.0, drop=()):
        def measure(setup, points, workers=2):
            calls.append(list(points))
            return {point: surface(*point, curvature) for point in points if point not in drop}
        monkeypatch.setattr(module, "measure", measure)
        return calls
    return install


def test_kvco_at_the_logic_band_and_its_vctrl(tuning, tmp_path):
    calls = tuning()
    found = bench.tuned_kvco(Setup(tmp_path))
    for frequency, operating in zip(bench.FREQUENCIES, found):
        code = round((8.8e9 - frequency) / 36e6)
        assert f"band {code} " in operating.source
        assert operating.kvco == pytest.approx(300e6, rel=1e-6)
        assert operating.vctrl == pytest.approx(0.6 + (frequency - surface(code, 0.6)) / 300e6, abs=1e-5)
    asked = [point for call in calls for point in call]
    assert len(asked) == len(set(asked)) <= 2 + 5 * len(bench.FREQUENCIES)


def test_kvco_follows_the_curvature(tuning, tmp_path):
    tuning(curvature=-200e6)
    for frequency, operating in zip(bench.FREQUENCIES, bench.tuned_kvco(Setup(tmp_path))):
        code = round((8.8e9 - frequency) / 36e6)
        offset = operating.vctrl - 0.6
        assert surface(code, operating.vctrl, -200e6) == pytest.approx(frequency, abs=5e3)
        assert operating.kvco == pytest.approx(300e6 - 400e6 * offset, rel=1e-6)


def test_missing_tuning_point_fails(tuning, tmp_path):
    tuning(drop=((22, 0.6),))
    with pytest.raises(KeyError):
        bench.tuned_kvco(Setup(tmp_path))


def test_node_points_at_the_centre_of_the_operating_points(tmp_path):
    setup = Setup(tmp_path)
    operating = [bench.Operating(4e8, vctrl, "") for vctrl in (0.57743, 0.53812, 0.60771)]
    assert bench.node_points(setup, operating) == (0.5729,)
    assert bench.node_points(setup, operating[:1]) == (0.5774,)
    assert bench.node_points(setup, [bench.Operating(4e8, None, "")] * 3) == (0.3, 0.6, 0.9)


def test_node_points_fail_where_an_operating_point_lies_far_from_the_centre(tmp_path):
    setup = Setup(tmp_path)
    for values in ((0.45, 0.60, 0.62), (0.62, 0.60, 0.45)):
        with pytest.raises(RuntimeError):
            bench.node_points(setup, [bench.Operating(4e8, vctrl, "") for vctrl in values])


def table(vctrl, capacitance):
    f = np.logspace(5, 9, 81)
    s = 2j * np.pi * f
    admittance = 1 / (4e3 + 1 / (s * 60e-12)) + s * capacitance
    feed = s * 1e-15
    return NodeTable(vctrl, f, admittance, feed, 1e-15, 1e-15, {})


def test_loop_points_at_every_measured_vctrl():
    tables = [table(0.3, 2e-12), table(0.6, 3e-12), table(0.9, 4e-12)]
    pumps = [Pump(v, current, current, 0.0, 0.0) for v, current in ((0.3, 400e-6), (0.6, 500e-6), (0.9, 700e-6))]
    points = bench.loop_points(tables, pumps)
    assert [(vctrl, current) for vctrl, _, current in points] == [(0.3, 400e-6), (0.6, 500e-6), (0.9, 700e-6)]
    node = points[1][1]
    assert node(tables[1].frequency[40]) == pytest.approx(tables[1].impedance()[40], rel=1e-6)
    assert [vctrl for vctrl, _, _ in bench.loop_points(tables[1:2], pumps[1:2])] == [0.6]


def test_gamma_runs_at_the_centre_operating_point(tuning, tmp_path, monkeypatch):
    tuning()
    operating = bench.tuned_kvco(Setup(tmp_path))
    centre = operating[bench.CENTRE]
    assert bench.FREQUENCIES[bench.CENTRE] == 8.0e9
    assert centre.code == round((8.8e9 - 8.0e9) / 36e6)
    asked = []
    monkeypatch.setattr(bench.strength, "measure", lambda setup, *point: asked.append(point) or "run")
    assert bench.measure_gamma(Setup(tmp_path), centre) == ("run", None)
    assert asked == [(centre.code, centre.vctrl, centre.kvco)]


def test_gamma_failure_is_reported_not_defaulted(tmp_path, monkeypatch):
    def fails(*_):
        raise ValueError("the pulses sweep 0.124 of a tank cycle")
    monkeypatch.setattr(bench.strength, "measure", fails)
    run, reason = bench.measure_gamma(Setup(tmp_path), bench.Operating(4e8, 0.6, "", 15))
    assert run is None and "0.124" in reason
    run, reason = bench.measure_gamma(Setup(tmp_path), bench.given_kvco(4e8)[bench.CENTRE])
    assert run is None and "given by hand" in reason
