"""Reference spur measurement against known answers"""

import math

import numpy as np
import pytest

from menflat import loop, measure, spur

FREF = loop.REFERENCE_HZ
PERIOD = 1 / FREF


def ripple(amplitudes, periods=32, step=7e-12, drift=0.0, start=3e-9):
    """tune - vreg of 0.4 V with tones at the harmonics of fref given as {harmonic: peak volts}, on an uneven grid."""
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(0.3, 1.7, int((periods + 2) * PERIOD / step)) * step)
    value = 0.4 + drift * time
    for harmonic, amplitude in amplitudes.items():
        value = value + amplitude * np.cos(2 * np.pi * harmonic * FREF * time + 0.7 * harmonic)
    return time, value, start


def test_known_tone_at_fref():
    time, value, start = ripple({1: 1e-3})
    found = spur.fourier_component(time, value, start, FREF, 32)
    assert abs(found) == pytest.approx(1e-3, rel=2e-3)


def test_phase_of_the_component():
    time, value, start = ripple({1: 1e-3})
    found = spur.fourier_component(time, value, start, FREF, 32)
    assert np.angle(found) == pytest.approx(0.7, abs=0.01)


def test_known_sideband():
    # 200 MHz/V and 1 mV at 156.25 MHz: beta 1.28e-3, sideband 20 log10(6.4e-4)
    assert spur.sideband_dbc(200e6, 1e-3, FREF) == pytest.approx(-63.876, abs=1e-3)
    assert spur.sideband_dbc(-200e6, 1e-3, FREF) == spur.sideband_dbc(200e6, 1e-3, FREF)


def test_double_amplitude_is_six_db():
    small = spur.spur_figures(*ripple({1: 0.5e-3}), FREF, 32, 200e6)
    large = spur.spur_figures(*ripple({1: 1e-3}), FREF, 32, 200e6)
    assert large["ref_spur_dbc"] - small["ref_spur_dbc"] == pytest.approx(20 * math.log10(2), abs=0.02)


def test_fabric_sideband_is_twelve_db_lower():
    values = spur.spur_figures(*ripple({1: 1e-3}), FREF, 32, 200e6)
    assert values["ref_spur_dbc"] - values["fabric_spur_dbc"] == pytest.approx(12.04, abs=0.01)


def test_tone_at_twice_fref_is_not_the_fref_spur():
    values = spur.spur_figures(*ripple({2: 2e-3}), FREF, 32, 200e6)
    assert values["ripple_fref_uv"] < 1.0
    assert values["ripple_2fref_uv"] == pytest.approx(2000, rel=2e-3)
    assert values["ref_spur_dbc"] < -100


def test_both_tones_in_both_orders():
    larger_first = spur.spur_figures(*ripple({1: 2e-3, 2: 0.5e-3}), FREF, 32, 200e6)
    larger_second = spur.spur_figures(*ripple({1: 0.5e-3, 2: 2e-3}), FREF, 32, 200e6)
    assert larger_first["ripple_fref_uv"] == pytest.approx(2000, rel=2e-3)
    assert larger_first["ripple_2fref_uv"] == pytest.approx(500, rel=5e-3)
    assert larger_second["ripple_fref_uv"] == pytest.approx(500, rel=5e-3)
    assert larger_second["ripple_2fref_uv"] == pytest.approx(2000, rel=2e-3)


def test_drift_does_not_leak_into_the_bin():
    # 1 mV of drift over the window, against a 10 uV tone
    time, value, start = ripple({1: 10e-6}, drift=1e-3 / (32 * PERIOD))
    assert abs(spur.fourier_component(time, value, start, FREF, 32)) == pytest.approx(10e-6, rel=0.01)


def test_part_periods_fail():
    time, value, start = ripple({1: 1e-3})
    with pytest.raises(measure.MeasureError):
        spur.fourier_component(time, value, start, FREF, 15.5)
    with pytest.raises(measure.MeasureError):
        spur.fourier_component(time, value, start, FREF, 1)
    with pytest.raises(measure.MeasureError):
        spur.fourier_component(time, value, start, FREF, 16, harmonic=1.5)


def test_window_past_the_samples_fails():
    time, value, start = ripple({1: 1e-3}, periods=16)
    with pytest.raises(measure.MeasureError):
        spur.fourier_component(time, value, start, FREF, 32)


def test_no_ripple_has_no_sideband():
    with pytest.raises(measure.MeasureError):
        spur.sideband_dbc(200e6, 0.0, FREF)
    with pytest.raises(measure.MeasureError):
        spur.sideband_dbc(float("nan"), 1e-3, FREF)


def test_lock_gain_is_the_fitted_segment():
    parameters = {"x0": -0.4, "x1": 0.0, "x2": 0.4, "f0": 4.9e9, "f1": 5.0e9, "f2": 5.02e9}
    assert spur.lock_gain(parameters, 0.1) == pytest.approx(50e6)
    assert spur.lock_gain(parameters, -0.1) == pytest.approx(250e6)
    with pytest.raises(measure.MeasureError):
        spur.lock_gain(parameters, 0.5)


def edge_train(time, edges, high):
    """Square wave of 50% duty with 50 ps edges rising at the times given."""
    value = np.zeros_like(time)
    for edge in edges:
        value += high * np.clip((time - edge) / loop.EDGE, 0, 1)
        value -= high * np.clip((time - edge - PERIOD / 2) / loop.EDGE, 0, 1)
    return value


def write_run(folder, settle, periods, late, amplitude, errors=None):
    """A spur table with the reference, fb late by late (or by errors edge by edge) and a tone on tune."""
    cycles = settle + periods
    reference = [loop.FIRST_REFERENCE + index * loop.PERIOD for index in range(cycles + 1)]
    stop = reference[-1] + PERIOD / 2
    time = np.arange(0, stop + 10e-12, 10e-12)
    errors = errors if errors is not None else [late] * cycles
    feedback = [edge + error for edge, error in zip(reference[1:], errors)]
    columns = {
        "v(ref)": edge_train(time, reference, 1.2),
        "v(fb)": edge_train(time, feedback, 1.0),
        "v(xpll.tune)": 1.4 + amplitude * np.cos(2 * np.pi * FREF * time),
        "v(xpll.vreg)": np.full_like(time, 1.0),
        "v(xpll.vclk)": np.full_like(time, 1.0),
        "v(xpll.up)": np.zeros_like(time),
        "v(xpll.dn)": np.zeros_like(time),
        "i(vsupply)": np.full_like(time, -5e-3),
    }
    lines = [" ".join(["time", *loop.VECTORS])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *[columns[name] for name in loop.VECTORS])]
    (folder / spur.TABLE).write_text("\n".join(lines) + "\n")
    return reference


PARAMETERS = {"x0": 0.0, "x1": 0.3, "x2": 0.6, "f0": 4.94e9, "f1": 5.0e9, "f2": 5.06e9}


def test_whole_run_reads_its_table(tmp_path):
    reference = write_run(tmp_path, 3, 16, 5e-12, 1e-3)
    values = spur.measure_run(tmp_path, PARAMETERS, reference, 16, 1.2)
    assert values["ripple_fref_uv"] == pytest.approx(1000, rel=3e-3)
    assert values["kvco_mhz_per_v"] == pytest.approx(200, rel=1e-6)
    assert values["lock_offset_v"] == pytest.approx(0.4, abs=1e-6)
    assert values["phase_error_ps"] == pytest.approx(5, abs=0.1)
    assert values["ref_spur_dbc"] == pytest.approx(-63.876, abs=0.03)


def test_no_lock_fails(tmp_path):
    errors = [5e-12] * 19
    errors[-4] = 9e-12
    reference = write_run(tmp_path, 3, 16, 0, 1e-3, errors)
    with pytest.raises(measure.MeasureError, match="not in lock"):
        spur.measure_run(tmp_path, PARAMETERS, reference, 16, 1.2)


def test_missing_table_fails(tmp_path):
    reference = [loop.FIRST_REFERENCE + index * loop.PERIOD for index in range(20)]
    with pytest.raises(measure.MeasureError, match="missing"):
        spur.measure_run(tmp_path, PARAMETERS, reference, 16, 1.2)


def test_garbled_table_fails(tmp_path):
    reference = write_run(tmp_path, 3, 16, 5e-12, 1e-3)
    path = tmp_path / spur.TABLE
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        spur.measure_run(tmp_path, PARAMETERS, reference, 16, 1.2)


def test_table_cut_short_fails(tmp_path):
    reference = write_run(tmp_path, 3, 16, 5e-12, 1e-3)
    path = tmp_path / spur.TABLE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-2000]) + "\n")
    with pytest.raises(measure.MeasureError):
        spur.measure_run(tmp_path, PARAMETERS, reference, 16, 1.2)


def test_missing_feedback_edge_fails(tmp_path):
    reference = write_run(tmp_path, 3, 16, 0, 1e-3, [5e-12] * 18)
    with pytest.raises(measure.MeasureError, match="no feedback edge"):
        spur.measure_run(tmp_path, PARAMETERS, reference, 16, 1.2)


def test_steady_but_far_from_lock_fails(tmp_path):
    reference = write_run(tmp_path, 3, 16, 150e-12, 1e-3)
    with pytest.raises(measure.MeasureError, match="not in lock"):
        spur.measure_run(tmp_path, PARAMETERS, reference, 16, 1.2)
