import numpy as np
import pytest

from model import tuning

VMID = 0.6


def tank(code, vctrl, curvature=0.0):
    offset = vctrl - VMID
    return 8.8e9 - 45e6 * code + 400e6 * offset + curvature * offset**2


def surface_at(vctrls, codes=range(32), curvature=0.0):
    return {(code, v): tank(code, v, curvature) for code in codes for v in vctrls}


def write_tank(path, frequency, stop=2e-9, step=2.5e-12, amplitude=0.25, columns=("v(tp)", "v(tn)")):
    t = np.arange(0, stop, step)
    swing = amplitude * np.sin(2 * np.pi * frequency * t + 0.3)
    rows = [" ".join(f"{value:.9e}" for value in (time, 1.5 + half, 1.5 - half)) for time, half in zip(t, swing)]
    path.write_text(" ".join(("time", *columns)) + "\n" + "\n".join(rows) + "\n")
    return path


def band(surface, frequency, vmid):
    """The logic's rule: five bits of binary search at vmid, then the nearer bracketing code."""
    code = 0
    for bit in reversed(range(5)):
        if surface[(code | 1 << bit, vmid)] >= frequency:
            code |= 1 << bit
    if code < 31 and abs(surface[(code + 1, vmid)] - frequency) < abs(surface[(code, vmid)] - frequency):
        code += 1
    return code


FIXED = 1.37e-20
UNIT = 1.7e-22


def bank(code):
    # 1/f^2 linear in the code, with the top bit 0.3 of a step heavy
    units = code + 0.3 * (code >= 16)
    return (FIXED + UNIT * units) ** -0.5


# band choice


def test_predict_passes_through_the_measured_codes_and_follows_inverse_square():
    curve = {4: bank(4), 28: bank(28)}
    assert tuning.predict(curve, 4) == pytest.approx(bank(4), rel=1e-12)
    assert tuning.predict(curve, 28) == pytest.approx(bank(28), rel=1e-12)
    assert tuning.predict(curve, 10) == pytest.approx((FIXED + UNIT * (4 + 24.3 * 6 / 24)) ** -0.5, rel=1e-9)
    # extrapolated from the two nearest codes on either side
    assert tuning.predict({4: bank(4), 8: bank(8)}, 0) == pytest.approx(bank(0), rel=1e-9)
    with pytest.raises(ValueError, match="two codes"):
        tuning.predict({4: bank(4)}, 5)


@pytest.mark.parametrize("frequency", [7.7e9, 7.84e9, 7.9e9, 8.0e9, 8.05e9, 8.16e9, 8.3e9, 9.5e9, 6.0e9])
def test_bands_agree_with_the_logic_rule(monkeypatch, frequency):
    asked = []

    def fake(setup, points, workers=2):
        asked.extend(points)
        return {point: bank(point[0]) for point in points}

    monkeypatch.setattr(tuning, "measure", fake)
    codes, curve = tuning.bands(None, [frequency], VMID)
    full = {(code, VMID): bank(code) for code in range(32)}
    assert codes == [band(full, frequency, VMID)]
    assert asked[:2] == [(4, VMID), (28, VMID)]
    assert len(asked) == len(set(asked)) <= 5
    assert set(curve) == {code for code, _ in asked}


def test_bands_measure_the_neighbour_only_near_half_a_step():
    curve = {code: bank(code) for code in (4, 12, 28)}
    step = bank(12) - bank(13)
    assert tuning.choose(curve, bank(12) - 0.2 * step) == (12, None)
    assert tuning.choose(curve, bank(12) - 0.4 * step) == (12, 13)
    assert tuning.choose(curve, bank(12) + 0.4 * step) == (12, 11)
    assert tuning.choose(curve, bank(10)) == (10, 10)
    curve[13] = bank(13)
    assert tuning.choose(curve, bank(12) - 0.6 * step) == (13, None)


def test_bands_share_the_curve_between_frequencies(monkeypatch):
    asked = []

    def fake(setup, points, workers=2):
        asked.extend(points)
        return {point: bank(point[0]) for point in points}

    monkeypatch.setattr(tuning, "measure", fake)
    frequencies = [7.84e9, 8.0e9, 8.16e9]
    codes, _ = tuning.bands(None, frequencies, VMID)
    full = {(code, VMID): bank(code) for code in range(32)}
    assert codes == [band(full, frequency, VMID) for frequency in frequencies]
    assert len(asked) == len(set(asked)) <= 2 + 2 * len(frequencies)


def test_bands_stop_on_a_missing_point(monkeypatch):
    monkeypatch.setattr(tuning, "measure", lambda setup, points, workers=2: {})
    with pytest.raises(KeyError):
        tuning.bands(None, [8.0e9], VMID)


# operating points


def test_first_point_from_the_guessed_slope_unless_near_vmid():
    assert tuning.first_point(8.0e9, 8.0e9 + 41.5e6, VMID) == pytest.approx(0.7)
    assert tuning.first_point(8.0e9, 8.0e9 - 41.5e6, VMID) == pytest.approx(0.5)
    assert tuning.first_point(8.0e9, 8.0e9 + 2e6, VMID) is None


def test_estimate_on_the_line_through_the_nearest_two():
    points = [(0.5, tank(18, 0.5)), (0.6, tank(18, 0.6)), (0.9, 7.0e9)]
    assert tuning.estimate(points, tank(18, 0.55)) == pytest.approx(0.55)
    assert tuning.estimate(points, tank(18, 0.45)) == pytest.approx(0.45)
    assert tuning.estimate(points[1:2], tank(18, 0.6) + 41.5e6) == pytest.approx(0.7)


def test_slope_of_the_nearest_parabola():
    points = [(v, tank(18, v, -300e6)) for v in (0.4, 0.55, 0.6, 0.65, 0.9)]
    assert tuning.slope(points, 0.58) == pytest.approx(400e6 - 2 * 300e6 * (0.58 - VMID), rel=1e-9)
    with pytest.raises(ValueError, match="parabola"):
        tuning.slope(points[:2], 0.58)


@pytest.mark.parametrize("curvature", [-300e6, 0.0, 300e6])
def test_operating_points_of_the_bank(monkeypatch, curvature):
    asked = []

    def fake(setup, points, workers=2):
        asked.extend(points)
        return {point: tank(*point, curvature) for point in points}

    monkeypatch.setattr(tuning, "measure", fake)
    setup = type("Setup", (), {"vdd": 1.2})()
    # 7.99 GHz is code 18's own frequency at vmid, so it needs no first point
    frequencies = [8.0e9, 8.03e9, 7.99e9]
    found = tuning.operating_points(setup, frequencies)
    for frequency, (code, vctrl, error, kvco, points) in zip(frequencies, found):
        assert code == band({(key, VMID): tank(key, VMID) for key in range(32)}, frequency, VMID)
        assert tank(code, vctrl, curvature) == pytest.approx(frequency, abs=5e3)
        assert kvco == pytest.approx(400e6 + 2 * curvature * (vctrl - VMID), rel=1e-6)
        assert error is None and len(points) >= 3
        assert max(abs(v - vctrl) for v, _ in sorted(points, key=lambda point: abs(point[0] - vctrl))[:3]) < 0.03
    assert len(asked) == len(set(asked))


def test_operating_point_measures_its_root(monkeypatch):
    asked = []

    def fake(setup, points, workers=2):
        asked.extend(points)
        # a cubic term that the parabola misses, so the first root reads off by more than 0.2 MHz
        return {(code, v): tank(code, v) + 40e9 * (v - VMID) ** 3 for code, v in points}

    monkeypatch.setattr(tuning, "measure", fake)
    setup = type("Setup", (), {"vdd": 1.2})()
    code, vctrl, error, kvco, points = tuning.operating_point(setup, 8.011e9)
    assert code == 18 and abs(error) < 0.2e6
    assert (code, round(vctrl, 5)) in asked
    assert len(points) >= 4


# vctrl from a parabola


@pytest.mark.parametrize("curvature", [-300e6, 0.0, 300e6])
def test_vctrl_inverts_the_parabola(curvature):
    surface = surface_at([0.3, VMID, 0.9], codes=[17, 18, 19], curvature=curvature)
    for wanted in (0.35, 0.6, 0.71, 0.88):
        target = tank(18, wanted, curvature)
        assert tuning.vctrl(surface, 18, target) == pytest.approx(wanted, abs=1e-6)


def test_vctrl_takes_only_its_own_code():
    surface = surface_at([0.3, VMID, 0.9], codes=[18])
    surface[(17, 0.45)] = 9e9
    assert tuning.vctrl(surface, 18, tank(18, 0.45)) == pytest.approx(0.45, abs=1e-6)


def test_vctrl_outside_the_measured_span_fails():
    surface = surface_at([0.3, VMID, 0.9], codes=[18])
    with pytest.raises(ValueError, match="does not reach"):
        tuning.vctrl(surface, 18, tank(18, 0.95))
    with pytest.raises(ValueError, match="does not reach"):
        tuning.vctrl(surface, 18, tank(18, 0.25))


def test_vctrl_needs_three_points():
    with pytest.raises(ValueError, match="parabola needs 3"):
        tuning.vctrl(surface_at([0.3, 0.9], codes=[18]), 18, 8.0e9)
    with pytest.raises(ValueError, match="parabola needs 3"):
        tuning.vctrl(surface_at([0.3, VMID, 0.9], codes=[17]), 18, 8.0e9)


def test_vctrl_refuses_a_fold():
    surface = {(18, 0.3): 8.0e9, (18, 0.6): 8.1e9, (18, 0.9): 8.0e9}
    with pytest.raises(ValueError, match="twice"):
        tuning.vctrl(surface, 18, 8.05e9)


# frequency of a written tank


def test_frequency_of_a_known_tank(tmp_path):
    for frequency in (7.84e9, 8.16e9):
        path = write_tank(tmp_path / f"tank{frequency:.0f}.txt", frequency)
        assert tuning.read_frequency(path) == pytest.approx(frequency, rel=2e-5)


def test_frequency_ignores_the_start(tmp_path):
    path = write_tank(tmp_path / "tank.txt", 8.0e9)
    text = path.read_text().splitlines()
    # a slower start before the settling time must not move the reading
    t = np.arange(0, 0.4e-9, 2.5e-12)
    early = [f"{time:.9e} {1.5 + 0.1 * np.sin(2 * np.pi * 6e9 * time):.9e} 1.5" for time in t]
    late = [line for line in text[1:] if float(line.split()[0]) > 0.401e-9]
    path.write_text("\n".join([text[0], *early, *late]) + "\n")
    assert tuning.read_frequency(path) == pytest.approx(8.0e9, rel=2e-5)


def test_frequency_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        tuning.read_frequency(tmp_path / "absent.txt")
    path = write_tank(tmp_path / "tank.txt", 8.0e9)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="non-numeric"):
        tuning.read_frequency(path)


def test_frequency_needs_both_tank_nodes(tmp_path):
    path = write_tank(tmp_path / "tank.txt", 8.0e9, columns=("v(tp)", "v(out)"))
    with pytest.raises(ValueError, match="no v\\(tn\\)"):
        tuning.read_frequency(path)


def test_frequency_of_a_dead_tank_fails(tmp_path):
    path = write_tank(tmp_path / "tank.txt", 8.0e9, amplitude=0.0)
    with pytest.raises(ValueError, match="whole cycles"):
        tuning.read_frequency(path)


# decks and runs


def test_deck_sets_the_code_through_the_inverters():
    text = tuning.deck(18, [0.3, 0.6], 1.2)
    assert "vcode0 a0 0 1.2" in text
    assert "vcode1 a1 0 0" in text
    assert "vcode2 a2 0 1.2" in text
    assert "vcode3 a3 0 1.2" in text
    assert "vcode4 a4 0 0" in text
    assert text.count("reset") == 2
    assert "alter vvctrl dc = 0.300000" in text and "alter vvctrl dc = 0.600000" in text
    assert text.index("point0.txt") < text.index("point1.txt")


def test_deck_refuses_a_bad_code():
    with pytest.raises(ValueError):
        tuning.deck(32, [0.6], 1.2)
    with pytest.raises(ValueError):
        tuning.deck(-1, [0.6], 1.2)
    with pytest.raises(ValueError):
        tuning.deck(3, [], 1.2)


def test_measure_runs_one_group_a_code(monkeypatch):
    runs = []

    def fake(setup, code, vctrls):
        runs.append((code, tuple(vctrls)))
        return {(code, v): tank(code, v) for v in vctrls}

    monkeypatch.setattr(tuning, "run_code", fake)
    points = [(18, 0.6), (17, 0.3), (18, 0.3), (18, 0.6)]
    surface = tuning.measure(None, points, workers=2)
    assert sorted(runs) == [(17, (0.3,)), (18, (0.6, 0.3))]
    assert surface == {point: tank(*point) for point in points}


def test_measure_passes_a_failed_run_on(monkeypatch):
    def fake(setup, code, vctrls):
        if code == 17:
            raise RuntimeError("ngspice failed")
        return {(code, v): tank(code, v) for v in vctrls}

    monkeypatch.setattr(tuning, "run_code", fake)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        tuning.measure(None, [(18, 0.6), (17, 0.6)])
    with pytest.raises(ValueError):
        tuning.measure(None, [])
    with pytest.raises(ValueError):
        tuning.measure(None, [(18, 0.6)], workers=0)


def test_nodeset_text_takes_every_node_of_wrnodev():
    solved = ("* Intermediate Transient Solution\n* Circuit: lastide loaded tank\n"
              ".ic v(vcc) = 1.5\n.ic v(xbank.x2p) = 1.0000000001e-10\n")
    assert tuning.nodeset_text(solved) == ".nodeset v(vcc) = 1.5\n.nodeset v(xbank.x2p) = 1e-10\n"


def test_nodeset_text_refuses_an_unread_line_or_no_node():
    with pytest.raises(ValueError, match="unread line"):
        tuning.nodeset_text(".ic v(vcc) = 1.5\ni(vvcc) = 2e-3\n")
    with pytest.raises(ValueError, match="no node voltage"):
        tuning.nodeset_text("* Circuit: lastide loaded tank\n")


def test_deck_with_a_nodeset_solves_directly():
    text = tuning.deck(18, [0.6], 1.2, "/run/guess/nodeset.inc")
    assert ".include /run/guess/nodeset.inc" in text
    assert "noopiter" not in text
    assert "noopiter" in tuning.deck(18, [0.6], 1.2)
    assert "wrnodev solved.ic" in tuning.guess_deck(1.2) and "vvctrl vctrl 0 0.600000" in tuning.guess_deck(1.2)


def test_measure_takes_a_point_of_the_same_bench_run_again(monkeypatch, tmp_path):
    runs = []

    def fake(setup, code, vctrls):
        runs.append((code, tuple(vctrls)))
        return {(code, v): tank(code, v) for v in vctrls}

    monkeypatch.setattr(tuning, "run_code", fake)
    setup = type("Setup", (), {"folder": tmp_path})()
    first = tuning.measure(setup, [(18, 0.6), (17, 0.6)])
    second = tuning.measure(setup, [(18, 0.6), (18, 0.3)])
    assert sorted(runs) == [(17, (0.6,)), (18, (0.3,)), (18, (0.6,))]
    assert second == {(18, 0.6): first[(18, 0.6)], (18, 0.3): tank(18, 0.3)}
    other = type("Setup", (), {"folder": tmp_path / "other"})()
    tuning.measure(other, [(18, 0.6)])
    assert runs.count((18, (0.6,))) == 2


def test_nodeset_only_where_the_solve_needed_source_stepping(monkeypatch, tmp_path):
    logs = {
        "gmin": "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\noperating point written\n",
        "source": ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                   "Note: Starting source stepping\nNote: Source stepping completed\noperating point written\n"),
    }

    def fake(deck, folder, *args, **kwargs):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "solved.ic").write_text(".ic v(vcc) = 1.5\n")
        return logs[folder.parent.parent.name]

    monkeypatch.setattr(tuning.spice, "run", fake)
    for name in logs:
        (tmp_path / name).mkdir()
    gmin = tuning.guess(type("Setup", (), {"folder": tmp_path / "gmin", "vdd": 1.2, "header": None, "netlist": None})())
    source = tuning.guess(type("Setup", (), {"folder": tmp_path / "source", "vdd": 1.2, "header": None, "netlist": None})())
    assert gmin is None
    assert source.read_text() == ".nodeset v(vcc) = 1.5\n"


def test_operating_points_without_a_first_point(monkeypatch):
    monkeypatch.setattr(tuning, "measure", lambda setup, points, workers=2: {point: tank(*point) for point in points})
    setup = type("Setup", (), {"vdd": 1.2})()
    (code, vctrl, _, kvco, points), = tuning.operating_points(setup, [tank(18, VMID) + 1e6])
    assert code == 18 and len(points) == 3
    assert vctrl == pytest.approx(VMID + 1e6 / 400e6, abs=1e-5) and kvco == pytest.approx(400e6)
