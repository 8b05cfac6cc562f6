"""Loop bench measurements"""

import numpy as np
import pytest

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
