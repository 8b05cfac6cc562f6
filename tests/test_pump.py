"""Pump mismatch measurement against known answers"""

import pytest

from menflat import pump


def write_sweep(path, currents, tunes=pump.TUNES):
    lines = ["v-sweep tune current"]
    lines += [f"{tune:.6e} {tune:.6e} {current:.6e}" for tune, current in zip(tunes, currents)]
    path.write_text("\n".join(lines) + "\n")


def write_folder(folder, up, down):
    for code in pump.CODES:
        write_sweep(folder / f"pump_up_code{code}", up[code])
        write_sweep(folder / f"pump_down_code{code}", [-value for value in down[code]])


def test_known_mismatch():
    # 410 against 390 uA is 20 over a mean of 400: 5%
    assert pump.mismatch_pct([410e-6], [390e-6]) == pytest.approx([5.0], rel=1e-9)


def test_mismatch_is_not_halved_or_doubled():
    value = pump.mismatch_pct([404e-6], [396e-6])[0]
    assert 1.9 < value < 2.1


def test_mismatch_is_the_same_in_both_directions():
    assert pump.mismatch_pct([390e-6], [410e-6]) == pump.mismatch_pct([410e-6], [390e-6])


def test_worst_picks_the_largest_in_either_order():
    tunes = pump.TUNES[:2]
    small = (tunes, [400e-6, 400e-6], [399e-6, 401e-6])
    large = (tunes, [400e-6, 400e-6], [400e-6, 380e-6])
    assert pump.worst({0: small, 1: large})[1:] == (1, tunes[1])
    assert pump.worst({0: large, 1: small})[1:] == (0, tunes[1])
    assert pump.worst({0: small, 1: large})[0] == pytest.approx(200 * 20 / 780)


def test_worst_finds_the_first_tune_too():
    tunes = pump.TUNES[:3]
    table = {2: (tunes, [500e-6, 400e-6, 400e-6], [400e-6, 401e-6, 402e-6])}
    value, code, tune = pump.worst(table)
    assert (code, tune) == (2, tunes[0])
    assert value == pytest.approx(200 * 100 / 900)


def test_negative_or_zero_current_fails():
    with pytest.raises(pump.PumpError):
        pump.mismatch_pct([400e-6], [-400e-6])
    with pytest.raises(pump.PumpError):
        pump.mismatch_pct([0.0], [400e-6])


def test_unequal_lengths_fail():
    with pytest.raises(pump.PumpError):
        pump.mismatch_pct([400e-6, 400e-6], [400e-6])
    with pytest.raises(pump.PumpError):
        pump.mismatch_pct([], [])


def test_empty_table_fails():
    with pytest.raises(pump.PumpError):
        pump.worst({})


def test_folder_reads_signs_and_codes(tmp_path):
    up = {code: [400e-6 + 10e-6 * code] * 13 for code in pump.CODES}
    down = {code: [400e-6] * 13 for code in pump.CODES}
    down[1][12] = 380e-6
    print(f"writing synthetic sweeps to {tmp_path}")
    write_folder(tmp_path, up, down)
    table = pump.measure(tmp_path)
    assert table[3][1][0] == pytest.approx(430e-6)
    assert table[1][2][12] == pytest.approx(380e-6)
    value, code, tune = pump.worst(table)
    assert (code, tune) == (1, 0.9)
    assert value == pytest.approx(200 * 30 / 790)


def test_missing_sweep_fails(tmp_path):
    up = {code: [400e-6] * 13 for code in pump.CODES}
    write_folder(tmp_path, up, up)
    (tmp_path / "pump_down_code2").unlink()
    with pytest.raises(pump.PumpError, match="missing"):
        pump.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "sweep"
    write_sweep(path, [400e-6] * 13)
    text = path.read_text().splitlines()
    text[5] = "3.5e-01 3.5e-01 nan?"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(pump.PumpError):
        pump.read_sweep(path)


def test_cut_sweep_fails(tmp_path):
    path = tmp_path / "sweep"
    write_sweep(path, [400e-6] * 12, tunes=pump.TUNES[:12])
    with pytest.raises(pump.PumpError, match="tune points"):
        pump.read_sweep(path)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "sweep"
    write_sweep(path, [400e-6] * 13)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(pump.PumpError, match="header"):
        pump.read_sweep(path)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "sweep"
    write_sweep(path, [400e-6] * 12 + [float("inf")])
    with pytest.raises(pump.PumpError):
        pump.read_sweep(path)
