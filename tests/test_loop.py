"""Loop bench measurements"""

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from menflat import loop, measure

PERIOD = 6.4e-9
RELEASE = 10e-9


def pair(errors):
    """Reference edges a period apart from 12 ns and feedback edges off them by the errors given."""
    reference = 12e-9 + PERIOD * np.arange(len(errors))
    return reference, reference + np.asarray(errors, float)


def test_known_drift_reads_per_cycle():
    errors = 20e-12 + 3e-12 * np.arange(14)
    drifts = loop.drift_per_cycle(*pair(errors), RELEASE)
    print("drifts (ps):", np.round(drifts * 1e12, 3))
    assert len(drifts) == loop.COUNT_CYCLES
    assert np.allclose(drifts, 3e-12, atol=1e-15)


def test_drift_keeps_its_sign():
    falling = loop.drift_per_cycle(*pair(-2e-12 * np.arange(14)), RELEASE)
    rising = loop.drift_per_cycle(*pair(2e-12 * np.arange(14)), RELEASE)
    assert np.allclose(falling, -2e-12, atol=1e-15)
    assert np.allclose(rising, 2e-12, atol=1e-15)


def test_drift_covers_only_the_last_cycles():
    # A 38 ps first cycle, then 1 ps a cycle
    errors = np.concatenate([[0.0], 38e-12 + 1e-12 * np.arange(13)])
    drifts = loop.drift_per_cycle(*pair(errors), RELEASE)
    assert np.allclose(drifts, 1e-12, atol=1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_drift_either_order(order, monkeypatch):
    steps = np.zeros(13)
    steps[5], steps[9] = 3e-12 * order, -4e-12 * order
    errors = np.concatenate([[10e-12], 10e-12 + np.cumsum(steps)])
    reference, feedback = pair(errors)
    monkeypatch.setattr(loop, "edges", lambda data, volts: (reference, feedback))
    drifts, largest = loop.twin_drift({}, 1.2)
    assert largest == pytest.approx(-4e-12 * order, abs=1e-16)
    assert drifts[9 - 3] == pytest.approx(-4e-12 * order, abs=1e-16)


def test_missing_feedback_edge_fails():
    reference, feedback = pair(np.full(14, 15e-12))
    with pytest.raises(measure.MeasureError):
        loop.drift_per_cycle(reference, np.delete(feedback, 7), RELEASE)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        loop.drift_per_cycle(*pair(np.zeros(loop.COUNT_CYCLES)), RELEASE)


def fake_starts(monkeypatch, curve, lock_feedback=18.05e-9):
    """Start runs whose whole top runs at curve(tune), with lock runs whose first fb edge is lock_feedback."""
    tunes, runs = {loop.START_NAME: 0.6}, []

    def start_run(folder, code, tune, vreg, name):
        tunes[name] = tune
        runs.append(name)
        return lock_feedback, 0.987

    monkeypatch.setattr(loop, "start_run", start_run)
    monkeypatch.setattr(loop, "start_frequency", lambda folder, name: curve(tunes[name]))
    return runs


EARLY_RUNS = [(18.10e-9, 0.99)]


def tank_of(curve, share=0.0045):
    """The tank deck's curve: the whole top's, a fixed share faster, as a spline through the fit sweep's tunes."""
    return CubicSpline(loop.FIT_TUNES, [curve(tune) * (1 + share) for tune in loop.FIT_TUNES])


def test_lock_tune_from_the_scaled_tank_curve(monkeypatch):
    curve = lambda tune: loop.TARGET_HZ + 200e6 * (tune - 0.65)
    runs = fake_starts(monkeypatch, curve)
    start = loop.lock_start(None, 8, 0.6, 0.99, EARLY_RUNS, tank_of(curve))
    assert start["tune"] == pytest.approx(0.65, abs=1e-6)
    assert start["feedback"] == 18.05e-9 and start["delay_feedback"] == 18.10e-9
    assert runs == [loop.LOCK_NAMES[0]]


def test_lock_tune_beyond_the_preset(monkeypatch):
    # The whole top runs 0.45% slow at the preset tune, as at typical
    slope = 207e6
    curve = lambda tune: loop.TARGET_HZ * (1 - 0.0045) + slope * (tune - 0.6)
    fake_starts(monkeypatch, curve)
    start = loop.lock_start(None, 8, 0.6, 0.99, EARLY_RUNS, tank_of(curve, 0.008))
    assert start["tune"] == pytest.approx(0.6 + loop.TARGET_HZ * 0.0045 / slope, abs=1e-4)


def test_lock_tune_with_falling_gain(monkeypatch):
    curve = lambda tune: loop.TARGET_HZ - 200e6 * (tune - 0.625)
    fake_starts(monkeypatch, curve)
    start = loop.lock_start(None, 8, 0.6, 0.99, EARLY_RUNS, tank_of(curve))
    assert start["tune"] == pytest.approx(0.625, abs=1e-6)


def test_lock_tune_refined_when_the_tank_curve_misleads(monkeypatch):
    # The whole top's gain falls with tune; the tank deck's does not, so the first step lands short of the target
    def curve(tune):
        return loop.TARGET_HZ * (1 - 0.008) + 190e6 * (tune - 0.6) - 40e6 * (tune - 0.6) ** 2

    runs = fake_starts(monkeypatch, curve)
    tank = tank_of(lambda tune: loop.TARGET_HZ + 190e6 * (tune - 0.6))
    first = loop.scaled_lock_tune(tank, [(0.6, curve(0.6))])
    assert abs(curve(first) / loop.TARGET_HZ - 1) > loop.LOCK_TOLERANCE
    start = loop.lock_start(None, 8, 0.6, 0.99, EARLY_RUNS, tank)
    assert runs == list(loop.LOCK_NAMES)
    assert abs(curve(start["tune"]) / loop.TARGET_HZ - 1) < loop.LOCK_TOLERANCE


def test_scaled_lock_tune_follows_the_curvature():
    # A curved tank gain, the whole top 0.8% slower at every tune: one step lands on the target
    tank = CubicSpline(loop.FIT_TUNES, [4.9e9 + 250e6 * tune - 80e6 * tune ** 2 for tune in loop.FIT_TUNES])
    whole = lambda tune: float(tank(tune)) * (1 - 0.008)
    lock = loop.scaled_lock_tune(tank, [(0.6, whole(0.6))], target=5.0e9)
    assert whole(lock) == pytest.approx(5.0e9, rel=1e-6)


@pytest.mark.parametrize("curve", [lambda tune: 4.8e9 + 10e6 * tune, lambda tune: 5.0e9 + 1e6])
def test_lock_tune_out_of_reach_fails(monkeypatch, curve):
    fake_starts(monkeypatch, curve)
    with pytest.raises(measure.MeasureError):
        loop.lock_start(None, 8, 0.6, 0.99, EARLY_RUNS, tank_of(curve))


def test_scaled_lock_tune_with_a_ratio_that_drifts():
    # The whole top's share off the tank moves linearly with tune: two runs give the line and the target exactly
    tank = CubicSpline(loop.FIT_TUNES, [4.9e9 + 250e6 * tune for tune in loop.FIT_TUNES])
    whole = lambda tune: float(tank(tune)) * (0.99 + 0.004 * tune)
    lock = loop.scaled_lock_tune(tank, [(0.6, whole(0.6)), (0.8, whole(0.8))], target=5.0e9)
    assert whole(lock) == pytest.approx(5.0e9, rel=1e-6)
    # One run alone misses it by the drift
    assert abs(whole(loop.scaled_lock_tune(tank, [(0.6, whole(0.6))], target=5.0e9)) / 5.0e9 - 1) > 1e-4


def test_two_runs_at_one_tune_fail():
    tank = CubicSpline(loop.FIT_TUNES, [4.9e9 + 250e6 * tune for tune in loop.FIT_TUNES])
    with pytest.raises(measure.MeasureError):
        loop.scaled_lock_tune(tank, [(0.6, 4.99e9), (0.6, 4.98e9)])


def test_a_curve_that_turns_back_far_from_the_preset_is_searched_near_it():
    # Flat near 0 V, where the spline through the fit sweep dips, as on band 5 at fast
    values = [4.9068e9, 4.9095e9, 4.9231e9, 4.9469e9, 4.9754e9, 5.0045e9, 5.0302e9, 5.0529e9, 5.0670e9]
    tank = CubicSpline(loop.FIT_TUNES, values)
    assert np.any(np.diff(tank(np.linspace(0, 1.2, 1201))) <= 0)
    whole = lambda tune: float(tank(tune)) * (1 - 0.00753)
    lock = loop.scaled_lock_tune(tank, [(0.607, whole(0.607))], target=4.97664e9, around=0.607)
    assert whole(lock) == pytest.approx(4.97664e9, rel=1e-6)
    assert abs(lock - 0.607) < loop.LOCK_REACH_V


def test_the_lock_tune_follows_the_reference(monkeypatch):
    tank = CubicSpline(loop.FIT_TUNES, [4.9e9 + 250e6 * tune for tune in loop.FIT_TUNES])
    monkeypatch.setattr(loop, "TARGET_HZ", loop.TARGET_HZ)
    loop.use_reference(155.52e6)
    lock = loop.scaled_lock_tune(tank, [(0.3, float(tank(0.3)))])
    assert float(tank(lock)) == pytest.approx(155.52e6 * 32, rel=1e-6)
    loop.use_reference(156.25e6)
    assert float(tank(loop.scaled_lock_tune(tank, [(0.3, float(tank(0.3)))]))) == pytest.approx(5.0e9, rel=1e-6)


def test_a_target_beyond_the_reach_fails():
    tank = CubicSpline(loop.FIT_TUNES, [4.9e9 + 250e6 * tune for tune in loop.FIT_TUNES])
    with pytest.raises(measure.MeasureError):
        loop.scaled_lock_tune(tank, [(0.3, 4.9e9 + 75e6)], target=5.1e9, around=0.3)


def test_a_tank_curve_that_turns_back_fails():
    tank = CubicSpline(loop.FIT_TUNES, [5.0e9 - 100e6 * (tune - 0.6) ** 2 for tune in loop.FIT_TUNES])
    with pytest.raises(measure.MeasureError):
        loop.scaled_lock_tune(tank, [(0.6, 4.99e9)])


def write_start_table(path, frequency, slow_until=0.0):
    """A start run's table with the tank at the frequency given from slow_until on, and 10% slower before."""
    time = np.arange(0, 19e-9, 2e-12)
    phase = 2 * np.pi * np.cumsum(np.where(time < slow_until, 0.9 * frequency, frequency)) * 2e-12
    columns = {name: np.zeros_like(time) for name in loop.START_VECTORS}
    columns["v(xpll.outp)"], columns["v(xpll.outn)"] = 1 + 0.3 * np.sin(phase), 1 - 0.3 * np.sin(phase)
    lines = [" ".join(["time", *loop.START_VECTORS])]
    lines += [" ".join(f"{value:.9e}" for value in [moment, *(columns[name][index] for name in loop.START_VECTORS)])
              for index, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def test_start_frequency_from_the_release_on(tmp_path):
    write_start_table(tmp_path / "start.txt", 4.98e9, slow_until=loop.FIRST_REFERENCE + loop.RELEASE_AFTER - 1e-9)
    assert loop.start_frequency(tmp_path) == pytest.approx(4.98e9, rel=2e-4)


def test_start_frequency_fails_without_the_tank(tmp_path):
    write_start_table(tmp_path / "start.txt", 4.98e9)
    text = (tmp_path / "start.txt").read_text().replace("v(xpll.outn)", "v(xpll.other)")
    (tmp_path / "start.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        loop.start_frequency(tmp_path)


def band_frequency(code, tune):
    return 5.2e9 - 25e6 * code + 200e6 * (tune - 0.6)


def test_presets_pick_each_reference_band_from_one_run(monkeypatch):
    calls = []
    monkeypatch.setattr(loop.blocks, "tank_codes_at", lambda tune, folder: {code: band_frequency(code, tune) for code in range(16)})

    def preset_tunes(codes, folder):
        calls.append(codes)
        return {"frequency": {(code, tune): band_frequency(code, tune) for code in codes for tune in loop.PRESET_TUNES},
                "vreg": 0.99}

    monkeypatch.setattr(loop, "preset_tunes", preset_tunes)
    found = loop.presets([5.0e9, 4.9766e9], "unused")
    assert calls == [[8, 9]]
    assert found[5.0e9][:2] == (8, pytest.approx(0.6, abs=1e-9))
    assert found[4.9766e9][0] == 9
    assert found[4.9766e9][1] == pytest.approx(0.6 + 1.6e6 / 200e6, abs=1e-9)
    assert found[4.9766e9][2] == pytest.approx(200e6, rel=1e-9) and found[4.9766e9][3] == 0.99


def fake_tank_run(monkeypatch, cut=0.0):
    """A stepped tank run whose table holds vreg 0.98 V in the first window and 0.99 V after, cut short by cut."""
    def tank_run(points, folder, name):
        rows = loop.blocks.tank_schedule(points)
        time = np.linspace(0, rows[-1][3] * (1 - 1e-12) - cut, 4001)
        vreg = np.where(time < rows[0][3], 0.98, 0.99)
        lines = ["time v(vreg)"] + [f"{moment:.9e} {value:.6f}" for moment, value in zip(time, vreg)]
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
        return [band_frequency(code, tune) for code, tune in points]

    monkeypatch.setattr(loop.blocks, "tank_run", tank_run)


def test_preset_tunes_reads_frequency_and_vreg(tmp_path, monkeypatch):
    fake_tank_run(monkeypatch)
    found = loop.preset_tunes([8], tmp_path)
    assert found["frequency"][(8, 0.8)] == band_frequency(8, 0.8)
    assert found["vreg"] == pytest.approx((0.98 + 2 * 0.99) / 3, abs=2e-4)


def test_preset_tunes_fails_on_a_short_table(tmp_path, monkeypatch):
    fake_tank_run(monkeypatch, cut=1e-9)
    with pytest.raises(measure.MeasureError):
        loop.preset_tunes([8], tmp_path)
