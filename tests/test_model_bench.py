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
    tuning()
    operating = bench.tuned_kvco(Setup(tmp_path), 8.0e9)
    assert operating.kvco == pytest.approx(300e6, rel=1e-6)
    assert operating.vctrl == pytest.approx(0.6 - 8e6 / 300e6, abs=1e-5)
    assert "band 22" in operating.source


def test_kvco_follows_the_curvature(tuning, tmp_path):
    tuning(curvature=-200e6)
    operating = bench.tuned_kvco(Setup(tmp_path), 8.0e9)
    offset = operating.vctrl - 0.6
    assert surface(22, operating.vctrl, -200e6) == pytest.approx(8.0e9, abs=1e3)
    assert operating.kvco == pytest.approx(300e6 - 400e6 * offset, rel=1e-6)


def test_missing_tuning_point_fails(tuning, tmp_path):
    tuning(drop=((22, 0.57333),))
    with pytest.raises(KeyError):
        bench.tuned_kvco(Setup(tmp_path), 8.0e9)


def table(vctrl, capacitance):
    f = np.logspace(5, 9, 81)
    s = 2j * np.pi * f
    admittance = 1 / (4e3 + 1 / (s * 60e-12)) + s * capacitance
    feed = s * 1e-15
    return NodeTable(vctrl, f, admittance, feed, 1e-15, 1e-15, {})


def test_interpolation_between_vctrl_points():
    tables = [table(0.3, 2e-12), table(0.6, 3e-12), table(0.9, 4e-12)]
    pumps = [Pump(v, current, current, 0.0, 0.0) for v, current in ((0.3, 400e-6), (0.6, 500e-6), (0.9, 700e-6))]
    node, current = bench.interpolate(tables, pumps, 0.75)
    assert current == pytest.approx(600e-6)
    expected = (tables[1].impedance() + tables[2].impedance()) / 2
    assert node(tables[1].frequency[40]) == pytest.approx(expected[40], rel=1e-6)
    node, current = bench.interpolate(tables, pumps, 0.45)
    assert current == pytest.approx(450e-6)
    with pytest.raises(ValueError, match="outside"):
        bench.interpolate(tables, pumps, 0.95)
    given = bench.loop_points(tables, pumps, bench.Operating(400e6, None, "given"))
    assert [point[0] for point in given] == [0.3, 0.6, 0.9]
