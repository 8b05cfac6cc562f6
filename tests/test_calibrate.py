"""Calibration deck and run times in its units"""

import pytest

from menflat import calibrate, spice


def bench(folder, cpu, wall=3.0):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"bench_wall_minutes = {wall}\nbench_cpu_minutes = {cpu}\n")


def test_deck_cpu_read_from_the_log(tmp_path):
    print("the deck's CPU time is the one that spice.run wrote")
    log = tmp_path / "tank_code08.log"
    log.write_text(f"Total elapsed time: 99 seconds.\n{spice.CPU_NOTE} 42.50\n")
    assert calibrate.deck_cpu(log) == 42.5


@pytest.mark.parametrize("text", ["Total elapsed time: 99 seconds.\n", f"{spice.CPU_NOTE} fast\n",
                                  f"{spice.CPU_NOTE} 0.00\n", f"{spice.CPU_NOTE} 1\n{spice.CPU_NOTE} 2\n"])
def test_missing_or_garbled_deck_cpu_fails(tmp_path, text):
    print("a log without one readable CPU time fails")
    log = tmp_path / "tank_code08.log"
    log.write_text(text)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.deck_cpu(log)


def test_summary_round_trip_and_garbled(tmp_path):
    print("the summary gives CPU then wall, and a summary without both fails")
    path = tmp_path / "calibration.txt"
    path.write_text("calibration_cpu_seconds = 80.5\ncalibration_wall_seconds = 95\n")
    assert calibrate.read_summary(path) == (80.5, 95.0)
    path.write_text("calibration_wall_seconds = 95\n")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.read_summary(path)
    path.write_text("calibration_cpu_seconds = x\ncalibration_wall_seconds = 95\n")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.read_summary(path)


def test_report_in_decks(tmp_path, monkeypatch):
    print("CPU minutes turn into decks of the machine's own deck time, faults included")
    monkeypatch.setattr(calibrate, "REFERENCE_SECONDS", 60.0)
    run = tmp_path / "signoff"
    bench(run / "menflat/spec/tuning/typical", 10.0)
    bench(run / "menflat/spec/tuning/slow", 20.0)
    bench(run / "menflat/faults/some_fault/run/spec/model/fast", 6.0)
    bench(run / "bank/spec/bank/typical", 4.0)
    lines, used, budget = calibrate.report(run, 30.0)
    # 40 CPU-minutes at 30 s a deck, against 300 minutes at 60 s a deck
    assert used == pytest.approx(80.0)
    assert budget == pytest.approx(300.0)
    assert "menflat tuning slow: wall 3.0 min, CPU 20.0 min, 40.0 decks" in lines
    assert "menflat fault some_fault model fast: wall 3.0 min, CPU 6.0 min, 12.0 decks" in lines
    assert "spec runs 34 CPU-minutes, faults' reruns 6, 40 in all" in lines


def test_report_without_runs_fails(tmp_path):
    print("a run folder with no configuration fails")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.report(tmp_path, 30.0)


def test_frozen_deck_holds_every_cell(tmp_path):
    print("the frozen deck holds every cell it uses and one corner-header line")
    if not all((spice.NETLIST_DIR / f"{cell}.spice").exists() for cell in spice.CELLS):
        pytest.fail("run make netlist first")
    deck = tmp_path / "deck.spice"
    calibrate.write(deck, commit="abc1234")
    text = deck.read_text()
    assert text.count(calibrate.HEADER) == 1
    assert "at commit abc1234" in text.splitlines()[1]
    for cell in ("vco", "bank", "cmldiv", "tspc", "ldo", "bias", "lpf", "cp", "coil", "wells"):
        assert f".subckt {cell} " in text.lower()
    assert "vband3 band3_drive 0 {vdd}" in text and "wrdata calibration_table.txt" in text
    assert ".include" not in text and "sch_path" not in text


def test_deck_without_header_line_fails(tmp_path):
    print("a deck that lost its corner-header line fails before it runs")
    deck = tmp_path / "deck.spice"
    deck.write_text("* broken\n.end\n")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.run(tmp_path / "run", deck)


def test_median_of_the_copies(tmp_path, monkeypatch):
    print("the deck's figure is the median of its copies, in either order, and the summary reads back")
    deck = tmp_path / "deck.spice"
    deck.write_text(f"* deck\n{calibrate.HEADER}\n.end\n")
    for order in ((90.0, 60.0, 70.0), (60.0, 70.0, 90.0)):
        times = iter(order)
        monkeypatch.setattr(calibrate, "run_once", lambda text, folder: (next(times), 5.1e9))
        cpu, _, runs = calibrate.run(tmp_path / "run", deck)
        assert cpu == 70.0 and runs == list(order)
        assert calibrate.read_summary(tmp_path / "run" / "calibration.txt")[0] == 70.0
