"""Bench figures from synthetic sweeps and waveforms"""

import numpy as np
import pytest

from menflat import loop, measure, tank, tuning


def linear_sweep(kvco_by_code, top=5.35e9, step=45e6):
    sweep = tank.Sweep()
    for code, kvco in kvco_by_code.items():
        for tune in tuning.TUNES:
            sweep.frequency[(code, tune)] = top - step * code + kvco * (tune - 0.6)
    return sweep


def test_tuning_figures_known_bank():
    sweep = linear_sweep({code: 200e6 + 2e6 * code for code in range(16)})
    values, kvco = tuning.figures(sweep)
    assert values["kvco_ratio"] == pytest.approx(230 / 200)
    assert values["fmax_ghz"] == pytest.approx((5.35e9 + 200e6 * 0.3) / 1e9)
    assert values["fmin_ghz"] == pytest.approx((5.35e9 - 15 * 45e6 - 230e6 * 0.3) / 1e9)
    assert kvco[3] == pytest.approx(206e6)
    assert values["divide_errors"] == 0


def test_tuning_ratio_either_order():
    rising = tuning.figures(linear_sweep({code: 200e6 + 2e6 * code for code in range(16)}))[0]
    falling = tuning.figures(linear_sweep({code: 230e6 - 2e6 * code for code in range(16)}))[0]
    assert rising["kvco_ratio"] == pytest.approx(falling["kvco_ratio"])


def test_tuning_overlap_sees_a_gap():
    sweep = linear_sweep({code: 100e6 for code in range(16)}, step=80e6)
    values, _ = tuning.figures(sweep)
    assert values["overlap_mhz"] == pytest.approx(-20.0)


def test_tuning_counts_divider_errors():
    sweep = linear_sweep({code: 200e6 for code in range(16)})
    sweep.divide_errors = [(0, 0.3, [31]), (5, 0.9, [33, 32])]
    assert tuning.figures(sweep)[0]["divide_errors"] == 2


def closed_loop(initial, extra_edge=False, tune_step=0.02, volts=1.2, current=8e-3):
    """A settling loop: reference edges every period, feedback late by a decaying error."""
    period = 1 / loop.REFERENCE_HZ
    time = np.arange(0, 130 * period, 1e-12)
    reference = np.where((time % period) < period / 2, volts, 0.0)
    cycle = np.floor(time / period)
    error = initial * np.exp(-cycle / 40)
    fb_phase = (time - error) % period
    feedback = np.where(fb_phase < period / 2, 1.0, 0.0)
    if extra_edge:
        late = time > 125 * period
        feedback[late] = np.where(((time[late] - error[late]) % (period / 2)) < period / 4, 1.0, 0.0)
    tune = 0.6 + tune_step * (1 - np.exp(-time / (10 * period)))
    return {"time": time, "v(ref)": reference, "v(fb)": feedback, "v(xpll.tune)": tune,
            "v(xpll.vclk)": np.full_like(time, 1.0), "i(vsupply)": np.full_like(time, -current)}


def test_loop_figures_settling():
    values, _ = loop.figures(closed_loop(400e-12), kvco=200e6, volts=1.2)
    assert values["initial_error_ps"] == pytest.approx(400 * np.exp(-1 / 40), abs=1)
    expected = 100 * np.exp(-(114 - 1) / 40)
    assert values["lock_error_pct"] == pytest.approx(expected, abs=0.3)
    assert values["count_error"] == 0
    assert values["power_mw"] == pytest.approx(9.6, rel=1e-3)


def test_loop_correction_sign():
    late_rising = loop.figures(closed_loop(400e-12, tune_step=0.02), kvco=200e6, volts=1.2)[0]
    late_falling = loop.figures(closed_loop(400e-12, tune_step=-0.02), kvco=200e6, volts=1.2)[0]
    late_negative_gain = loop.figures(closed_loop(400e-12, tune_step=-0.02), kvco=-200e6, volts=1.2)[0]
    early_rising = loop.figures(closed_loop(-400e-12, tune_step=0.02), kvco=200e6, volts=1.2)[0]
    assert late_rising["correction_sign"] == 1
    assert late_falling["correction_sign"] == 0
    assert late_negative_gain["correction_sign"] == 1
    assert early_rising["correction_sign"] == 0


def test_loop_count_error_sees_extra_edges():
    values, _ = loop.figures(closed_loop(400e-12, extra_edge=True), kvco=200e6, volts=1.2)
    assert values["count_error"] > 0


def test_loop_figures_fail_without_feedback():
    data = closed_loop(400e-12)
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        loop.figures(data, kvco=200e6, volts=1.2)


def test_crossing_corners_are_found():
    from menflat import spice
    assert spice.corner("slow_cold")["temp"] == -40
    assert spice.corner("fast_hot_low")["vdd"] == 1.14
    with pytest.raises(spice.SimulationError):
        spice.corner("nokit")
