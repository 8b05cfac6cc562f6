"""Tests of the flow bench's report parsers."""

import pytest

from menflat import flow

PATH = """\
Startpoint: tap_counter.fall_count[1]$_DFFE_NN0P_
Endpoint: tap_counter.fall_count[9]$_DFFE_NN0P_
Path Group: tap
Path Type: max

            4.760   data required time
           -4.002   data arrival time
-----------------------------------------------------------
            {slack}   slack ({flag})

"""


def report(*slacks):
    return "".join(PATH.format(slack=f"{value:.3f}", flag="VIOLATED" if value < 0 else "MET") for value in slacks)


def test_worst_slack_known_answer():
    assert flow.worst_slack(report(0.758), "setup") == pytest.approx(0.758)


@pytest.mark.parametrize("slacks", [(1.5, -0.25, 0.3), (0.3, -0.25, 1.5)])
def test_worst_slack_takes_the_least_in_either_order(slacks):
    assert flow.worst_slack(report(*slacks), "setup") == pytest.approx(-0.25)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    report(0.5).replace("0.500   slack", "0.5x0   slack"),
    report(0.5).replace("(MET)", "(VIOLATED)"),
    report(-0.5).replace("(VIOLATED)", "(MET)"),
    "Startpoint: a\nEndpoint: b\n",
])
def test_worst_slack_garbled_or_missing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "setup")


@pytest.mark.parametrize("slacks, corner, value", [
    ({"slow": 0.76, "fast": 1.40}, "slow", 0.76),
    ({"slow": 1.40, "fast": 0.76}, "fast", 0.76),
    ({"fast": 0.27, "slow": -0.10}, "slow", -0.10),
])
def test_worst_of_names_the_corner(slacks, corner, value):
    assert flow.worst_of(slacks) == (corner, value)


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


ROUTER_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 59.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATIONS = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 40.1, 52.3 ) - ( 40.3, 52.5 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net7 PIN/VDD
	bbox = ( 12.0, 8.4 ) - ( 12.2, 8.6 ) on Layer Metal1
"""


def test_route_violations_clean():
    assert flow.route_violations("", ROUTER_LOG.format(last=0)) == 0


def test_route_violations_counted():
    assert flow.route_violations(VIOLATIONS, ROUTER_LOG.format(last=2)) == 2


@pytest.mark.parametrize("report, log", [
    ("", ROUTER_LOG.format(last=2)),
    (VIOLATIONS, ROUTER_LOG.format(last=0)),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
    ("violation type:\n", ROUTER_LOG.format(last=1)),
])
def test_route_violations_disagreeing_or_missing_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


FLOORPLAN = """\
[INFO IFP-0101] Core BBox: ( 17.760 18.900 ) ( 205.920 204.120 ) um
[INFO IFP-0102] Core area:                        34850.995 um^2
[INFO IFP-0103] Total instances area:             12435.898 um^2
"""


def test_core_area_known_answer():
    assert flow.core_area(FLOORPLAN) == pytest.approx(34850.995)


@pytest.mark.parametrize("text", [
    "",
    FLOORPLAN.replace("34850.995", "many"),
    FLOORPLAN.replace("34850.995", "0.000"),
    FLOORPLAN + FLOORPLAN,
])
def test_core_area_garbled_or_missing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.core_area(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "5_route_drc.rpt", "detailed router's report")


def test_measure_without_a_run_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.measure(tmp_path)


ELECTRICAL = """\
max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_clock/X                          8     16     -8 (VIOLATED)
_1023_/Y                                  8      9        (VIOLATED)

"""


def test_electrical_violations_counted():
    assert flow.electrical_violations(ELECTRICAL) == 2


def test_electrical_violations_clean():
    assert flow.electrical_violations("") == 0


@pytest.mark.parametrize("old, new", [("8     16     -8", "8"), ("8      9  ", "8      x  ")])
def test_electrical_violations_garbled_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(ELECTRICAL.replace(old, new))


def stub_flow(tmp_path, body):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return script


@pytest.mark.parametrize("body", ["exit 3", "mkdir -p \"$1\"", "kill -9 $$"])
def test_stopped_or_empty_flow_prints_no_figure(tmp_path, monkeypatch, capsys, body):
    monkeypatch.setattr(flow, "RUN", stub_flow(tmp_path, body))
    assert flow.main(["--out", str(tmp_path / "work")]) != 0
    printed = capsys.readouterr().out
    assert "FAIL" in printed
    assert "slack_ns =" not in printed and "route_violations =" not in printed and "core_area_um2 =" not in printed
