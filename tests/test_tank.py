"""Tank deck checks"""

import numpy as np
import pytest

from menflat import measure, tank


def test_tune_error_reads_the_window_mean():
    time = np.linspace(0, 4e-9, 4001)
    ripple = 0.05 * np.sin(2 * np.pi * 10e9 * time)
    tune = 0.6 + 1.5e-3 * (time > 2e-9) + ripple
    early = tank.Point(0.6, 0.5e-9, 1.5e-9, False)
    late = tank.Point(0.6, 2.5e-9, 3.5e-9, False)
    assert tank.tune_error(time, tune, early) == pytest.approx(0.0, abs=2e-5)
    assert tank.tune_error(time, tune, late) == pytest.approx(1.5e-3, abs=2e-5)


def test_tune_error_sign_does_not_matter():
    time = np.linspace(0, 2e-9, 2001)
    point = tank.Point(0.6, 0.5e-9, 1.5e-9, False)
    assert tank.tune_error(time, np.full_like(time, 0.599), point) == pytest.approx(1e-3, rel=1e-6)
    assert tank.tune_error(time, np.full_like(time, 0.601), point) == pytest.approx(1e-3, rel=1e-6)


def test_tune_error_over_the_limit_fails():
    time = np.linspace(0, 2e-9, 2001)
    point = tank.Point(0.3, 0.5e-9, 1.5e-9, False)
    with pytest.raises(measure.MeasureError):
        tank.tune_error(time, np.full_like(time, 0.3 + 2 * tank.TUNE_ERROR), point)


def test_tune_error_without_samples_fails():
    time = np.linspace(0, 1e-9, 1001)
    point = tank.Point(0.3, 2e-9, 3e-9, False)
    with pytest.raises(measure.MeasureError):
        tank.tune_error(time, np.full_like(time, 0.3), point)
    with pytest.raises(measure.MeasureError):
        tank.tune_error(time, np.full_like(time, np.nan), tank.Point(0.3, 0.2e-9, 0.8e-9, False))


def test_every_tank_deck_holds_filter_pump_and_wells():
    for text in (tank.BENCH, tank.TANK_HEAD + tank.TANK_CORE):
        assert "xlpf tune vreg lpf" in text
        assert "xcp 0 vdd 0 vdd 0 0 0 vdd icp vclamp tune vdd 0 cp" in text
        assert "rhold tune_drive xlpf.mid 1" in text
    assert "xwells outp outn 0 wells" in tank.TANK_CORE
    assert "xicp_load" not in tank.BENCH
