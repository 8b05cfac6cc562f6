"""Logic flow bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from menflat import slots, timing

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "flow" / "menflat_logic.sdc"
RUN = ROOT / "flow" / "run.sh"
DESIGN = Path("ihp-sg13g2") / "menflat_logic" / "base"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = 0.05
RC_SCALE = {"slow": 1.11, "fast": 0.89}
FLOW_SECONDS = 3600
STA_SECONDS = 600

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack\s+\((MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^\s*violation type:\s*\S")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
# Pin, limit, value and slack; OpenSTA leaves the slack of a fanout row blank.
LIMIT_ROW = re.compile(r"^\s*\S+\s+(-?\d+(?:\.\d+)?\s+){2,3}\(VIOLATED\)\s*$")
CORE_AREA = re.compile(r"\[INFO IFP-0102\]\s+Core area:\s+(\d+(?:\.\d+)?)\s+um\^2\s*$")


class FlowError(RuntimeError):
    pass


# report parsers

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read the {what}: {error}") from None


def worst_slack(text, what):
    """Least slack in an OpenSTA report_checks report, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"{what}: unparsed slack line {line!r}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{what}: slack {value} disagrees with its flag in {line!r}")
        slacks.append(value)
    if "No paths found" in text or not slacks:
        raise FlowError(f"{what}: no path found")
    return min(slacks)


def worst_of(slacks):
    """The corner and value of the least slack in {corner: ns}."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda name: (slacks[name], name))
    return corner, slacks[corner]


def route_violations(report, log):
    """Violations left by the detailed router, from its report and its log's last count."""
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.search, log.splitlines()) if match]
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    entries = sum(1 for line in report.splitlines() if VIOLATION.match(line))
    if "violation type" in report and not entries:
        raise FlowError("the detailed router's report could not be parsed")
    if entries != counts[-1]:
        raise FlowError(f"the detailed router's report lists {entries} violations and its log {counts[-1]}")
    return entries


def electrical_violations(text):
    """Pins over Liberty's or the SDC's slew, capacitance or fanout limit in report_check_types -violators."""
    count = 0
    for line in text.splitlines():
        if "VIOLATED" not in line:
            continue
        if not LIMIT_ROW.match(line):
            raise FlowError(f"electrical report: unparsed line {line!r}")
        count += 1
    return count


def core_area(log):
    """Core area in um^2 from the floorplan log."""
    areas = [float(match.group(1)) for match in map(CORE_AREA.search, log.splitlines()) if match]
    if len(areas) != 1:
        raise FlowError(f"the floorplan log gives {len(areas)} core areas, not one")
    if not areas[0] > 0:
        raise FlowError("the floorplan log gives a core area of zero")
    return areas[0]


# flow and timing

def run_flow(work):
    print(f"flow: stock ORFS flow into {work}", flush=True)
    started = time.time()
    try:
        # One core slot: the flow's steps run one after another on a single thread.
        with slots.slot():
            result = subprocess.run([str(RUN), str(work)], cwd=ROOT, timeout=FLOW_SECONDS,
                                    env=dict(os.environ, NUM_CORES="1"))
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow ran past {FLOW_SECONDS} s") from None
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}), log {work / 'flow.log'}")
    print(f"flow: finished in {(time.time() - started) / 60:.1f} min", flush=True)


def sta_script(corner, results, reports):
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    scale = RC_SCALE[corner]
    spef = reports / f"{corner}.spef"
    return f"""\
read_liberty {platform / 'lib' / LIBERTY[corner]}
read_db {results / '6_final.odb'}

# extract afresh, with the corner's wiring spread
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {platform / 'rcx_patterns.rules'}
adjust_rc -res_factor {scale} -cc_factor {scale} -gndc_factor {scale}
write_spef {spef}
read_spef {spef}

# constraints as built, then the derate on top
set ::clock_tree_built 1
source {SDC}
set_propagated_clock [all_clocks]
set_timing_derate -early {1 - DERATE}
set_timing_derate -late {1 + DERATE}

report_checks -path_delay max -group_path_count 3 -digits 3 > {reports / f'setup_{corner}.rpt'}
report_checks -path_delay min -group_path_count 3 -digits 3 > {reports / f'hold_{corner}.rpt'}
report_check_types -max_slew -max_capacitance -max_fanout -violators > {reports / f'electrical_{corner}.rpt'}
puts "menflat sta done"
"""


def time_corner(corner, results, reports):
    script = reports / f"sta_{corner}.tcl"
    script.write_text(sta_script(corner, results, reports))
    log = reports / f"sta_{corner}.log"
    print(f"sta: {corner} corner", flush=True)
    try:
        with open(log, "w") as output:
            result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                                    cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, timeout=STA_SECONDS)
    except FileNotFoundError:
        raise FlowError("openroad is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA at {corner} ran past {STA_SECONDS} s") from None
    text = read_text(log, f"STA log at {corner}")
    if result.returncode != 0 or "menflat sta done" not in text or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"OpenSTA at {corner} stopped, log {log}")
    setup = worst_slack(read_text(reports / f"setup_{corner}.rpt", f"setup report at {corner}"), f"setup at {corner}")
    hold = worst_slack(read_text(reports / f"hold_{corner}.rpt", f"hold report at {corner}"), f"hold at {corner}")
    electrical = electrical_violations(read_text(reports / f"electrical_{corner}.rpt", f"electrical report at {corner}"))
    print(f"  setup {setup:.3f} ns, hold {hold:.3f} ns, {electrical} electrical violations", flush=True)
    return setup, hold, electrical


def measure(work):
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    if not (results / "6_final.odb").is_file():
        raise FlowError("the flow wrote no 6_final.odb")
    timing = work / "timing"
    timing.mkdir(exist_ok=True)

    setups, holds, electrical = {}, {}, {}
    for corner in CORNERS:
        setups[corner], holds[corner], electrical[corner] = time_corner(corner, results, timing)

    violations = route_violations(read_text(reports / "5_route_drc.rpt", "detailed router's report"),
                                  read_text(logs / "5_2_route.log", "detailed router's log"))
    area = core_area(read_text(logs / "2_1_floorplan.log", "floorplan log"))
    return setups, holds, max(electrical.values()), violations, area


def main(argv=None):
    timing.report("flow")
    slots.bench_level("flow")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--measure-only", action="store_true", help="time an existing run")
    args = parser.parse_args(argv)
    work = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow")
    work = work.resolve()
    started = time.time()
    try:
        if not args.measure_only:
            run_flow(work)
        setups, holds, electrical, violations, area = measure(work)
        setup_corner, setup = worst_of(setups)
        hold_corner, hold = worst_of(holds)
    except FlowError as error:
        print(f"flow: FAIL {error}", flush=True)
        return 1
    for value in (setup, hold, area):
        if not math.isfinite(value):
            print("flow: FAIL a figure is not finite", flush=True)
            return 1
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"electrical_violations = {electrical}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
