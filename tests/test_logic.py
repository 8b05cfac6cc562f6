"""Tests of the logic bench's parsing and measurement code."""

import pytest

from menflat import logic

PERIOD = 1 / 155.52e6


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_figures_known_answer():
    figures = logic.parse_figures("case x\nband = 8\ncal_fail = 0\nend_s = 1.2e-05\n")
    assert figures == {"band": 8.0, "cal_fail": 0.0, "end_s": 1.2e-05}


@pytest.mark.parametrize("line", ["band = eight", "lock = nan", "= 3", "band = 1 2"])
def test_figures_garbled_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.parse_figures(line)


def test_parameters_known_answer(tmp_path):
    path = write(tmp_path, "p.txt", "# made here\ntank_hz 3 6 4.97e9\nfilter_r 0 0 8400\n")
    entries = logic.read_parameters(path)
    assert entries[("tank_hz", 3, 6)] == 4.97e9
    assert entries[("filter_r", 0, 0)] == 8400


@pytest.mark.parametrize("text", ["tank_hz 3 6 4.97e9\n", "# header\ntank_hz 3 x 4.97e9\n",
                                  "# header\nfilter_r 0 0\n", "# header\nfilter_r 0 0 inf\n"])
def test_parameters_garbled_fail(tmp_path, text):
    with pytest.raises(logic.LogicError):
        logic.read_parameters(write(tmp_path, "p.txt", text))


def test_parameters_missing_file_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_parameters(tmp_path / "none.txt")


def test_nominal_search_bands():
    entries = logic.read_parameters(logic.NOMINAL)
    assert logic.search_band(entries, 155.52e6) == 8
    assert logic.search_band(entries, 156.25e6) == 7


def test_tank_shift_and_scale():
    entries = logic.read_parameters(logic.NOMINAL)
    shifted = logic.adjust_tank(entries, 155.52e6, shift_code=15, shift_hz=40e6)
    assert logic.tank_at(shifted, 15) == pytest.approx(32 * 155.52e6 + 40e6)
    assert logic.tank_at(shifted, 14) == pytest.approx(32 * 155.52e6 + 80e6)
    scaled = logic.adjust_tank(entries, 155.52e6, scale=0.92)
    assert logic.tank_at(scaled, 0) == pytest.approx(0.92 * 5.29e9)


def errors_decaying(start, settle, count=400):
    """Phase errors every period from start: 200 ps until settle, then 1 ps."""
    return [(start + n * PERIOD, 200e-12 if start + n * PERIOD < settle else 1e-12) for n in range(count)]


def test_settle_time_error_last():
    errors = errors_decaying(0.0, 1.5e-6)
    lock = [(0.0, 0), (1.0e-6, 1)]
    time = logic.settle_time(errors, lock, 0.0, 3e-6)
    assert time == pytest.approx(1.5e-6, abs=PERIOD)


def test_settle_time_lock_last():
    errors = errors_decaying(0.0, 1.0e-6)
    lock = [(0.0, 0), (1.5e-6, 1)]
    assert logic.settle_time(errors, lock, 0.0, 3e-6) == pytest.approx(1.5e-6)


def test_settle_time_counts_from_start():
    errors = errors_decaying(0.0, 1.0e-6)
    lock = [(1.2e-6, 1)]
    assert logic.settle_time(errors, lock, 0.2e-6, 3e-6) == pytest.approx(1.0e-6)


def test_settle_time_lock_dropped_fails():
    errors = errors_decaying(0.0, 1.0e-6)
    with pytest.raises(logic.LogicError):
        logic.settle_time(errors, [(1.2e-6, 1), (2.0e-6, 0)], 0.0, 3e-6)


def test_settle_time_unsettled_fails():
    errors = errors_decaying(0.0, 1.0e-6)[:10]
    with pytest.raises(logic.LogicError):
        logic.settle_time(errors, [(1.2e-6, 1)], 0.0, 3e-6)


def test_events_known_answer(tmp_path):
    text = (f"period {PERIOD:.6e}\nenable 5e-08\nref 6.43e-09\nmissing 1e-06\n"
            f"en_cp 1.00964e-06 0\nen_cp 3.1e-06 1\nband 2e-06 9\nfb 3.2e-06\nreturn 3.0e-06\n")
    events = logic.parse_events(write(tmp_path, "events.txt", text))
    assert logic.detect_periods(events) == pytest.approx(1.5, abs=0.01)
    assert logic.codes_changed(events, events["missing"]) == 1
    assert logic.release_offset(events) == pytest.approx(0.2e-6 - PERIOD)


def test_events_garbled_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.parse_events(write(tmp_path, "events.txt", f"period {PERIOD}\nlock 1e-6\n"))
    with pytest.raises(logic.LogicError):
        logic.parse_events(write(tmp_path, "events.txt", "lock 1e-6 1\n"))


def test_detect_without_loss_fails(tmp_path):
    events = logic.parse_events(write(tmp_path, "events.txt", f"period {PERIOD}\nen_cp 1e-6 0\n"))
    with pytest.raises(logic.LogicError):
        logic.detect_periods(events)


def test_unknown_scenario_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_model(logic.NOMINAL, "warm_start", tmp_path)


def test_case_without_equals_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_case(write(tmp_path, "case.txt", "fref 155.52e6\n"))


def test_release_edges_known_answer(tmp_path):
    text = (f"period {PERIOD:.6e}\nreturn 3.0e-06\nhold 1.2e-06 1\nhold 3.0001e-06 0\n"
            f"en_cp 1.1e-06 0\nen_cp {3.0e-06 + PERIOD + 1e-12:.6e} 1\n")
    events = logic.parse_events(write(tmp_path, "events.txt", text))
    released, enabled = logic.release_edges(events)
    assert released == pytest.approx(0.0, abs=0.02)
    assert enabled == pytest.approx(1.0, abs=0.01)


def test_case_unknown_setting_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_case(write(tmp_path, "case.txt", "fref = 155.52e6\nexpect_lok = 1\n"), tmp_path / "run")


def test_count_error_known_answer():
    entries = logic.read_parameters(logic.NOMINAL)
    exact = 16 * logic.tank_at(entries, 8) / 155.52e6
    assert logic.count_error([(8, round(exact))], entries, 155.52e6) == pytest.approx(abs(round(exact) - exact))
    assert logic.count_error([(8, 511), (12, 480)], entries, 155.52e6) > 10
    assert logic.count_error([(12, 480), (8, 511)], entries, 155.52e6) > 10
    with pytest.raises(logic.LogicError):
        logic.count_error([], entries, 155.52e6)


def tiny_program(tmp_path, body):
    """A one-module Icarus program that prints the given lines."""
    import subprocess
    source = tmp_path / "tiny.sv"
    source.write_text("`timescale 1ns / 1ps\nmodule tiny;\n  initial begin\n" +
                      "".join(f'    $display("{line}");\n' for line in body) + "    $finish;\n  end\nendmodule\n")
    program = tmp_path / "tiny.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(source)], check=True)
    return program


def test_simulate_known_answer(tmp_path):
    program = tiny_program(tmp_path, ["band = 8", "end_s = 1.000000e-06"])
    figures, assertions, _ = logic.simulate(program, tmp_path, {}, stop_us=1.0)
    assert figures["band"] == 8 and assertions == []


def test_simulate_short_run_fails(tmp_path):
    program = tiny_program(tmp_path, ["band = 8"])
    with pytest.raises(logic.LogicError):
        logic.simulate(program, tmp_path, {}, stop_us=1.0)
    program = tiny_program(tmp_path, ["band = 8", "end_s = 5.000000e-07"])
    with pytest.raises(logic.LogicError):
        logic.simulate(program, tmp_path, {}, stop_us=1.0)


def test_simulate_model_error_fails(tmp_path):
    program = tiny_program(tmp_path, ["model error: tank_hz 3 6 missing", "end_s = 1.000000e-06"])
    with pytest.raises(logic.LogicError):
        logic.simulate(program, tmp_path, {}, stop_us=1.0)


def test_simulate_reports_assertions(tmp_path):
    program = tiny_program(tmp_path, ["assertion failed: lock rose with 30 ps", "end_s = 1.000000e-06"])
    _, assertions, _ = logic.simulate(program, tmp_path, {}, stop_us=1.0)
    assert len(assertions) == 1


def test_events_dropped_and_windows(tmp_path):
    text = (f"period {PERIOD:.6e}\nwindow 1.3e-06 8 3 0\ndropped 1.7e-06\nwindow 2.2e-06 8 3 0\n"
            f"window 3.1e-06 12 2 0\n")
    events = logic.parse_events(write(tmp_path, "events.txt", text))
    assert events["dropped"] == [1.7e-06]
    assert events["windows"][1] == (2.2e-06, 8, 3, 0)
    assert logic.step_reruns(events["windows"]) == 1


@pytest.mark.parametrize("line", ["window 1.3e-06 8 3\n", "window 1.3e-06 8 x 0\n", "dropped\n"])
def test_events_garbled_window_fails(tmp_path, line):
    with pytest.raises(logic.LogicError):
        logic.parse_events(write(tmp_path, "events.txt", f"period {PERIOD}\n{line}"))


def test_step_reruns_known_answer():
    search = [(0, 8, 3, 0), (1, 12, 2, 0), (2, 10, 1, 0), (3, 9, 0, 0), (4, 8, 0, 1)]
    assert logic.step_reruns(search) == 0
    assert logic.step_reruns(search[:4] + [(3.5, 9, 0, 0)] + search[4:]) == 1
    assert logic.step_reruns(search + [(5, 8, 0, 1)]) == 1
    assert logic.step_reruns(search + search) == 0
    assert logic.step_reruns([]) == 0


def test_workers_from_environment(monkeypatch):
    monkeypatch.setenv("MENFLAT_WORKERS", "3")
    assert logic.workers_wanted() == 3
    monkeypatch.delenv("MENFLAT_WORKERS")
    monkeypatch.setenv("MENFLAT_CORES", "5")
    assert logic.workers_wanted() == 5
    monkeypatch.setenv("MENFLAT_WORKERS", "two")
    with pytest.raises(logic.LogicError):
        logic.workers_wanted()


def test_case_report_collects_failure(tmp_path):
    lines, problems, reason = logic.case_report(write(tmp_path, "case.txt", "fref = 155.52e6\nexpect_lok = 1\n"),
                                                tmp_path / "run")
    assert lines == [] and len(problems) == 1 and problems[0].startswith("could not run") and reason is None


def test_events_flags_and_extra(tmp_path):
    text = (f"period {PERIOD:.6e}\ngap 4.0e-07 rise\ngap 4.1e-07 fall\nshort 9.0e-07\nwindow 1.3e-06 8 3 0\n"
            f"extra 1.7e-06 3e-10\ngap 2.0e-06 rise\nshort 2.1e-06\n")
    events = logic.parse_events(write(tmp_path, "events.txt", text))
    assert events["extra"] == [(1.7e-06, 3e-10)]
    assert logic.flags_before_window(events, "gaps") == 2
    assert logic.flags_before_window(events, "shorts") == 1
    late = logic.parse_events(write(tmp_path, "late.txt", f"period {PERIOD:.6e}\nwindow 1.3e-06 8 3 0\ngap 1.4e-06 fall\n"))
    assert logic.flags_before_window(late, "gaps") == 0


@pytest.mark.parametrize("line", ["gap 4.0e-07\n", "gap 4.0e-07 both\n", "extra 1.7e-06\n", "short x\n"])
def test_events_garbled_flag_fails(tmp_path, line):
    with pytest.raises(logic.LogicError):
        logic.parse_events(write(tmp_path, "events.txt", f"period {PERIOD}\n{line}"))


def test_flags_without_window_fail(tmp_path):
    events = logic.parse_events(write(tmp_path, "events.txt", f"period {PERIOD:.6e}\ngap 4.0e-07 rise\n"))
    with pytest.raises(logic.LogicError):
        logic.flags_before_window(events, "gaps")


def test_drop_spacing_known_answer(tmp_path):
    text = f"period {PERIOD:.6e}\ndropped 1.0e-06\ndropped {1.0e-06 + 2 * PERIOD:.9e}\n"
    events = logic.parse_events(write(tmp_path, "events.txt", text))
    assert logic.drop_spacing(events) == [pytest.approx(2.0, abs=1e-3)]


def test_lock_rise_errors_known_answer(tmp_path):
    text = (f"period {PERIOD:.6e}\nerror 1.0e-06 -3.0e-11\nerror 1.1e-06 1.2e-11\nlock 1.15e-06 1\n"
            f"error 1.2e-06 5.0e-12\nlock 1.3e-06 0\nerror 1.4e-06 -8.0e-12\nlock 1.45e-06 1\n")
    events = logic.parse_events(write(tmp_path, "events.txt", text))
    assert logic.lock_rise_errors(events) == [pytest.approx(1.2e-11), pytest.approx(-8.0e-12)]
    assert logic.lock_rise(events["changes"]["lock"]) == pytest.approx(1.45e-06)


def test_lock_rise_without_comparison_fails(tmp_path):
    events = logic.parse_events(write(tmp_path, "events.txt", f"period {PERIOD:.6e}\nlock 1.0e-06 1\n"))
    with pytest.raises(logic.LogicError):
        logic.lock_rise_errors(events)
    with pytest.raises(logic.LogicError):
        logic.lock_rise([(1.0e-06, 1), (2.0e-06, 0)])


def test_jitter_summary_known_answer():
    runs = [{"band": 8, "lock": 1, "rise_errors": [12e-12], "reruns": 0},
            {"band": 8, "lock": 1, "rise_errors": [-25e-12], "reruns": 1},
            {"band": 9, "lock": 0, "rise_errors": [], "reruns": 0}]
    summary = logic.jitter_summary(runs, 8)
    assert summary["worst_ps"] == pytest.approx(25.0)
    assert summary["rms_ps"] == pytest.approx(((144 + 625) / 2) ** 0.5)
    assert (summary["runs"], summary["rises"], summary["over"]) == (3, 2, 1)
    assert (summary["off_band"], summary["unlocked"], summary["reruns"]) == (1, 1, 1)
    with pytest.raises(logic.LogicError):
        logic.jitter_summary([], 8)
    with pytest.raises(logic.LogicError):
        logic.jitter_summary(runs[2:], 8)


def test_tally_known_misses():
    reports = [("clean", ([], [], None)), ("broken", ([], ["band 9, expected 8", "no lock"], None)),
               ("listed", ([], ["assertion failed"], "reason")), ("listed_passing", ([], [], "reason"))]
    failures, missed, listed = logic.tally(reports)
    assert failures == 3
    assert missed == ["broken", "listed_passing"]
    assert listed == ["listed"]


def test_listed_case_that_cannot_run_fails(tmp_path):
    path = write(tmp_path, "case.txt", "fref = 155.52e6\nexpect_lok = 1\nknown_miss = reason\n")
    lines, problems, reason = logic.case_report(path, tmp_path / "run")
    assert reason is None and problems[0].startswith("could not run")
    failures, _, listed = logic.tally([("case", (lines, problems, reason))])
    assert failures == 1 and listed == []


def test_known_miss_without_reason_fails(tmp_path):
    path = write(tmp_path, "case.txt", "fref = 155.52e6\nknown_miss =\n")
    _, problems, reason = logic.case_report(path, tmp_path / "run")
    assert reason is None and "needs a reason" in problems[0]


def test_search_windows_pair_the_edges_and_skip_the_reset_level(tmp_path):
    text = (f"period {PERIOD:.6e}\ntap_window 0 0\nen_bias 4.5e-08 1\ntap_window 1.3e-06 1\nwindow 1.3e-06 8 3 0\n"
            f"tap_window 2.1e-06 0\ntap_window 2.3e-06 1\nwindow 2.3e-06 12 2 0\ntap_window 3.1e-06 0\n")
    events = logic.parse_events(write(tmp_path, "events.txt", text))
    assert logic.search_windows(events) == [(1.3e-06, 2.1e-06, 8), (2.3e-06, 3.1e-06, 12)]
    assert logic.first_rise(events, "en_bias") == pytest.approx(4.5e-08)


def test_search_windows_keep_a_last_window_open_at_the_end(tmp_path):
    text = (f"period {PERIOD:.6e}\ntap_window 1.3e-06 1\nwindow 1.3e-06 8 3 0\ntap_window 2.1e-06 0\n"
            f"tap_window 2.3e-06 1\nwindow 2.3e-06 12 2 0\n")
    events = logic.parse_events(write(tmp_path, "events.txt", text))
    assert logic.search_windows(events) == [(1.3e-06, 2.1e-06, 8), (2.3e-06, None, 12)]


@pytest.mark.parametrize("lines", ["tap_window 1.3e-06 1\ntap_window 2.1e-06 0\ntap_window 2.2e-06 0\n"
                                   "window 1.3e-06 8 3 0\n",
                                   "tap_window 1.3e-06 1\ntap_window 2.1e-06 0\n",
                                   "tap_window 1.3e-06 1\nwindow 1.4e-06 8 3 0\ntap_window 2.1e-06 0\n"])
def test_search_windows_that_do_not_pair_fail(tmp_path, lines):
    events = logic.parse_events(write(tmp_path, "events.txt", f"period {PERIOD:.6e}\n{lines}"))
    with pytest.raises(logic.LogicError):
        logic.search_windows(events)


def test_first_rise_of_a_pin_that_never_rose_fails(tmp_path):
    events = logic.parse_events(write(tmp_path, "events.txt", f"period {PERIOD:.6e}\nen_bias 0 0\n"))
    with pytest.raises(logic.LogicError, match="never rose"):
        logic.first_rise(events, "en_bias")
