import re

import numpy as np
import pytest

from benches import logic


def write_run(folder, events, analog=None, log=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "events.txt").write_text(events)
    if analog is not None:
        np.savetxt(folder / "analog.txt", analog)
        log += f"stopped = {analog[-1, 0]:e}\n"
    (folder / "run.log").write_text(log)


def test_events_parsed(tmp_path):
    # inj_en high from 10 to 26 ns, band 20 and delay 37 from 10 ns
    events = ("T 0 x\nT 0 0\n"
              "O 0 0000011010000100000\n"
              "O 10000 0100011010100100101\n"
              "O 26000 0100011010100100110\n"
              "O 26000 0000011010100100101\n"
              "R 30000 6 22\nR 40000 1 20\nR 50000 6 86\nW 60000 0 1\nT 70000 6\n")
    write_run(tmp_path, events)
    run = logic.Run(logic.Case("cold_245", 245e6, 1.0), tmp_path, 0, 0.0)
    assert run.states == [(0.0, 0), (pytest.approx(70e-9), 6)]
    assert run.output("inj_en", 5e-9) == 0
    assert run.output("inj_en", 20e-9) == 1
    assert run.output("band", 20e-9) == 20
    assert run.output("delay", 20e-9) == 37
    assert run.output("div_rst", 20e-9) == 1
    assert run.output("pfd_rst", 20e-9) == 1
    assert run.high_spans("inj_en") == [(pytest.approx(10e-9), pytest.approx(26e-9))]
    assert run.register(logic.STATUS) == 86
    assert run.register(logic.STATUS, at=45e-9) == 22
    assert run.writes == [(60e-9, 0, 1)]
    assert logic.status_bits(run) == (86 | 22, 0)


def test_garbled_event_fails(tmp_path):
    write_run(tmp_path, "O 0 0000011010000100000\nQ 5 1\n")
    with pytest.raises(ValueError):
        logic.Run(logic.Case("cold_245", 245e6, 1.0), tmp_path, 0, 0.0)


def test_missing_analog_fails(tmp_path):
    write_run(tmp_path, "T 0 0\n")
    run = logic.Run(logic.Case("cold_245", 245e6, 1.0), tmp_path, 0, 0.0)
    with pytest.raises(ValueError):
        run.sample(1, 0.0)


def test_quiet_centres_known_answer(tmp_path):
    # 8 GHz and 2 ps a code: base phase 0.24 cycles from the 30 ps first delay, quiet every 31.25 codes
    write_run(tmp_path, "T 0 0\n", analog=np.array([[0.0, 0.0, 0.6], [1e-6, 0.0, 0.6]]))
    run = logic.Run(logic.Case("cold_250", 250e6, 1.0), tmp_path, 0, 0.0)
    centres, half = logic.quiet_centres(run, 0.5e-6)
    assert half == pytest.approx(31.25)
    assert centres[1] == pytest.approx(16.25)
    assert logic.distance_to_quiet(run, 17, 0.5e-6) == pytest.approx(0.75)
    assert logic.distance_to_quiet(run, 47, 0.5e-6) == pytest.approx(0.5)

    # a quarter cycle of tank phase moves the quiet points by half a half period
    write_run(tmp_path, "T 0 0\n", analog=np.array([[0.0, 0.25, 0.6], [1e-6, 0.25, 0.6]]))
    run = logic.Run(logic.Case("cold_250", 250e6, 1.0), tmp_path, 0, 0.0)
    centres, _ = logic.quiet_centres(run, 0.5e-6)
    assert logic.distance_to_quiet(run, 1, 0.5e-6) == pytest.approx(0.375)


def test_nearest_band():
    assert logic.nearest_band(245e6)[0] == 20
    assert logic.nearest_band(255e6)[0] == 13
    assert logic.nearest_band(250e6)[0] == 17
    assert logic.nearest_band(250e6, shift=-2 * logic.BAND_STEP)[0] == 15


def test_fb_against_falling_reference(tmp_path):
    # 50 ps after, and 50 ps before a falling edge two periods earlier
    for fb, offset in (("3.100005e-05", 50e-12), ("3.099195e-05", -50e-12)):
        log = f"fb_edge             =  {fb}\nref_fall            =  3.1e-05\n"
        write_run(tmp_path, "T 0 0\n", log=log)
        run = logic.Run(logic.Case("sampling_edge", 250e6, 1.0), tmp_path, 0, 0.0)
        assert logic.fb_against_falling_ref(run) == pytest.approx(offset, abs=1e-16)
    write_run(tmp_path, "T 0 0\n", log="fb_edge = 3.1e-05\n")
    run = logic.Run(logic.Case("sampling_edge", 250e6, 1.0), tmp_path, 0, 0.0)
    assert logic.fb_against_falling_ref(run) is None


def test_wrap_jumps(tmp_path):
    # centre 10; a gated test at 11 (clear, then one cycle of injection); the wrap gap to 38 with
    # no clear; then back down by 28 and a test at 9 that must not count
    lines = ["O 0 0100000000000001010",
             "O 1000 0000000000010001011", "O 1016 0100000000000001011", "O 1032 0000000000000001011",
             "O 1300 0100000000000001010", "O 2000 0000000000000100110", "O 2016 0100000000000100110",
             "O 3000 0000000000000001010", "O 3016 0100000000000001010",
             "O 4000 0000000000010001001", "O 4016 0100000000000001001", "O 4032 0000000000000001001"]
    write_run(tmp_path, "\n".join(lines) + "\n")
    run = logic.Run(logic.Case("drift_fast_step", 250e6, 1.0), tmp_path, 0, 0.0)
    assert logic.wrap_jumps(run, 0.0) == [28, -28]


def test_failed_check_counts(tmp_path):
    write_run(tmp_path, "")
    run = logic.Run(logic.Case("cold_245", 245e6, 1.0), tmp_path, 1, 0.0)
    checks = logic.check_case(run)
    assert checks.failures == 1


def linear_sums(text):
    """Node voltages of the deck's G-source sums into 1 ohm, as {node: {control: gain}}."""
    sums = {}
    for line in text.splitlines():
        if line.startswith("g"):
            _, low, node, control, _, gain = line.split()
            assert low == "0"
            sums.setdefault(node, {})[control] = float(gain)
    return sums


def test_deck_sums_known_answer():
    # band 17 (b4, b0) and delay code 37 (d5, d2, d0) on 1.2 V dac outputs
    case = logic.Case("drift_fast_step", 250e6, 1.0, delay_step=logic.FAST_STEP, pump_offset=16.7e-12)
    text = logic.deck(case, "x.vvp")
    sums = linear_sums(text)
    high = {f"b{k}a": 1.2 * (17 >> k & 1) for k in range(5)}
    high |= {f"d{k}a": 1.2 * (37 >> k & 1) for k in range(6)}
    band = sum(gain * high[control] for control, gain in sums["band"].items())
    code = sum(gain * high[control] for control, gain in sums["code"].items())
    assert band == pytest.approx(17) and code == pytest.approx(37)

    # tuning voltage 0.7 V less 17 band steps of 430 MHz/V, plus a 2 MHz shift
    nodes = {"vctrl": 0.7, "fshift": 2.0, "band": band}
    vtune = sum(gain * nodes[control] for control, gain in sums["vtune"].items())
    assert vtune == pytest.approx(0.7 + (2e6 - 17 * logic.BAND_STEP) / logic.KVCO)

    # pulse position against the checks' own quiet point formula
    nodes = {"phase": 0.3, "code": code, "dshift": 5.0, "vctrl": 0.7}
    aim = sum(gain * nodes[control] for control, gain in sums["aim"].items())
    offset = float(re.search(r"v\(aim\) \+ ([-+.\de]+)\)", text).group(1))
    expected = 0.3 + case.fnom * (logic.DELAY_FIRST + logic.FAST_STEP * 37 - 5e-12
                                  + case.pump_offset * (0.7 - logic.VMID))
    assert aim + offset == pytest.approx(expected)


def test_stop_rule_only_where_set():
    cases = {case.name: case for case in logic.cases()}
    assert "stop when v(donea)" in logic.deck(cases["cold_245"], "x.vvp")
    assert "stop when v(donea)" not in logic.deck(cases["drift_fast_step"], "x.vvp")
    assert {name for name, case in cases.items() if case.finish} == {"cold_245", "cold_255", "timing_fail"}


def test_samples_end_at_the_stop(tmp_path):
    # linearize ran on to 3 us but the stop rule ended the run at 2 us
    analog = np.array([[0.0, 0.0, 0.6], [1e-6, 0.1, 0.6], [2e-6, 0.2, 0.6], [3e-6, 9.0, 0.6]])
    np.savetxt(tmp_path / "analog.txt", analog)
    (tmp_path / "events.txt").write_text("T 0 0\n")
    (tmp_path / "run.log").write_text("stopped             =  2.000000e-06\n")
    run = logic.Run(logic.Case("cold_245", 245e6, 3.0), tmp_path, 0, 0.0)
    assert run.analog[-1, 0] == pytest.approx(2e-6)
    assert run.sample(1, 3e-6) == pytest.approx(0.2)

    # no stop time printed, so no samples
    (tmp_path / "run.log").write_text("")
    run = logic.Run(logic.Case("cold_245", 245e6, 3.0), tmp_path, 0, 0.0)
    with pytest.raises(ValueError):
        run.sample(1, 1e-6)


def test_wrapper_is_named_without_the_checkout_path(tmp_path):
    build = tmp_path / "CheckOut" / "build"
    name = logic.wrapper_path(build / "cosim_top.vvp", build / "cold_245")
    assert name == "../cosim_top.vvp"
    assert name == name.lower()
