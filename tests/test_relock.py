"""Relock measurement against synthetic edges"""

import numpy as np
import pytest

from menflat import measure, relock, spice

PERIOD = 1 / 156.25e6


def returning_edges(first=100e-9, count=12):
    return first + PERIOD * np.arange(count)


def feedback_after(returning, errors):
    """fb edges answering the returning edges from the second on, with one fb edge raised by the hold before."""
    held = returning[0] - 19e-9
    return np.concatenate([[held], returning[1:len(errors) + 1] + np.asarray(errors)])


def test_schedule_holds_three_periods_from_the_flag():
    schedule = relock.Schedule(17e-9, PERIOD)
    assert len(schedule.edges) == relock.LOCKED_CYCLES + relock.RETURNED_CYCLES
    assert schedule.flag - schedule.locked[-1] == pytest.approx(2.5 * PERIOD + relock.LOGIC_DELAY)
    assert schedule.returning[0] - schedule.flag == pytest.approx(3 * PERIOD)
    assert schedule.release > schedule.returning[0]
    assert schedule.returning[1] < schedule.enable < schedule.returning[2]


def test_loss_gap_is_found():
    edges = np.concatenate([10e-9 + PERIOD * np.arange(5), 80e-9 + PERIOD * np.arange(4)])
    before, after = relock.split_at_loss(edges, PERIOD)
    assert len(before) == 5 and len(after) == 4
    assert after[0] == pytest.approx(80e-9)


def test_reference_without_a_gap_fails():
    with pytest.raises(measure.MeasureError, match="0 gaps"):
        relock.split_at_loss(10e-9 + PERIOD * np.arange(12), PERIOD)


def test_reference_with_two_gaps_fails():
    edges = np.array([0, 1, 5, 6, 10, 11]) * PERIOD
    with pytest.raises(measure.MeasureError, match="2 gaps"):
        relock.split_at_loss(edges, PERIOD)


def test_late_release_gives_one_period_and_its_error():
    returning = returning_edges()
    errors = [450e-12, 300e-12, -120e-12, 80e-12, 40e-12, 20e-12, 10e-12, 5e-12, 0, -3e-12, 2e-12]
    values, (times, found) = relock.release_figures(returning, feedback_after(returning, errors), PERIOD)
    print(f"delay {values['release_delay_ns']:.3f} ns, first error {values['initial_error_ps']:.1f} ps")
    assert values["release_delay_ns"] == pytest.approx((PERIOD + 450e-12) * 1e9, abs=1e-6)
    assert values["initial_error_ps"] == pytest.approx(450, abs=1e-3)
    assert values["final_error_ps"] == pytest.approx(2, abs=1e-3)
    assert values["limit_ps"] == pytest.approx(800, abs=1e-6)
    assert times[0] == pytest.approx(returning[1])
    assert len(found) == len(returning) - 1


def test_early_feedback_keeps_its_sign():
    returning = returning_edges()
    errors = [-250e-12] + [-100e-12] * 10
    values, _ = relock.release_figures(returning, feedback_after(returning, errors), PERIOD)
    assert values["release_delay_ns"] == pytest.approx((PERIOD - 250e-12) * 1e9, abs=1e-6)
    assert values["initial_error_ps"] == pytest.approx(-250, abs=1e-3)


@pytest.mark.parametrize("errors, worst", [
    ([200e-12, 300e-12, -500e-12] + [0.0] * 8, -500),
    ([200e-12, -500e-12, 300e-12] + [0.0] * 8, -500),
    ([200e-12, 40e-12, -30e-12] + [0.0] * 8, 40),
    ([200e-12, -30e-12, 40e-12] + [0.0] * 8, 40),
])
def test_worst_following_error_in_either_order(errors, worst):
    returning = returning_edges()
    values, _ = relock.release_figures(returning, feedback_after(returning, errors), PERIOD)
    assert values["worst_following_ps"] == pytest.approx(worst, abs=1e-3)


def test_no_feedback_after_release_fails():
    returning = returning_edges()
    with pytest.raises(measure.MeasureError, match="no fb edge"):
        relock.release_figures(returning, [returning[0] - 19e-9], PERIOD)


def test_missing_feedback_edge_after_release_fails():
    returning = returning_edges()
    with pytest.raises(measure.MeasureError, match="no feedback edge"):
        relock.release_figures(returning, feedback_after(returning, [100e-12] * 10), PERIOD)


def test_feedback_released_from_the_plain_reset_state_fails():
    # fb rises within a divide-by-4 period of the release and then once every period
    returning = returning_edges()
    feedback = np.concatenate([[returning[0] - 19e-9], returning[0] + 0.8e-9 + PERIOD * np.arange(12)])
    with pytest.raises(measure.MeasureError, match="more than"):
        relock.release_figures(returning, feedback, PERIOD)


def test_locked_error_is_the_last_pair_before_the_loss():
    locked = 20e-9 + PERIOD * np.arange(8)
    errors = np.array([0, 5, 9, 12, 14, 15, 17, -18]) * 1e-12
    extra = [locked[-1] + PERIOD, locked[-1] + 2 * PERIOD]
    before, (times, found) = relock.locked_error(locked, np.concatenate([locked + errors, extra]), 11e-9, PERIOD)
    assert before == pytest.approx(-18e-12, abs=1e-18)
    assert len(found) == 8


def test_locked_cycle_without_feedback_fails():
    locked = 20e-9 + PERIOD * np.arange(8)
    with pytest.raises(measure.MeasureError):
        relock.locked_error(locked, np.delete(locked, 4), 11e-9, PERIOD)


def test_source_is_replaced_once():
    deck = "vpump pump 0 pwl(0 0 1n {vdd})\nvpumpx a 0 1\nvholdsource holdsource 0 0\n"
    changed = relock.replace_source(deck, "vpump", "0")
    assert "vpump pump 0 0\n" in changed and "vpumpx a 0 1" in changed


def test_missing_source_fails():
    with pytest.raises(spice.SimulationError, match="0 sources"):
        relock.replace_source("vref ref 0 1\n", "vpump", "0")


@pytest.mark.parametrize("reference", [156.25e6, 155.52e6])
def test_sweep_covers_every_eighth_of_a_divide_by_4_period(reference):
    divide4 = 4 / (32 * reference)
    releases = np.array(relock.sweep_releases(1 / reference))
    phases = np.round((releases - releases[0]) % divide4 / (divide4 / 8)) % 8
    assert sorted(phases) == list(range(8))
    assert np.all(np.diff(releases) > relock.SWEEP_REASSERT + 4e-9)


def test_return_shift_moves_only_the_returning_edges():
    plain, shifted = relock.Schedule(17e-9, PERIOD), relock.Schedule(17e-9, PERIOD, 0.2e-9)
    assert shifted.locked == plain.locked and shifted.flag == plain.flag
    assert np.array(shifted.returning) - np.array(plain.returning) == pytest.approx([0.2e-9] * 12)
    assert shifted.release - plain.release == pytest.approx(0.2e-9)


def test_release_edges_give_the_first_delay_and_period():
    releases = [10e-9, 40e-9]
    feedback = [5e-9, 17.2e-9, 23.6e-9, 30e-9, 46.9e-9, 53.35e-9]
    delays, periods = relock.release_edges(releases, feedback, 15e-9)
    assert delays == pytest.approx([7.2e-9, 6.9e-9], abs=1e-15)
    assert periods == pytest.approx([6.4e-9, 6.45e-9], abs=1e-15)


def test_release_with_one_feedback_edge_in_its_window_fails():
    with pytest.raises(measure.MeasureError, match="1 fb edges within 15.0 ns"):
        relock.release_edges([10e-9, 40e-9], [17.2e-9, 23.6e-9, 47e-9, 56e-9], 15e-9)


def test_slow_feedback_raises_the_tune_for_positive_kvco():
    # fb 1% slow at 241 MHz/V needs 5 GHz x 1% / 241 MHz/V more tune
    tune = relock.locked_tune(0.6, 241e6, PERIOD * 1.01, PERIOD)
    assert tune == pytest.approx(0.6 + 5e9 * (1 - 1 / 1.01) / 241e6, rel=1e-9)
    assert relock.locked_tune(0.6, -241e6, PERIOD * 1.01, PERIOD) < 0.6


def test_missing_kvco_fails():
    with pytest.raises(measure.MeasureError):
        relock.locked_tune(0.6, 0.0, PERIOD, PERIOD)


def test_vectors_are_added_to_save_and_table():
    deck = "save v(a)\nwrdata run.txt v(a)\nwrdata other.txt v(a)\n"
    changed = relock.add_vectors(deck, "run.txt", ["v(b)", "v(c)"])
    assert "save v(a) v(b) v(c)\n" in changed
    assert "wrdata run.txt v(a) v(b) v(c)\n" in changed and "wrdata other.txt v(a)\n" in changed


def test_deck_without_its_table_fails():
    with pytest.raises(spice.SimulationError, match="0 lines"):
        relock.add_vectors("save v(a)\nwrdata other.txt v(a)\n", "run.txt", ["v(b)"])
