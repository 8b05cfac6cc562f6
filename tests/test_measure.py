"""Measurement code against signals with known answers"""

import numpy as np
import pytest

from menflat import measure


def sine(frequency, stop=20e-9, step=2e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_known_sine():
    time, value = sine(4.977e9)
    assert measure.frequency(time, value, 0.0, 2e-9, 18e-9) == pytest.approx(4.977e9, rel=1e-4)


def test_frequency_is_not_off_by_two():
    time, value = sine(2.5e9)
    found = measure.frequency(time, value, 0.0, 1e-9, 19e-9)
    assert abs(found / 2.5e9 - 1) < 1e-3


def test_differential_frequency_uses_both_sides():
    time, plus = sine(5e9)
    minus = -plus
    assert measure.differential_frequency(time, 1.0 + 0.3 * plus, 1.0 + 0.3 * minus, 1e-9, 19e-9) == pytest.approx(5e9, rel=1e-4)


def test_rising_and_falling_edges_differ():
    time = np.linspace(0, 10, 1001)
    square = np.where((time % 4) < 1, 1.0, 0.0)
    rises = measure.crossings(time, square, 0.5, "rise")
    falls = measure.crossings(time, square, 0.5, "fall")
    assert rises[0] == pytest.approx(4.0, abs=0.02)
    assert falls[0] == pytest.approx(1.0, abs=0.02)


def test_bad_edge_name_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_too_few_edges_fail():
    time, value = sine(1e9, stop=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.0, 0, 1.5e-9)


def test_divide_ratio_counts_fast_edges():
    fast = np.arange(0, 200e-9, 0.2e-9)
    slow = fast[::32]
    assert measure.divide_ratios(fast, slow) == [32] * (len(slow) - 1)
    assert measure.divide_ratios(fast, fast[::16])[0] == 16


def test_slope_sign_and_size():
    tune = [0.3, 0.45, 0.55, 0.6, 0.65, 0.8, 0.9]
    rising = [4.9e9 + 0.2e9 * v for v in tune]
    falling = [5.1e9 - 0.4e9 * v for v in tune]
    assert measure.slope(tune, rising, 0.6) == pytest.approx(0.2e9)
    assert measure.slope(tune, falling, 0.6) == pytest.approx(-0.4e9)
    assert measure.slope(list(reversed(tune)), list(reversed(rising)), 0.6) == pytest.approx(0.2e9)


def test_slope_needs_both_sides():
    with pytest.raises(measure.MeasureError):
        measure.slope([0.3, 0.4], [1, 2], 0.6)


def test_spread_ratio_either_order():
    assert measure.spread_ratio([200, 230, 210]) == pytest.approx(1.15)
    assert measure.spread_ratio([230, 200, 210]) == pytest.approx(1.15)
    assert measure.spread_ratio([-230, -200]) == pytest.approx(1.15)
    with pytest.raises(measure.MeasureError):
        measure.spread_ratio([200, 0])


def test_spread_ratio_fails_on_mixed_signs():
    # A band whose Kvco is -200 would otherwise give a ratio of 1.0.
    with pytest.raises(measure.MeasureError, match="both signs"):
        measure.spread_ratio([200, -200])
    with pytest.raises(measure.MeasureError, match="both signs"):
        measure.spread_ratio([-200, 210, 205])


def test_band_overlap_finds_the_gap():
    overlapping = [(5.30, 5.42), (5.26, 5.38), (5.22, 5.34)]
    assert measure.band_overlap(overlapping) == pytest.approx(0.08)
    gapped = [(5.30, 5.42), (5.10, 5.25), (5.00, 5.15)]
    assert measure.band_overlap(gapped) == pytest.approx(-0.05)
    assert measure.band_overlap(list(reversed(gapped))) == pytest.approx(-0.05)


def test_phase_error_sign_and_size():
    reference = 10e-9 + np.arange(10) * 6.4e-9
    late = reference + 300e-12
    early = reference - 120e-12
    times, errors = measure.paired_errors(reference, late, 10.2e-9)
    assert np.allclose(errors, 300e-12)
    assert len(times) == 10
    _, errors = measure.paired_errors(reference, early, 9e-9)
    assert np.allclose(errors, -120e-12)


def test_phase_error_keeps_its_sign_past_half_a_period():
    # Nearest-edge pairing reads 4 ns late as 2.4 ns early.
    reference = 10e-9 + np.arange(10) * 6.4e-9
    feedback = reference + 4e-9
    _, errors = measure.paired_errors(reference, feedback, 10.3e-9)
    assert errors[0] == pytest.approx(4e-9)


def test_phase_error_fails_on_a_stalled_divider():
    # The divider stops at cycle 100 of 130: the last matched edges alone would look locked.
    reference = 10e-9 + np.arange(131) * 6.4e-9
    feedback = (reference + 5e-12)[:100]
    with pytest.raises(measure.MeasureError, match="no feedback edge"):
        measure.paired_errors(reference, feedback, 9.9e-9)


def test_phase_error_fails_on_an_extra_edge():
    reference = 10e-9 + np.arange(20) * 6.4e-9
    feedback = np.sort(np.append(reference + 5e-12, reference[7] + 3.2e-9))
    with pytest.raises(measure.MeasureError, match="more than"):
        measure.paired_errors(reference, feedback, 9.9e-9)


def test_phase_error_ignores_edges_before_release():
    reference = 10e-9 + np.arange(10) * 6.4e-9
    feedback = np.append([2e-9, 5e-9], reference + 50e-12)
    _, errors = measure.paired_errors(reference, feedback, 9e-9)
    assert np.allclose(errors, 50e-12)


def test_phase_error_fails_without_edges():
    with pytest.raises(measure.MeasureError):
        measure.paired_errors([0.0], [0.0], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.paired_errors([0.0, 6.4e-9], [], 0.0)


def test_lock_error_takes_the_largest_of_the_last_sixteen():
    settling = 1e-9 * np.exp(-np.arange(120) / 20)
    assert measure.lock_error_pct(settling) == pytest.approx(100 * np.exp(-104 / 20))
    # Ringing that grows: the last of the sixteen is the largest.
    ringing = np.concatenate([[1e-9], 1e-12 * np.arange(1, 120) * (-1) ** np.arange(1, 120)])
    assert measure.lock_error_pct(ringing) == pytest.approx(100 * 119e-12 / 1e-9)
    assert measure.lock_error_pct(np.concatenate([ringing[:104], ringing[104:][::-1]])) == pytest.approx(11.9)


def test_lock_error_needs_a_start_of_300_ps():
    errors = np.concatenate([[-40e-12], np.full(30, 1e-12)])
    with pytest.raises(measure.MeasureError, match="under 300 ps"):
        measure.lock_error_pct(errors)
    errors[0] = -300e-12
    assert measure.lock_error_pct(errors) == pytest.approx(100 / 300)
    with pytest.raises(measure.MeasureError):
        measure.lock_error_pct(errors[:16])


def test_correction_needs_a_movement_above_the_floor():
    assert measure.correction_sign(100e-9, 1, 200e6, 1e-3) == 0
    assert measure.correction_sign(5e-3, 1, 200e6, 1e-3) == 1
    assert measure.correction_sign(-5e-3, 1, 200e6, 1e-3) == 0
    assert measure.correction_sign(-5e-3, 1, -200e6, 1e-3) == 1
    assert measure.correction_sign(-5e-3, -1, 200e6, 1e-3) == 1
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(5e-3, 0, 200e6, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(float("nan"), 1, 200e6, 1e-3)


def test_window_mean_of_a_step():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 5e-9, 0.5, 0.7)
    assert measure.window_mean(time, value, 0, 10e-9) == pytest.approx(0.6, abs=2e-3)
    assert measure.window_mean(time, value, 6e-9, 8e-9) == pytest.approx(0.7)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, value, 6e-9, 12e-9)


def test_swing_of_a_steady_oscillator():
    time, value = sine(5e9)
    assert measure.steady_swing(time, 0.4 * value, 2e-9, 18e-9, 0.2) == pytest.approx(0.8, rel=0.01)


def test_swing_fails_for_a_tank_ringing_down():
    # A tank of Q 10 at 5 GHz rings down from its initial condition with a time constant of 0.64 ns.
    time, value = sine(5e9)
    ringing = 0.2 * value * np.exp(-time / 0.64e-9)
    with pytest.raises(measure.MeasureError):
        measure.steady_swing(time, ringing, 0.2e-9, 3.6e-9, 0.01)
    with pytest.raises(measure.MeasureError, match="under"):
        measure.steady_swing(time, ringing, 10e-9, 13.4e-9, 0.2)
    slow = 0.4 * value * np.exp(-time / 10e-9)
    with pytest.raises(measure.MeasureError, match="decays"):
        measure.steady_swing(time, slow, 1e-9, 5e-9, 0.2)


def test_swing_fails_for_a_tank_still_starting():
    # An envelope that rises to 0.8 V with a time constant of 1 ns grows by 6% over 2 to 5.4 ns, by 2% over 3 to
    # 6.4 ns, and by 0.02% over 5 to 20 ns, since the last peak of each part sets its swing.
    time, value = sine(5e9, stop=30e-9)
    starting = 0.4 * value * (1 - np.exp(-time / 1e-9))
    for start in (2e-9, 3e-9):
        with pytest.raises(measure.MeasureError, match="grows"):
            measure.steady_swing(time, starting, start, start + 3.4e-9, 0.2)
    assert measure.steady_swing(time, starting, 5e-9, 20e-9, 0.2) == pytest.approx(0.8, rel=1e-3)
    assert measure.steady_swing(time, starting, 3e-9, 6.4e-9, 0.2, most_growth=0.03) == pytest.approx(0.782, rel=2e-3)


def test_swing_settling_of_a_known_envelope():
    # Within 1% from 1 ns x ln(100) = 4.6 ns, to a cycle of 0.2 ns.
    time, value = sine(5e9, stop=30e-9)
    for constant in (1e-9, 0.5e-9):
        starting = 0.4 * value * (1 - np.exp(-time / constant))
        settled, level = measure.swing_settling(time, starting, 10e-9, 25e-9)
        print(f"time constant {constant * 1e9:g} ns: settled at {settled * 1e9:.3f} ns, swing {level:.4f} V")
        assert settled == pytest.approx(constant * np.log(100), abs=0.25e-9)
        assert level == pytest.approx(0.8, rel=1e-3)


def test_swing_settling_fails_without_a_final_value_or_a_start():
    time, value = sine(5e9, stop=30e-9)
    growing = 0.4 * value * (1 - np.exp(-time / 8e-9))
    with pytest.raises(measure.MeasureError, match="final"):
        measure.swing_settling(time, growing, 10e-9, 25e-9)
    with pytest.raises(measure.MeasureError, match="start"):
        measure.swing_settling(time, 0.4 * value, 10e-9, 25e-9)
    with pytest.raises(measure.MeasureError):
        measure.swing_settling(time, 0.4 * value, 29e-9, 29.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.swing_settling(time, np.full_like(time, 0.3), 10e-9, 25e-9)


def test_average_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -np.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.average_power(time, current, 1.2, 0, 10e-9) == pytest.approx(2.4e-3, rel=0.01)
    assert measure.average_power(time, current, 1.2, 6e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-3)


def test_worst_either_order():
    assert measure.worst([0.1, -0.4, 0.3]) == -0.4
    assert measure.worst([0.3, -0.4, 0.1]) == -0.4
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = measure.read_table(good, ["v(a)", "v(b)"])
    assert list(table["v(b)"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1e-9 x\n2e-9 3\n", "time v(a)\n0 1\n1e-9\n2e-9 3\n",
                                  "time v(c)\n0 1\n1e-9 2\n2e-9 3\n", "", "time v(a)\n0 1\n2e-9 2\n1e-9 3\n"])
def test_read_table_fails_on_garbled_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(a)"])


def test_read_table_fails_when_cut_short(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    assert len(measure.read_table(path, ["v(a)"], until=2e-9)["time"]) == 3
    with pytest.raises(measure.MeasureError, match="before the run's stop"):
        measure.read_table(path, ["v(a)"], until=800e-9)


def test_read_table_fails_on_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", ["v(a)"])


def test_divide_ratios_hold_when_a_slow_edge_drifts_across_a_fast_edge():
    period = 200e-12
    fast = np.arange(400) * period
    # The divided clock's delay drifts by 3 ps a period through a fast edge.
    slow = 1e-9 + np.arange(8) * 32 * period - 9e-12 + 3e-12 * np.arange(8)
    assert measure.divide_ratios(fast, slow) == [32] * 7
    slipped = np.append(slow[:4], slow[4:] + period)
    assert measure.divide_ratios(fast, slipped) == [32, 32, 32, 33, 32, 32, 32]
    short = np.append(slow[:4], slow[4:] - period)
    assert measure.divide_ratios(fast, short)[3] == 31


def test_divide_ratios_fail_outside_the_fast_edges():
    fast = np.arange(100) * 200e-12
    with pytest.raises(measure.MeasureError):
        measure.divide_ratios(fast, [1e-9, 30e-9])


def test_half_periods_of_a_divide_by_32():
    fast = np.arange(200) * 200e-12 + 7e-12
    rising = fast[5::32] + 30e-12
    falling = fast[21::32] + 70e-12
    halves, alternate, offset = measure.half_periods(fast, rising, falling)
    assert alternate and halves == [16] * len(halves) and len(halves) >= 10
    # The fall lags the rise by 40 ps, a fifth of a fast cycle, on every half
    assert offset == pytest.approx(0.2, abs=1e-6)
    # Swapped senses give the same halves; a missed fall leaves two rises in a row and a 32
    assert measure.half_periods(fast, falling, rising)[0] == halves
    short, alternate, _ = measure.half_periods(fast, rising, falling[1:])
    assert not alternate and short[0] == 32


def test_half_periods_show_a_divide_by_30():
    fast = np.arange(200) * 200e-12
    rising = fast[3:180:30] + 20e-12
    falling = fast[18:180:30] + 20e-12
    halves, alternate, offset = measure.half_periods(fast, rising, falling)
    assert alternate and set(halves) == {15} and offset < 1e-6


def test_half_periods_need_edges_inside_the_fast_edges():
    fast = np.arange(10) * 200e-12
    with pytest.raises(measure.MeasureError):
        measure.half_periods(fast, [5e-9], [0.1e-9])


def test_tank_runs_end_after_their_last_window():
    from menflat import loop, tank, tuning
    for tunes, divide in ((loop.FIT_TUNES, ()), (tuning.TUNES, tuning.DIVIDE_TUNES)):
        points = tank.schedule(tunes, divide)
        assert points[-1].stop < tank.run_stop(points) < points[-1].stop + 2 * tank.STEP
