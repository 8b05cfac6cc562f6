"""ISF and phase-noise measurements against known answers"""

import math
from pathlib import Path

import numpy as np
import pytest

from menflat import isf

CASES = Path(__file__).parent / "cases"
KT = isf.BOLTZMANN * 300.0


def stepped_sine(frequency, kicks, shifts, stop, step=1e-12):
    """A differential sine whose phase steps by each shift (rad) at each kick time."""
    time = np.arange(0, stop, step)
    phase = 2 * math.pi * frequency * time
    for kick, shift in zip(kicks, shifts):
        phase = phase + shift * (time >= kick)
    return time, 1.0 + 0.4 * np.sin(phase), 1.0 - 0.4 * np.sin(phase)


def kicked_edges(shifts, frequency=5e9):
    period = 1 / frequency
    kicks = isf.kick_times(1e-9, period, kicks=len(shifts))
    stop = kicks[-1] + isf.SETTLE_CYCLES * period
    reference = isf.edges(*stepped_sine(frequency, kicks, [0.0] * len(shifts), stop))
    kicked = isf.edges(*stepped_sine(frequency, kicks, shifts, stop))
    return reference, kicked, kicks, period


def test_phase_shifts_of_known_steps():
    shifts = [2e-3, -1e-3, 4e-3, 0.0, -3e-3, 1e-3]
    print("reading six known phase steps")
    reference, kicked, kicks, period = kicked_edges(shifts)
    found = isf.phase_shifts(reference, kicked, kicks, period)[0]
    assert found == pytest.approx(shifts, abs=5e-5)
    assert np.max(np.abs(isf.phase_shifts(reference, kicked, kicks, period)[1])) < 1e-6


def test_phase_shift_sign_is_an_advance():
    reference, kicked, kicks, period = kicked_edges([0.01] * 4)
    assert np.all(isf.phase_shifts(reference, kicked, kicks, period)[0] > 0)
    reference, kicked, kicks, period = kicked_edges([-0.01] * 4)
    assert np.all(isf.phase_shifts(reference, kicked, kicks, period)[0] < 0)


def test_phase_shift_needs_crossings():
    with pytest.raises(isf.IsfError):
        isf.phase_shifts(np.arange(4) * 1e-10, np.arange(4) * 1e-10, [1e-10], 2e-10)


def test_phase_shift_refuses_a_lost_twin():
    reference, kicked, kicks, period = kicked_edges([0.0] * 3)
    with pytest.raises(isf.IsfError):
        isf.phase_shifts(reference, kicked + 0.3 * period, kicks, period)


def test_kick_phases_from_rises():
    rises = np.arange(10) * 200e-12
    phases = isf.kick_phases(rises, [250e-12, 450e-12, 1150e-12])
    assert phases == pytest.approx([0.5 * math.pi, 0.5 * math.pi, 1.5 * math.pi])


def test_kick_times_cover_the_cycle():
    period = 200e-12
    times = isf.kick_times(0.0, period)
    fractions = np.sort((times / period) % 1.0)
    assert len(times) == isf.KICKS
    assert np.diff(fractions) == pytest.approx(np.full(isf.KICKS - 1, 1 / isf.KICKS))
    assert np.all(np.diff(times) > (isf.SETTLE_CYCLES - 1) * period)


def test_kick_pulse_charge():
    pairs = np.array(isf.kick_pwl([1e-9], 4e-15).split(), float).reshape(-1, 2)
    assert np.trapezoid(pairs[:, 1], pairs[:, 0]) == pytest.approx(4e-15, rel=1e-9)
    assert pairs[1:, 0].mean() == pytest.approx(1e-9, rel=1e-9)


def test_gamma_from_known_kicks():
    # A 1 pC swing shifted by 2 mrad by 2 fC has Gamma 1, and twice the charge for the same shift halves it.
    assert isf.isf([2e-3, -1e-3], 2e-15, 1e-12) == pytest.approx([1.0, -0.5])
    assert isf.isf([2e-3], 4e-15, 1e-12) == pytest.approx([0.5])
    with pytest.raises(isf.IsfError):
        isf.isf([1e-3], 0.0, 1e-12)


def test_rms_and_dc_of_a_series():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    gamma = 0.1 + np.cos(phases) - 0.3 * np.sin(2 * phases)
    coefficients = isf.fourier(phases, gamma)
    rms, dc = isf.rms_and_dc(coefficients)
    assert dc == pytest.approx(0.1, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.5 + 0.045), rel=1e-9)
    assert rms == pytest.approx(math.sqrt(np.mean(gamma ** 2)), rel=1e-9)
    assert isf.series(coefficients, [math.pi]) == pytest.approx([0.1 - 1.0])


def test_fourier_needs_samples():
    with pytest.raises(isf.IsfError):
        isf.fourier(np.arange(5), np.arange(5))


def sensitivity(capacitance, volts, phases):
    """h of each node of a sinusoidal differential tank, in rad per coulomb. A charge into one node moves the
    differential voltage, whose amplitude is twice the node's, by charge / capacitance."""
    h_p = np.sin(phases) / (2 * capacitance * volts)
    h_n = np.sin(phases + math.pi) / (2 * capacitance * volts)
    return h_p - h_n, h_p + h_n


def test_white_phase_noise_of_a_tank_resistor():
    # A resistor across the tank gives Leeson's tank term with F = 1.
    node, volts, carrier, quality = 2e-12, 0.44, 5e9, 11.0
    inductance = 2 / ((2 * math.pi * carrier) ** 2 * node)
    resistance = quality * 2 * math.pi * carrier * inductance
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    h_d, h_c = sensitivity(node, volts, phases)
    density = np.full(16, 4 * KT / resistance)
    white, flicker = isf.phase_noise(h_d, h_c, density, np.zeros(16), np.zeros(16), np.zeros(16))
    expected = 2 * KT / (resistance * (node / 2) ** 2 * (2 * volts) ** 2) / (2 * math.pi) ** 2
    assert white == pytest.approx(expected, rel=1e-9)
    assert flicker == 0.0
    power = (2 * volts) ** 2 / (2 * resistance)
    for offset in (1e5, 1e6, 1e7):
        estimate = isf.dbc({"tank": (white, flicker)}, offset)
        assert estimate == pytest.approx(isf.leeson(offset, carrier, quality, power), abs=0.01)


def test_white_noise_on_one_node_counts_half():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    h_d, h_c = sensitivity(2e-12, 0.44, phases)
    differential = isf.phase_noise(h_d, h_c, np.ones(16), np.zeros(16), np.zeros(16), np.zeros(16))[0]
    # A source into outp alone has half its current in each of i_d and i_c, a quarter of its density each.
    one_side = isf.phase_noise(h_d, h_c, np.full(16, 0.25), np.full(16, 0.25), np.zeros(16), np.zeros(16))[0]
    assert one_side == pytest.approx(differential / 4, rel=1e-9)


def test_flicker_up_conversion_from_gamma_dc():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    qmax, gamma_dc, coefficient = 1e-12, 0.05, 1e-18
    h_p = (gamma_dc + np.cos(phases)) / qmax
    h_n = (gamma_dc + np.cos(phases + math.pi)) / qmax
    zeros = np.zeros(16)
    white, flicker = isf.phase_noise(h_p - h_n, h_p + h_n, zeros, zeros, zeros, np.full(16, coefficient))
    assert white == 0.0
    assert flicker == pytest.approx((2 * gamma_dc / qmax) ** 2 * coefficient / (2 * math.pi) ** 2, rel=1e-9)


def test_cyclostationary_noise_follows_the_isf():
    # Noise only where the ISF is zero is not seen, and noise where it peaks is.
    phases = np.array([0.0, math.pi / 2, math.pi, 3 * math.pi / 2])
    h_d, h_c = sensitivity(1e-12, 0.5, phases)
    at_peaks = isf.phase_noise(h_d, h_c, [0, 1, 0, 1], [0, 0, 0, 0], [0] * 4, [0] * 4)[0]
    at_zeros = isf.phase_noise(h_d, h_c, [1, 0, 1, 0], [0, 0, 0, 0], [0] * 4, [0] * 4)[0]
    assert at_peaks > 0
    assert at_zeros == pytest.approx(0.0, abs=at_peaks * 1e-12)


def test_phase_noise_refuses_bad_densities():
    with pytest.raises(isf.IsfError):
        isf.phase_noise([1, 1], [1, 1], [1, -1], [0, 0], [0, 0], [0, 0])
    with pytest.raises(isf.IsfError):
        isf.phase_noise([1, 1], [1], [1, 1], [0, 0], [0, 0], [0, 0])
    with pytest.raises(isf.IsfError):
        isf.phase_noise([1, 1], [1, 1], [1, float("nan")], [0, 0], [0, 0], [0, 0])


def test_flicker_fit_of_known_density():
    white, coefficient = 1e-22, 1e-18
    density = lambda frequency: white + coefficient / frequency
    assert isf.flicker_fit(density(1e3), density(1e4), 1e3, 1e4) == pytest.approx(coefficient, rel=1e-9)
    assert isf.flicker_fit(density(1e4), density(1e3), 1e3, 1e4) == 0.0
    low, high = isf.flicker_band(5e9)
    assert (low, high) == pytest.approx((500.0, 5000.0))
    assert isf.flicker_fit(density(low), density(high), low, high) == pytest.approx(coefficient, rel=1e-9)


def test_noise_sweep_that_misses_the_carrier_fails(tmp_path, monkeypatch):
    print("a held point's sweep that stops short of the carrier fails")
    def run(body, run_folder, name, **options):
        for output in ("sd", "sc"):
            write_raw(tmp_path / f"{name}_00_{output}.raw", np.geomspace(500.0, 5e8, 7), {"xvco.xm3": [1e-11] * 7})
        return ""
    monkeypatch.setattr(isf.spice, "run", run)
    monkeypatch.setattr(isf.spice, "deck", lambda title, body, *args, **options: body)
    with pytest.raises(isf.IsfError):
        isf.noise_run(tmp_path, "isf_points0", isf.POINTS, 8, 0.6, 5e9, [(0.0, 0.0)])


def test_dbc_is_half_the_density():
    assert isf.dbc({"one": (2.0, 0.0)}, 1e6) == pytest.approx(-120.0)
    assert isf.dbc({"one": (0.0, 2e6)}, 1e6) == pytest.approx(-120.0)
    assert isf.dbc({"a": (1.0, 0.0), "b": (1.0, 0.0)}, 1e6) == pytest.approx(-120.0)


def test_leeson_of_a_known_tank():
    # 2 kT / 1 mW at 300 K is -170.8 dB, and f0 / (2 Q f) = 250 at 1 MHz is 48.0 dB.
    assert isf.leeson(1e6, 5e9, 10.0, 1e-3) == pytest.approx(-170.82 + 47.96, abs=0.02)
    assert isf.leeson(2e6, 5e9, 10.0, 1e-3) == pytest.approx(-170.82 + 47.96 - 6.02, abs=0.02)


def test_read_raw_and_device_totals():
    vectors = isf.read_raw(CASES / "isf" / "noise_plot.txt")
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    densities = isf.device_densities(vectors)
    assert set(densities) == {"xvco.xm1", "xcoil.r1"}
    assert densities["xvco.xm1"] == pytest.approx([16e-22, 4e-22])
    assert densities["xcoil.r1"] == pytest.approx([9e-22, 9e-22])


def test_read_raw_refuses_a_short_table():
    with pytest.raises(isf.IsfError):
        isf.read_raw(CASES / "isf" / "noise_plot_short.txt")


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(isf.IsfError):
        isf.read_raw(tmp_path / "none.raw")


def test_read_raw_refuses_words(tmp_path):
    text = (CASES / "isf" / "noise_plot.txt").read_text().replace("4.000000000000000e-11", "garbled", 1)
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(isf.IsfError):
        isf.read_raw(tmp_path / "garbled.raw")


def test_device_densities_need_devices():
    with pytest.raises(isf.IsfError):
        isf.device_densities({"frequency": np.array([1e3]), "onoise_spectrum": np.array([1e-11])})


def test_groups():
    assert isf.group("xvco.xm1") == "pair"
    assert isf.group("xvco.xm3") == "tail"
    assert isf.group("xcoil.r2") == "tank"
    assert isf.group("xbank.xms3") == "bank"
    assert isf.group("rtune") == "bench"
    with pytest.raises(isf.IsfError):
        isf.group("xnokit.m1")


def test_hold_points_follow_the_last_cycle():
    time = np.arange(0, 2e-9, 1e-13)
    plus, minus = 1.0 + 0.4 * np.sin(2 * math.pi * 5e9 * time), 1.0 - 0.4 * np.sin(2 * math.pi * 5e9 * time)
    rises = isf.edges(time, plus, minus)[::2]
    phases, volts_p, volts_n = isf.hold_points({"time": time, "v(outp)": plus, "v(outn)": minus}, rises, count=4)
    assert phases == pytest.approx([0, math.pi / 2, math.pi, 3 * math.pi / 2])
    assert volts_p == pytest.approx([1.0, 1.4, 1.0, 0.6], abs=1e-4)
    assert volts_n == pytest.approx([1.0, 0.6, 1.0, 1.4], abs=1e-4)


def test_settled_leaves_out_a_drifting_kick():
    shifts = np.array([1e-3, -2e-3, 1.5e-3, 0.5e-3])
    assert list(isf.settled(shifts, [1e-6, -2e-6, 3e-6, 1e-6])) == [True] * 4
    assert list(isf.settled(shifts, [1e-6, 6e-4, 3e-6, 1e-6])) == [True, False, True, True]
    assert list(isf.settled(shifts[::-1], [1e-6, 3e-6, 6e-4, 1e-6])) == [True, True, False, True]


def test_settled_fails_when_most_kicks_drift():
    with pytest.raises(isf.IsfError):
        isf.settled([1e-3, 1e-3, 1e-3, 1e-3], [5e-4, 5e-4, 0.0, 0.0])
    with pytest.raises(isf.IsfError):
        isf.settled([1e-3, float("nan")], [0.0, 0.0])


def test_the_fewest_settled_kicks_still_cover_every_harmonic():
    print(f"{isf.KICKS} kicks at stride {isf.KICK_STRIDE}: a quarter left out still leaves a Fourier fit")
    assert math.gcd(isf.KICKS, isf.KICK_STRIDE) == 1
    fewest = math.ceil(0.75 * isf.KICKS)
    phases = 2 * math.pi * (np.arange(isf.KICKS) + 0.5) / isf.KICKS
    values = 0.3 * np.cos(phases) - 0.2 * np.sin(2 * phases) + 0.05 * np.cos(isf.HARMONICS * phases)
    coefficients = isf.fourier(phases[:fewest], values[:fewest])
    assert isf.series(coefficients, phases) == pytest.approx(values, abs=1e-9)


# Slow path through df/dI of the tail
def stepped_run(falling, rising, carrier=5e9, current=isf.TAIL_STEP, tail_move=0.0, step=2e-12, lag=0.0):
    """A differential sine whose frequency follows the tail current of step_schedule: falling and rising in Hz/A
    for the tail lower and higher, reached with a time constant lag. Current into the tail node takes it from the
    pair."""
    pwl, windows, stop = isf.step_schedule(8e-9, current)
    pairs = np.array([float(word) for word in pwl.split()]).reshape(-1, 2)
    time = np.arange(0.0, stop + step, step)
    into = np.interp(time, pairs[:, 0], pairs[:, 1])
    if lag:
        settled = np.zeros_like(into)
        for index in range(1, len(into)):
            settled[index] = settled[index - 1] + (into[index] - settled[index - 1]) * step / lag
        into = settled
    change = -into
    frequency = carrier + np.where(change < 0, falling, rising) * change
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * step)])
    tail = 0.5 + tail_move * into / current
    return time, np.sin(phase), windows, tail


def test_tail_sensitivity_of_a_known_slope():
    print("tail at -77 GHz/A, 40 uA steps both ways")
    time, differential, windows, tail = stepped_run(-77e9, -77e9)
    mean, falling, rising, settling = isf.tail_sensitivity(time, differential, windows, tail=tail)
    print(f"  {mean / 1e9:.3f} GHz/A, {falling / 1e9:.3f} falling, {rising / 1e9:.3f} rising, settling {settling:.3f}")
    assert mean == pytest.approx(-77e9, rel=0.01)
    assert falling == pytest.approx(-77e9, rel=0.01)
    assert rising == pytest.approx(-77e9, rel=0.01)
    assert settling < 0.05


def test_tail_sensitivity_keeps_its_sign():
    time, differential, windows, _ = stepped_run(30e9, 30e9)
    assert isf.tail_sensitivity(time, differential, windows)[0] == pytest.approx(30e9, rel=0.01)


def test_tail_sensitivity_fails_on_unequal_signs():
    # A slope from one sign twice that from the other is no linear sensitivity.
    for falling, rising in ((-40e9, -80e9), (-80e9, -40e9)):
        time, differential, windows, _ = stepped_run(falling, rising)
        with pytest.raises(isf.IsfError):
            isf.tail_sensitivity(time, differential, windows)


def test_tail_sensitivity_waits_for_the_swing():
    print("the frequency follows the step with 0.5 ns, then with 2 ns")
    time, differential, windows, _ = stepped_run(-77e9, -77e9, lag=0.5e-9)
    mean, _, _, settling = isf.tail_sensitivity(time, differential, windows)
    print(f"  0.5 ns: {mean / 1e9:.2f} GHz/A, settling {settling:.3f}")
    assert mean == pytest.approx(-77e9, rel=0.02)
    time, differential, windows, _ = stepped_run(-77e9, -77e9, lag=2e-9)
    with pytest.raises(isf.IsfError, match="still moved"):
        isf.tail_sensitivity(time, differential, windows)


def test_tail_sensitivity_fails_without_a_tail_node():
    # A step into a node of its own lifts it far; the oscillator would not see it.
    time, differential, windows, tail = stepped_run(0.0, 0.0, tail_move=5.0)
    with pytest.raises(isf.IsfError):
        isf.tail_sensitivity(time, differential, windows, tail=tail)


def test_tail_sensitivity_fails_on_a_short_run():
    time, differential, windows, _ = stepped_run(-77e9, -77e9)
    cut = time < windows[2][0] + 0.2e-9
    with pytest.raises(isf.IsfError):
        isf.tail_sensitivity(time[cut], differential[cut], windows)
    with pytest.raises(isf.IsfError):
        isf.tail_sensitivity(time, differential, windows[:2])


def test_step_schedule_windows_follow_the_steps():
    pwl, windows, stop = isf.step_schedule(8e-9, 40e-6)
    pairs = np.array([float(word) for word in pwl.split()]).reshape(-1, 2)
    levels = [np.interp(np.linspace(*window, 5), pairs[:, 0], pairs[:, 1]) for window in windows]
    assert levels[0] == pytest.approx(np.zeros(5))
    assert levels[1] == pytest.approx(np.full(5, 40e-6))
    assert levels[2] == pytest.approx(np.full(5, -40e-6))
    assert windows[0][1] == pytest.approx(8e-9)
    assert stop == pytest.approx(windows[2][1])


def test_slow_phase_noise_of_a_known_tail():
    # 1 nA/sqrt(Hz) of tail current at -77 GHz/A is 77 Hz/sqrt(Hz) of frequency.
    frequency = np.geomspace(1e3, 1e8, 51)
    common = np.full(51, 1e-18 / 4)
    density = isf.slow_phase_noise(frequency, common, -77e9)
    assert density == pytest.approx(77.0 ** 2 / frequency ** 2, rel=1e-9)
    assert isf.dbc({}, 1e5, {"tail": (frequency, density)}) == pytest.approx(10 * math.log10(77.0 ** 2 / 1e10 / 2),
                                                                           abs=1e-6)
    total = isf.dbc({"tank": (1.0, 0.0)}, 1e6, {"tail": (frequency, density)})
    assert total == pytest.approx(10 * math.log10((77.0 ** 2 + 1.0) / 1e12 / 2), abs=1e-6)


def test_slow_phase_noise_refuses_bad_tables():
    frequency = np.geomspace(1e3, 1e8, 51)
    with pytest.raises(isf.IsfError):
        isf.slow_phase_noise(frequency, np.full(50, 1e-20), 1e9)
    with pytest.raises(isf.IsfError):
        isf.slow_phase_noise(frequency, np.full(51, -1e-20), 1e9)
    with pytest.raises(isf.IsfError):
        isf.slow_phase_noise(frequency[::-1], np.full(51, 1e-20), 1e9)
    with pytest.raises(isf.IsfError):
        isf.slow_phase_noise(frequency, np.full(51, 1e-20), float("nan"))
    with pytest.raises(isf.IsfError):
        isf.dbc({}, 1e9, {"tail": (frequency, np.full(51, 1.0))})


def write_raw(path, frequency, devices):
    """An ascii noise plot of one spectrum and each device's total, in A/sqrt(Hz)."""
    names = ["frequency", "v(onoise_spectrum)"] + [f"v(onoise_{device})" for device in devices]
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        row = [value, sum(level[point] for level in devices.values())] + [level[point] for level in devices.values()]
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{number:.15e}" for number in row[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def fake_ngspice(folder, decks, sweep=None):
    """Stands in for ngspice: keeps each deck and writes the noise plots that it asks for."""
    def run(body, run_folder, name, **options):
        decks.append(body)
        for output in ("sd", "sc"):
            write_raw(folder / f"{name}_00_{output}.raw", np.geomspace(500.0, 5e9, 8),
                      {"xvco.xm3": [2e-11] + [1e-11] * 7})
        if sweep is not None:
            write_raw(folder / f"{name}_slow.raw", sweep, {"xvco.xm3": 1e-9 / np.sqrt(sweep)})
        return ""
    return run


def test_coil_deck_sweeps_the_tail_noise(tmp_path, monkeypatch):
    print("one held point with the slow sweep: plots 1 to 4 for the point, 5 for the sweep")
    decks = []
    sweep = np.geomspace(isf.SLOW_START, isf.SLOW_STOP, 51)
    monkeypatch.setattr(isf.spice, "run", fake_ngspice(tmp_path, decks, sweep))
    monkeypatch.setattr(isf.spice, "deck", lambda title, body, *args, **options: body)
    result = isf.noise_run(tmp_path, "isf_coil", isf.COIL, 8, 0.6, 5e9, [(0.0, 0.0)], reference="vreg",
                           slow_sweep=True)
    assert "setplot noise5\nwrite isf_coil_slow.raw" in decks[0]
    assert "noise v(sd) vnoisein dec 1 500 5e+09 1\nsetplot noise1\nwrite isf_coil_00_sd.raw" in decks[0]
    assert "setplot noise3\nwrite isf_coil_00_sc.raw" in decks[0]
    point = result["sd"][0]["xvco.xm3"]
    assert point == pytest.approx((4e-22, 1e-22, 1e-22), rel=1e-9)
    assert "noise v(sc) vnoisein dec 10 1000 1e+08 1" in decks[0]
    frequency, devices = result["slow"]
    assert devices["xvco.xm3"] == pytest.approx(1e-18 / sweep, rel=1e-9)


def test_coil_deck_with_a_short_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(isf.spice, "run", fake_ngspice(tmp_path, [], np.geomspace(isf.SLOW_START, 1e7, 41)))
    monkeypatch.setattr(isf.spice, "deck", lambda title, body, *args, **options: body)
    with pytest.raises(isf.IsfError):
        isf.noise_run(tmp_path, "isf_coil", isf.COIL, 8, 0.6, 5e9, [(0.0, 0.0)], reference="vreg", slow_sweep=True)


def test_coil_deck_without_its_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(isf.spice, "run", fake_ngspice(tmp_path, []))
    monkeypatch.setattr(isf.spice, "deck", lambda title, body, *args, **options: body)
    with pytest.raises(isf.IsfError):
        isf.noise_run(tmp_path, "isf_coil", isf.COIL, 8, 0.6, 5e9, [(0.0, 0.0)], reference="vreg", slow_sweep=True)


def test_held_points_make_no_slow_sweep(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(isf.spice, "run", fake_ngspice(tmp_path, decks))
    monkeypatch.setattr(isf.spice, "deck", lambda title, body, *args, **options: body)
    result = isf.noise_run(tmp_path, "isf_points0", isf.POINTS, 8, 0.6, 5e9, [(0.4, -0.4)])
    assert "slow" not in result and "_slow.raw" not in decks[0]
