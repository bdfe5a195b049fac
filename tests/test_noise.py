import numpy as np
import pytest

from model import noise
from model.noise import FREF, RATIO, START, STOP

CARRIER = RATIO * FREF


def quiet_loop():
    """A PLL too weak to act anywhere in the band."""
    loop = noise.hand_loop()
    loop.icp = 1e-15
    return loop


def synthetic_sources(pump=1e-22, timing=(100e-15) ** 2, carrier=1e-22):
    sensitivity = noise.Sensitivity(np.array([0.5, 2.0]), np.array([2e12, -1e12]), 1 / CARRIER)
    phases = 12
    frequencies = np.logspace(3, 9, 61)
    return noise.Sources(
        sensitivity=sensitivity,
        carrier=np.full(phases, carrier),
        baseband_f=frequencies,
        baseband=np.zeros((phases, frequencies.size)),
        steering=np.ones(phases),
        pump_f=frequencies,
        pump=np.full(frequencies.size, pump),
        filter=np.full(frequencies.size, 1e-30),
        timing=timing,
    )


# integration

def test_flat_spectrum_integrates_to_closed_form():
    f = np.logspace(np.log10(START), np.log10(STOP), 2001)
    level = 1e-14
    expected = np.sqrt(level * (STOP - START)) / (2 * np.pi * CARRIER)
    assert noise.jitter_seconds(f, np.full(f.size, level)) == pytest.approx(expected, rel=1e-6)


def test_inverse_square_spectrum_integrates_to_closed_form():
    f = np.logspace(np.log10(START), np.log10(STOP), 4001)
    a = 1e-3
    expected = np.sqrt(a * (1 / START - 1 / STOP)) / (2 * np.pi * CARRIER)
    assert noise.jitter_seconds(f, a / f**2) == pytest.approx(expected, rel=1e-3)


def test_integration_needs_the_whole_band():
    f = np.logspace(5, 8, 100)
    with pytest.raises(ValueError):
        noise.jitter_seconds(f, np.ones(f.size))
    f = np.logspace(4, 8, 100)
    spectrum = np.ones(f.size)
    spectrum[3] = np.nan
    with pytest.raises(ValueError):
        noise.jitter_seconds(f, spectrum)


# transfers

def test_injection_alpha_limits():
    assert noise.injection_alpha(1.0, 0.1) == pytest.approx(1.0, abs=1e-6)
    # for w T << gamma, 1 - alpha is about j w T (1 / gamma - 1 / 2)
    f = 100e3
    expected = 2 * np.pi * f / FREF * (1 / 0.1 - 0.5)
    assert abs(1 - noise.injection_alpha(f, 0.1)) == pytest.approx(expected, rel=0.03)
    with pytest.raises(ValueError):
        noise.injection_alpha(f, 0.0)


def test_loop_suppresses_a_source_below_its_bandwidth_only():
    loop = noise.hand_loop()
    # injection too weak to act, so the PLL alone shapes the oscillator
    low, high = noise.transfers(np.array([100e3, 60e6]), loop, 1e-6)["oscillator"]
    assert abs(low) ** 2 < 1e-3
    assert abs(high) ** 2 == pytest.approx(1.0, abs=0.05)


def test_injection_suppresses_the_oscillator_below_its_bandwidth_only():
    low, high = noise.transfers(np.array([100e3, 80e6]), quiet_loop(), 0.1)["oscillator"]
    assert abs(low) ** 2 < 1e-3
    assert abs(high) ** 2 > 0.8


def test_injection_passes_the_pulse_timing_inside_its_bandwidth():
    w0 = 2 * np.pi * CARRIER
    low, high = noise.transfers(np.array([100e3, 80e6]), quiet_loop(), 0.1)["timing"]
    assert abs(low) == pytest.approx(w0, rel=0.01)
    assert abs(high) < 0.1 * w0


def test_open_loop_crossover_of_the_hand_loop():
    loop = noise.hand_loop()
    f = np.logspace(5, 8, 3001)
    gain = np.abs(loop.open_loop(f))
    crossover = f[np.argmin(np.abs(gain - 1))]
    assert 2e6 < crossover < 6e6
    # phase margin of the first-cut filter on the loaded node is low, as the design review found
    margin = 180 + np.degrees(np.angle(loop.open_loop(crossover)))
    assert 20 < margin < 60


def test_impedance_table_must_cover_the_band():
    frequencies = np.logspace(5, 9, 41)
    loop = noise.Loop(400e-6, 430e6, frequencies, noise.filter_impedance(frequencies, 7.5e3, 26.5e-12, 3.9e-12))
    with pytest.raises(ValueError):
        noise.budget(synthetic_sources(), loop, 0.1)


def test_tabulated_impedance_matches_the_network():
    loop = noise.hand_loop()
    f = np.array([1e5, 3.3e6, 5e7])
    exact = noise.filter_impedance(f, 7.5e3, 26.5e-12, 3.9e-12)
    assert np.abs(loop.z(f) / exact - 1) == pytest.approx(np.zeros(3), abs=0.01)


# shares scale with their sources

def test_doubling_a_current_density_doubles_its_jitter():
    loop = noise.hand_loop()
    _, base, _, _ = noise.budget(synthetic_sources(pump=1e-22), loop, 0.1)
    _, doubled, _, _ = noise.budget(synthetic_sources(pump=4e-22), loop, 0.1)
    assert doubled["pump"] / base["pump"] == pytest.approx(2.0, rel=1e-9)
    assert doubled["oscillator"] == pytest.approx(base["oscillator"], rel=1e-12)


def test_doubling_a_power_density_raises_jitter_by_root_two():
    loop = noise.hand_loop()
    _, base, _, _ = noise.budget(synthetic_sources(carrier=1e-22), loop, 0.1)
    _, doubled, _, _ = noise.budget(synthetic_sources(carrier=2e-22), loop, 0.1)
    assert doubled["oscillator"] / base["oscillator"] == pytest.approx(np.sqrt(2), rel=1e-9)
    _, base, _, _ = noise.budget(synthetic_sources(timing=1e-26), loop, 0.1)
    _, doubled, _, _ = noise.budget(synthetic_sources(timing=2e-26), loop, 0.1)
    assert doubled["pulse path"] / base["pulse path"] == pytest.approx(np.sqrt(2), rel=1e-9)


def test_pulse_timing_passes_whole_with_full_injection():
    # gamma 1 and no PLL: the output follows every edge, held for a reference period
    sigma = 200e-15
    sources = synthetic_sources(timing=sigma**2)
    _, shares, _, _ = noise.budget(sources, quiet_loop(), 1.0, points=2000)
    f = np.linspace(START, STOP, 200001)
    expected = np.sqrt(np.sum(np.sinc(f / FREF) ** 2) * (f[1] - f[0]) * 2 * sigma**2 / FREF)
    assert shares["pulse path"] == pytest.approx(expected, rel=0.01)


def test_white_oscillator_noise_follows_the_sensitivity():
    sources = synthetic_sources(carrier=1e-22)
    h = sources.sensitivity.at(sources.phases())
    f = np.array([1e6])
    expected = np.mean(h**2) * 1e-22 / (2 * np.pi * 1e6) ** 2
    assert sources.oscillator(f)[0] == pytest.approx(expected, rel=1e-9)


def test_gating_keeps_duty_of_white_and_duty_squared_of_slow_noise():
    white = np.full(5, 4e-22)
    assert noise.gated(white, np.zeros(5), 0.1) == pytest.approx(np.full(5, 0.1 * 4e-22))
    assert noise.gated(np.zeros(5), white, 0.1) == pytest.approx(np.full(5, 0.9 * 4e-22))
    slow = np.array([1e-18, 1e-19, 1e-20, 0.0, 0.0])
    assert noise.gated(slow, np.zeros(5), 0.1) == pytest.approx(0.01 * slow)
    with pytest.raises(ValueError):
        noise.gated(white, white, 1.2)


# impulse sensitivity from kicked waveforms

def kicked_waveform(kicks, shifts, period=125e-12, stop=None, step=0.25e-12):
    stop = stop or kicks[-1] + 0.7e-9
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * t / period
    for kick, shift in zip(kicks, shifts):
        phase = phase + np.where(t > kick, shift, 0.0)
    return t, 0.5 * np.sin(phase)


def test_phase_steps_read_known_shifts_and_phases():
    period = 125e-12
    kicks = np.array([1.0e-9 + 0.25 * period, 1.75e-9 + 0.6 * period, 2.5e-9 + 0.9 * period])
    shifts = np.array([0.01, -0.02, 0.005])
    t, difference = kicked_waveform(kicks - noise.noise_decks.KICK_WIDTH / 2, shifts, period)
    result = noise.phase_steps(t, difference, kicks - noise.noise_decks.KICK_WIDTH / 2, 5e-15)
    assert result.values * 5e-15 == pytest.approx(shifts, rel=0.01)
    assert result.phases / (2 * np.pi) == pytest.approx([0.25, 0.6, 0.9], abs=0.01)
    assert result.period == pytest.approx(period, rel=1e-4)


def test_phase_steps_need_crossings_after_each_kick():
    kicks = np.array([1.0e-9, 1.7e-9])
    t, difference = kicked_waveform(kicks, [0.01, 0.01], stop=1.75e-9)
    with pytest.raises(ValueError):
        noise.phase_steps(t, difference, kicks, 5e-15)


def test_swing_change_reads_a_growing_tank():
    t = np.arange(0, 4e-9, 0.5e-12)
    envelope = np.where(t < 3e-9, 0.5, 0.55)
    change = noise.swing_change(t, envelope * np.sin(2 * np.pi * 8e9 * t), 3.5e-9)
    assert change == pytest.approx(0.1, abs=0.005)
    with pytest.raises(ValueError):
        noise.swing_change(t, np.sin(2 * np.pi * 8e9 * t), 0.6e-9)


def test_folded_sensitivity_is_odd_over_half_a_cycle():
    sensitivity = noise.Sensitivity(np.array([0.3, 1.2]), np.array([3.0, -1.0]), 1e-10)
    assert sensitivity.at(0.3 + np.pi) == pytest.approx(-3.0)
    assert sensitivity.at(1.2 + np.pi) == pytest.approx(1.0)


# simulator output

def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "pump_on.txt"
    path.write_text(" frequency onoise_spectrum\n 1.0e4 2.0e-11\n 1.6e4 nan\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)
    path.write_text(" frequency inoise_spectrum\n 1.0e4 2.0e-11\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)
    path.write_text(" frequency onoise_spectrum\n 1.0e4 2.0e-11\n 1.6e4 oops\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path)


LOG = """stage 0 begin
inoise_total = 4.0e+09
onoise_total = 5.0e-04
onoise_total_q.xdelay.xq1.qnpn13g2 = 3.0e-04
onoise_total_q.xdelay.xq1.qnpn13g2_ic = 2.4e-04
onoise_total_q.xdelay.xq1.qnpn13g2_rb = 1.8e-04
onoise_total_n.xdelay.xrp0.nr1 = 5.0e+05
onoise_total_n.xdelay.xrp0.nr1_body thermal noise = 4.0e-04
onoise_total_n.xdelay.xrp0.nr1_body 1/f noise = 0.0e+00
onoise_total_n.xpulse.xqa1.qnpn13g2 = 1.0e-03
stage 0 end
"""


def test_stage_noise_sums_the_named_devices_in_power():
    # the resistor's own line holds an input-referred figure, so its parts count instead
    totals = noise.integrated_contributions(LOG, 0)
    assert set(totals) == {"q.xdelay.xq1.qnpn13g2", "n.xdelay.xrp0.nr1", "n.xpulse.xqa1.qnpn13g2"}
    assert totals["q.xdelay.xq1.qnpn13g2"] == pytest.approx(3e-4)
    assert noise.stage_noise(totals, "xdelay", ("xq1", "xrp0")) == pytest.approx(5e-4)
    assert noise.stage_noise(totals, "xdelay", ("xrp0",)) == pytest.approx(4e-4)


def test_missing_or_garbled_noise_summary_fails():
    with pytest.raises(ValueError):
        noise.integrated_contributions(LOG, 1)
    with pytest.raises(ValueError):
        noise.integrated_contributions(LOG.replace("onoise_total = 5.0e-04\n", ""), 0)
    with pytest.raises(ValueError):
        noise.integrated_contributions(LOG.replace("2.4e-04\n", "2.4e-0x\n"), 0)
    totals = noise.integrated_contributions(LOG, 0)
    with pytest.raises(ValueError):
        noise.stage_noise(totals, "xref", ("xq1",))


def test_slew_at_reads_a_ramp():
    t = np.linspace(0, 1e-9, 1001)
    signal = np.clip((t - 0.4e-9) * 3e9, -0.3, 0.3)
    assert noise.slew_at(t, signal, 0.0, 0.1e-9) == pytest.approx(3e9, rel=1e-6)
    with pytest.raises(ValueError):
        noise.slew_at(t, signal, 0.0, 0.5e-9)


def test_pulse_middle_is_halfway_through_the_excursion():
    t = np.linspace(0, 1e-9, 1001)
    signal = 0.4 - 0.35 * np.exp(-(((t - 0.6e-9) / 0.05e-9) ** 2))
    assert noise.pulse_middle(t, signal, 0.3e-9) == pytest.approx(0.225, abs=1e-3)


# decks

NETLIST = """.subckt other a b
r1 a b 1k
.ends
.subckt vco tp tn vctrl
+ vcc vss
xq1 tp b1 tail vss npn13G2 Nx=4 selft=0
xq2 tn b2 tail vss npn13G2 Nx=4 selft=0
xkp tp tn vcc vss sg13g2_inv_2
.ends
"""


def test_expose_adds_ports_and_drops_instances():
    text = noise.noise_decks.expose(NETLIST, "vco", ["b1", "b2"], drop=("xkp",))
    assert text.splitlines()[0] == ".subckt vco_open tp tn vctrl vcc vss b1 b2"
    assert "xkp" not in text and "xq1" in text and "r1" not in text
    with pytest.raises(ValueError):
        noise.noise_decks.expose(NETLIST, "vco", ["nowhere"])
    with pytest.raises(ValueError):
        noise.noise_decks.expose(NETLIST, "vco", [], drop=("xabsent",))
    with pytest.raises(ValueError):
        noise.noise_decks.expose(NETLIST, "pfd", [])


def test_kicks_spread_over_the_cycle_at_any_period():
    times = np.array(noise.noise_decks.kick_times(noise.KICK_COUNT, noise.KICK_START, noise.KICK_SPACING))
    assert np.all(np.diff(times) > noise.KICK_SPACING - 140e-12)
    # the folded sensitivity needs the kicks' phases over half a cycle only, and a gap of 36 degrees
    # leaves at most 5% interpolation error on a sinusoidal sensitivity
    for period in np.arange(110e-12, 140e-12, 0.5e-12):
        phases = np.sort(times / period % 0.5)
        gaps = np.diff(np.append(phases, phases[0] + 0.5))
        assert gaps.max() < 0.2, f"{period * 1e12:.1f} ps"


def test_pulse_path_decks_split_the_stages():
    from benches.loopdeck import LEAF_CELLS
    from lastide import spice

    netlist = spice.cells(LEAF_CELLS)
    first = noise.noise_decks.pulse_path_deck(netlist)
    held = noise.noise_decks.pulse_path_deck(netlist, held=1.2)
    stages = noise.noise_decks.PULSE_STAGES
    in_first = {index for index in range(len(stages)) if f"echo stage {index} begin" in first}
    in_held = {index for index in range(len(stages)) if f"echo stage {index} begin" in held}
    assert in_first | in_held == set(range(len(stages)))
    assert not in_first & in_held
    assert {stages[index][0] for index in in_first} == {
        "ref_buffer nand", "ref_buffer inverter", "ref_buffer gate", "ref_buffer drivers"}
    assert "print mean" in first and "tran " in first and "tran " not in held
    assert "rholdp refbp hold 1 noisy=0" in held and "rholdp refbp hold 1e12 noisy=0" in first


def test_pulse_path_sweeps_from_zero_once():
    from benches.loopdeck import LEAF_CELLS
    from lastide import spice

    first = noise.noise_decks.pulse_path_deck(spice.cells(LEAF_CELLS))
    assert first.count("dc vref_source 0 $top") == 1
    sets = [first.index(f"set coarse{number} = ") for number in range(4)]
    starts = [first.index(f"let trip = $coarse{number}") for number in range(4)]
    assert first.index("dc vref_source 0 $top") < min(sets) and max(sets) < starts[0]
    assert starts == sorted(starts) and starts[0] < first.index("dc vref_source $&low") < starts[1]
    assert first.count("dc vref_source $&low $&high 8e-08") == 4


def test_level_reads_a_known_spectrum_between_grid_points():
    f = np.logspace(4, 8, 40)
    assert not np.any(np.isclose(f, 1e6))
    spectrum = 2e-10 * (1e6 / f) ** 2
    assert noise.level_dbc(f, spectrum) == pytest.approx(-100.0, abs=1e-9)
    assert noise.level_dbc(f, 2 * spectrum) == pytest.approx(-100.0 + 10 * np.log10(2), abs=1e-9)
    assert noise.level_dbc(f, spectrum, 1e7) == pytest.approx(-120.0, abs=1e-9)


def test_level_rejects_a_bad_spectrum():
    f = np.logspace(4, 8, 37)
    spectrum = 1e-10 * (1e6 / f) ** 2
    with pytest.raises(ValueError):
        noise.level_dbc(f, spectrum, 1e9)
    with pytest.raises(ValueError):
        noise.level_dbc(f[:-1], spectrum)
    with pytest.raises(ValueError):
        noise.level_dbc(f, np.where(f > 1e6, 0.0, spectrum))
    with pytest.raises(ValueError):
        noise.level_dbc(f[::-1], spectrum)


def test_free_running_tank_level_is_the_white_kicks_over_f_squared():
    sources = synthetic_sources()
    h = sources.sensitivity.at(sources.phases())
    expected = np.mean(h**2 * sources.carrier) / (2 * np.pi * 1e6) ** 2
    assert noise.free_running_dbc(sources) == pytest.approx(10 * np.log10(expected / 2), abs=1e-6)
