"""Bank bench measurements"""

import math
import subprocess
import sys

import numpy as np
import pytest

from menflat import bank, measure, spice

FREQUENCY = 5.0e9


def samples(cycles=12, points=157):
    """Uneven time points, as ngspice gives them."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, cycles * points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * cycles / FREQUENCY / time[-1]


def test_phasor_gives_amplitude_and_phase():
    time = samples()
    wave = 0.3 + 0.44 * np.cos(2 * np.pi * FREQUENCY * time + 0.7) + 0.05 * np.cos(4 * np.pi * FREQUENCY * time)
    value = bank.phasor(time, wave, FREQUENCY, time[-1] - 8 / FREQUENCY, time[-1])
    print(f"phasor {abs(value):.5f} at {math.degrees(np.angle(value)):.2f} degrees")
    assert abs(value) == pytest.approx(0.44, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=3e-3)


def pair(admittance, swing=0.44, resistance=1.0):
    """Drive and node voltages of a pair whose load a side is the given complex admittance."""
    time = samples()
    omega = 2 * np.pi * FREQUENCY
    node = swing * np.sin(omega * time)
    current = swing * abs(admittance) * np.sin(omega * time + np.angle(admittance))
    return time, 1.0 + node + resistance * current, 1.0 + node, 1.0 - node - resistance * current, 1.0 - node


def test_susceptance_of_a_capacitor_and_a_coil():
    omega = 2 * np.pi * FREQUENCY
    capacitor = bank.susceptance(*pair(1j * omega * 2e-12), 1.0, FREQUENCY)
    coil = bank.susceptance(*pair(1 / (1j * omega * 0.5e-9)), 1.0, FREQUENCY)
    lossy = bank.susceptance(*pair(-6.5e-3 + 1j * omega * 1.0e-12), 1.0, FREQUENCY)
    print(f"capacitor {capacitor.imag / omega * 1e15:.1f} fF, coil {coil.imag:.4f} S, lossy {lossy}")
    assert capacitor.imag / omega == pytest.approx(2e-12, rel=2e-3)
    assert coil.imag == pytest.approx(-1 / (omega * 0.5e-9), rel=2e-3)
    assert lossy.real == pytest.approx(-6.5e-3, rel=2e-2)
    assert lossy.imag / omega == pytest.approx(1.0e-12, rel=2e-3)


def test_susceptance_with_swapped_sides_changes_sign():
    omega = 2 * np.pi * FREQUENCY
    time, drive_p, node_p, drive_n, node_n = pair(1j * omega * 2e-12)
    swapped = bank.susceptance(time, drive_n, node_n, drive_p, node_p, 1.0, FREQUENCY)
    assert swapped.imag / omega == pytest.approx(2e-12, rel=2e-3)
    wrong = bank.susceptance(time, node_p, drive_p, node_n, drive_n, 1.0, FREQUENCY)
    assert wrong.imag < 0


def test_phasor_refuses_a_short_window():
    time = samples(cycles=2)
    with pytest.raises(measure.MeasureError):
        bank.phasor(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, time[-1] - 8 / FREQUENCY, time[-1])
    with pytest.raises(measure.MeasureError):
        bank.phasor(time, np.sin(2 * np.pi * FREQUENCY * time)[:-3], FREQUENCY, time[0], time[-1])
    with pytest.raises(measure.MeasureError):
        bank.phasor(time, time, float("nan"), time[0], time[-1])


def tank(frequency, inductance=0.5e-9, capacitance=2.0e-12):
    omega = 2 * np.pi * frequency
    return omega * capacitance - 1 / (omega * inductance)


def test_rounds_find_the_resonance_from_either_side():
    inductance = 0.52e-9
    true = 1 / (2 * np.pi * math.sqrt(inductance * 2.0e-12))
    for start in (0.95 * true, 1.04 * true):
        points = [(start, tank(start, inductance))]
        second = bank.lc_guess(*points[0])
        points.append((second, tank(second, inductance)))
        third = bank.secant_root(points)
        points.append((third, tank(third, inductance)))
        root = bank.secant_root(points)
        print(f"from {start / 1e9:.4f} GHz: {second / 1e9:.5f}, {root / 1e9:.6f} GHz against {true / 1e9:.6f}")
        assert root == pytest.approx(true, rel=1e-6)
        assert abs(second - true) > 100 * abs(root - true)
    plain = 1 / (2 * np.pi * math.sqrt(0.5e-9 * 2.0e-12))
    assert bank.lc_guess(1.03 * plain, tank(1.03 * plain)) == pytest.approx(plain, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        bank.lc_guess(5e9, -1.0)


def test_estimate_takes_an_lc_guess_then_the_secant():
    inductance = 0.52e-9
    first = 5.0e9
    points = [(first, tank(first, inductance))]
    assert bank.estimate(points) == pytest.approx(bank.lc_guess(*points[0]))
    second = bank.estimate(points)
    points.append((second, tank(second, inductance)))
    assert bank.estimate(points) == pytest.approx(bank.secant_root(points))


def test_movement_of_frequencies_and_ratio_in_both_orders():
    before = sweep([250] * 16)
    after = dict(before)
    after[(3, 0.65)] += 0.25e6
    after[(9, 0.55)] -= 0.1e6
    for first, second in ((before, after), (after, before)):
        frequency, ratio = bank.movement(first, second)
        print(f"moved {frequency / 1e6:.3f} MHz, ratio {ratio:.4f}")
        assert frequency == pytest.approx(0.25e6)
        assert ratio == pytest.approx(25.25 / 25 - 1, rel=1e-6)
    flat = sweep([250] * 16)
    flat[(4, 0.65)] = flat[(4, 0.55)]
    assert bank.movement(flat, before)[1] == math.inf


def lc_tanks(inductance, noise=0.0):
    """Stand-in for the tank runs: an LC tank a side whose capacitance falls with tune and code."""
    rng = np.random.default_rng(3)

    def run(cases, fixture, folder, name):
        values = []
        for code, tune, frequency in cases:
            capacitance = 1.9e-12 + 0.025e-12 * code - 0.06e-12 * tune
            values.append(tank(frequency, inductance, capacitance) + noise * rng.normal())
        return values
    return run


def test_sweep_stops_once_the_estimates_settle(monkeypatch, tmp_path):
    # With the coil's 0.5 nH the LC guess of the first round is exact, so the second round settles. With 0.52 nH
    # it is 7 MHz off and the third round settles.
    for inductance, expected in ((0.5e-9, 2), (0.52e-9, 3)):
        monkeypatch.setattr(bank, "run_tanks", lc_tanks(inductance))
        frequencies, rounds = bank.sweep(bank.FIXTURE["typical"], tmp_path)
        true = {(code, tune): 1 / (2 * np.pi * math.sqrt(inductance * (1.9e-12 + 0.025e-12 * code - 0.06e-12 * tune)))
                for code in bank.CODES for tune in bank.TUNES}
        worst = max(abs(frequencies[key] - true[key]) for key in true)
        print(f"{inductance * 1e9:g} nH: {rounds} rounds, worst error {worst / 1e3:.3f} kHz")
        assert rounds == expected
        assert worst < 10e3


def test_sweep_fails_when_the_estimates_never_settle(monkeypatch, tmp_path):
    monkeypatch.setattr(bank, "run_tanks", lc_tanks(0.5e-9, noise=1e-3))
    with pytest.raises(measure.MeasureError, match="did not settle within 4 rounds"):
        bank.sweep(bank.FIXTURE["typical"], tmp_path)


def test_secant_refuses_flat_or_garbled_points():
    with pytest.raises(measure.MeasureError):
        bank.secant_root([(5e9, 0.01), (5.1e9, 0.01)])
    with pytest.raises(measure.MeasureError):
        bank.secant_root([(5e9, float("nan")), (5.1e9, 0.01)])
    with pytest.raises(measure.MeasureError):
        bank.secant_root([(5e9, 0.01)])
    with pytest.raises(measure.MeasureError):
        bank.secant_root([(5e9, 0.01), (5.1e9, 0.0101)])


def sweep(kvco):
    """Frequencies at both tunes from a Kvco a code in MHz/V."""
    frequencies = {}
    for code, slope in enumerate(kvco):
        centre = 5.3e9 - 35e6 * code
        frequencies[(code, 0.55)] = centre - slope * 1e6 * 0.05
        frequencies[(code, 0.65)] = centre + slope * 1e6 * 0.05
    return frequencies


def test_kvco_ratio_known_answer_in_both_orders():
    rising = [200 + 5 * code for code in range(16)]
    for order in (rising, rising[::-1]):
        kvco, ratio = bank.kvco_ratio(sweep(order))
        assert kvco[0] == pytest.approx(order[0] * 1e6)
        assert ratio == pytest.approx(275 / 200)
    kvco, ratio = bank.kvco_ratio(sweep([220] * 7 + [110] + [220] * 8))
    assert ratio == pytest.approx(2.0)


def test_kvco_ratio_refuses_a_falling_or_missing_code():
    falling = sweep([220] * 15 + [-220])
    with pytest.raises(measure.MeasureError):
        bank.kvco_ratio(falling)
    missing = sweep([220] * 16)
    del missing[(9, 0.65)]
    with pytest.raises(measure.MeasureError):
        bank.kvco_ratio(missing)
    with pytest.raises(measure.MeasureError):
        bank.kvco_ratio({})


def test_tank_deck_holds_every_case_and_its_code():
    lines, columns = bank.tank_deck([(5, 0.55, 5.1e9), (10, 0.65, 4.9e9)], bank.FIXTURE["typical"])
    text = "\n".join(lines)
    assert "xt0bank t0_p t0_n t0_tune low high low high vreg vdd 0 bank" in text
    assert "xt1bank t1_p t1_n t1_tune high low high low vreg vdd 0 bank" in text
    assert "vt1p t1_dp 0 sin(1.0 0.44 4.9e+09)" in text
    assert "xt0lpf t0_tune vreg lpf" in text and "xt1wells t1_p t1_n 0 wells" in text
    assert "1.4p" not in text
    assert len(columns) == 8


def test_unknown_corner_and_missing_table_fail(tmp_path):
    done = subprocess.run([sys.executable, "-m", "menflat.bank", "--corner", "nocorner", "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=spice.ROOT)
    assert done.returncode != 0
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "bank_round1_0.txt", ["v(t0_p)"])
    (tmp_path / "cut.txt").write_text("time v(t0_p)\n0 1.0\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "cut.txt", ["v(t0_p)"])
