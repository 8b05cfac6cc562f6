"""Logic bench and model runner"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from menflat import slots, timing

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "model" / "params_nominal.txt"
CASES = ROOT / "tests" / "cases"

MODEL_FILES = ["menflat_params.sv", "supplies.sv", "tail.sv", "oscillator.sv", "dividers.sv", "pfd.sv", "pump.sv",
               "loop_filter.sv", "menflat_model.sv"]
RTL_FILES = ["synchronizer.sv", "window_counter.sv", "loss_detector.sv", "gap_detector.sv",
             "short_period_detector.sv", "menflat_logic.sv"]

LOCK_ERROR = 20e-12
KEEP_COUNT = 510
WALL_SECONDS = 900

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class LogicError(RuntimeError):
    pass


# parameter files

def read_parameters(path):
    """Entries of a parameter file as {(name, i, j): value}."""
    entries = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"cannot read parameter file: {error}") from None
    if not lines or not lines[0].startswith("#"):
        raise LogicError(f"{path}: a parameter file begins with a comment line")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            name, i, j, value = fields[0], int(fields[1]), int(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise LogicError(f"{path}:{number}: unreadable entry: {line!r}") from None
        if len(fields) != 4 or not math.isfinite(value):
            raise LogicError(f"{path}:{number}: unreadable entry: {line!r}")
        entries[(name, i, j)] = value
    return entries


def write_parameters(path, entries, header):
    lines = [f"# {line}" for line in header]
    lines += [f"{name} {i} {j} {value:.9e}" for (name, i, j), value in sorted(entries.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def tank_at(entries, code, tune=0.6):
    position = tune / 0.1
    index = min(int(position), 11)
    low, high = entries[("tank_hz", code, index)], entries[("tank_hz", code, index + 1)]
    return low + (position - index) * (high - low)


def search_band(entries, fref):
    """The band that the binary search picks when every count is exact: 16 f / fref counts a window."""
    band = 0
    for bit in (8, 4, 2, 1):
        if 16 * tank_at(entries, band | bit) / fref >= KEEP_COUNT:
            band |= bit
    return band


def adjust_tank(entries, fref, scale=1.0, shift_code=None, shift_hz=0.0):
    """Scale the tank table, or shift it so that one code sits shift_hz above 32 fref at 0.6 V."""
    entries = dict(entries)
    for key in [key for key in entries if key[0] == "tank_hz"]:
        entries[key] *= scale
    if shift_code is not None:
        offset = 32 * fref + shift_hz - tank_at(entries, shift_code)
        for key in [key for key in entries if key[0] == "tank_hz"]:
            entries[key] += offset
    return entries


# simulation

def compile_sources(folder, top):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if top == "reset_tb":
        sources = [ROOT / "model" / "reset_tb.sv"]
    else:
        sources = [ROOT / "model" / name for name in MODEL_FILES] + [ROOT / "model" / "menflat_tb.sv"]
    sources += [ROOT / "rtl" / name for name in RTL_FILES]
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise LogicError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return output


def parse_figures(text):
    """name = number lines of a run; a line with '=' that does not parse is an error."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicError(f"unparsed figure line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LogicError(f"unparsed figure line: {line!r}") from None
        if not math.isfinite(value):
            raise LogicError(f"figure is not a number: {line!r}")
        figures[match.group(1)] = value
    return figures


def simulate(program, folder, plusargs, stop_us=None):
    folder = Path(folder)
    command = ["vvp", "-n", str(Path(program).resolve())]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        with slots.slot():
            result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=WALL_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp ran past {WALL_SECONDS} s in {folder}") from None
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode} in {folder}")
    errors = [line for line in text.splitlines() if line.startswith("model error")]
    if errors:
        raise LogicError("; ".join(errors))
    figures = parse_figures(text)
    assertions = [line for line in text.splitlines() if line.startswith("assertion failed")]
    if stop_us is not None:
        if "end_s" not in figures:
            raise LogicError(f"the run in {folder} stopped before its end")
        if abs(figures["end_s"] - stop_us * 1e-6) > 1e-9:
            raise LogicError(f"the run in {folder} ended at {figures['end_s']:.4g} s, not at {stop_us} us")
    return figures, assertions, text


# event log

def parse_events(path):
    """The bench's event log: reference and fb edges, phase errors and pin changes."""
    events = {"ref": [], "fb": [], "error": [], "changes": {}, "period": None, "enable": None,
              "missing": None, "return": None, "step": None, "dropped": [], "windows": [], "extra": [],
              "gaps": [], "shorts": []}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            kind = fields[0]
            if kind == "period":
                events["period"] = float(fields[1])
            elif kind == "drift":
                events["drift"] = (float(fields[1]), float(fields[2]))
            elif kind in ("enable", "missing", "return"):
                events[kind] = float(fields[1])
            elif kind == "step":
                events["step"] = (float(fields[1]), float(fields[2]))
            elif kind in ("ref", "fb", "dropped"):
                events[kind].append(float(fields[1]))
            elif kind == "extra":
                events["extra"].append((float(fields[1]), float(fields[2])))
            elif kind == "gap":
                if fields[2] not in ("rise", "fall"):
                    raise ValueError(fields[2])
                events["gaps"].append((float(fields[1]), fields[2]))
            elif kind == "short":
                events["shorts"].append(float(fields[1]))
            elif kind == "window":
                events["windows"].append((float(fields[1]), int(fields[2]), int(fields[3]), int(fields[4])))
            elif kind == "error":
                events["error"].append((float(fields[1]), float(fields[2])))
            elif kind == "count":
                events["changes"].setdefault("count", []).append((int(fields[2]), int(fields[3])))
            else:
                events["changes"].setdefault(kind, []).append((float(fields[1]), int(fields[2])))
        except (IndexError, ValueError):
            raise LogicError(f"{path}:{number}: unreadable event: {line!r}") from None
    if events["period"] is None:
        raise LogicError(f"{path}: no reference period")
    return events


def final_error(errors, count=16):
    if len(errors) < count:
        raise LogicError(f"only {len(errors)} phase comparisons, too few for a final value")
    tail = [error for _, error in errors[-count:]]
    return sum(tail) / count


def lock_rise(lock_changes):
    """The rise of lock after which it stays high to the end of the run."""
    level, rise = 0, None
    for when, value in sorted(lock_changes):
        if value and not level:
            rise = when
        elif not value:
            rise = None
        level = value
    if not level or rise is None:
        raise LogicError("lock is not high at the end of the run")
    return rise


def settle_time(errors, lock_changes, start, end, limit=LOCK_ERROR):
    """Time after start from which lock stays high and the phase error stays within limit of its final value."""
    final = final_error(errors)
    rise = lock_rise(lock_changes)
    last_bad = start
    for when, error in errors:
        if when > start and abs(error - final) > limit:
            last_bad = when
    if last_bad > end:
        raise LogicError("the phase error is not settled at the end of the run")
    return max(rise, last_bad) - start


def detect_periods(events):
    """From the missing reference edge to en_cp falling, in reference periods."""
    missing = events["missing"]
    if missing is None:
        raise LogicError("no missing reference edge in the run")
    falls = [when for when, value in events["changes"].get("en_cp", []) if not value and when >= missing]
    if not falls:
        raise LogicError("en_cp never fell after the missing edge")
    return (falls[0] - missing) / events["period"]


def step_reruns(windows):
    """Search windows that repeat the step before them: the same bit, both in the search or both the final count."""
    reruns = 0
    for before, after in zip(windows, windows[1:]):
        if before[2:] == after[2:]:
            reruns += 1
    return reruns


def flags_before_window(events, kind):
    """Gap or short-period flags raised before the first search window opened."""
    if not events["windows"]:
        raise LogicError("no search window in the event log")
    first = events["windows"][0][0]
    times = [when for when, _ in events["gaps"]] if kind == "gaps" else events[kind]
    return sum(1 for when in times if when < first)


def drop_spacing(events):
    """Periods between successive dropped reference edges."""
    dropped = events["dropped"]
    return [(after - before) / events["period"] for before, after in zip(dropped, dropped[1:])]


def lock_rise_errors(events):
    """The phase error of the last comparison before each rise of lock, as the bench's assertion reads it."""
    errors = sorted(events["error"])
    found = []
    for when, value in sorted(events["changes"].get("lock", [])):
        if not value:
            continue
        before = [error for time, error in errors if time <= when]
        if not before:
            raise LogicError(f"lock rose at {when:.4e} s before any phase comparison")
        found.append(before[-1])
    return found


def codes_changed(events, since):
    return sum(1 for kind in ("band", "trim") for when, _ in events["changes"].get(kind, []) if when >= since)


def first_rise(events, pin):
    """The first rise of a logged pin."""
    rises = [when for when, value in events["changes"].get(pin, []) if value]
    if not rises:
        raise LogicError(f"{pin} never rose")
    return rises[0]


def search_windows(events):
    """(open, close, band) of every search window, from tap_window's edges and the band logged at each opening. The
    last window may still be open when the run ends, with None as its close."""
    edges = events["changes"].get("tap_window", [])
    opens = [when for when, value in edges if value]
    # The reset level is logged too, before any window opens.
    closes = [when for when, value in edges if not value and opens and when > opens[0]]
    if len(opens) != len(events["windows"]) or len(closes) not in (len(opens), len(opens) - 1):
        raise LogicError(f"{len(opens)} window openings, {len(closes)} closings and {len(events['windows'])} logged "
                         f"windows do not pair")
    windows = []
    for begin, end, logged in zip(opens, closes + [None], events["windows"]):
        if end is not None and not begin < end or abs(logged[0] - begin) > 1e-12:
            raise LogicError(f"the window that opens at {begin:.4e} s closes at {end} s")
        windows.append((begin, end, logged[1]))
    return windows


def release_offset(events):
    """First fb edge after the returning reference edge, less one period (S1: about zero)."""
    back = events["return"]
    if back is None:
        raise LogicError("the reference never returned")
    after = [when for when in events["fb"] if when > back]
    if not after:
        raise LogicError("no fb edge after the reference returned")
    return after[0] - back - events["period"]


# model runner

def run_model(params, scenario, folder, **options):
    """Run one scenario of the model around the RTL, and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(params).resolve()
    read_parameters(params)
    fref = float(options.get("fref_hz", 155.52e6))
    plusargs = {"params": params, "log": "events.txt", "fref": repr(fref)}

    if scenario == "cold_start":
        stop_us = options.get("stop_us", 14.0)
    elif scenario == "relock":
        stop_us = options.get("stop_us", 16.0)
        plusargs.update(gap_after_lock_us=options.get("after_lock_us", 1.0), gap_us=options.get("loss_us", 2.0),
                        return_phase=options.get("return_phase", 0.0))
    elif scenario == "phase_step":
        cycles = int(options.get("cycles", 120))
        stop_us = options.get("stop_us", 8.0 + (cycles + 20) / fref * 1e6)
        plusargs.update(override=int(options["band"]), step_after_lock_us=options.get("after_lock_us", 1.0),
                        step_s=repr(float(options["step_s"])))
        if "tune" in options:
            print("note: the loop sets its own tune in lock, so the tune option is not used", flush=True)
    else:
        raise LogicError(f"unknown scenario {scenario}")
    if "trim" in options:
        plusargs["trim"] = int(options["trim"])
    plusargs["stop_us"] = stop_us

    program = compile_sources(folder, "menflat_tb")
    figures, assertions, _ = simulate(program, folder, plusargs, stop_us)
    if assertions:
        raise LogicError("; ".join(assertions))
    for name in ("band", "cal_fail", "lock", "trim"):
        if name not in figures:
            raise LogicError(f"the run in {folder} printed no {name}")
    events = parse_events(folder / "events.txt")
    end = stop_us * 1e-6

    if scenario == "cold_start":
        result = {"band": int(figures["band"]), "cal_fail": int(figures["cal_fail"]), "trim": int(figures["trim"]),
                  "windows": search_windows(events), "en_bias_at": first_rise(events, "en_bias")}
        try:
            result["cold_start_us"] = settle_time(events["error"], events["changes"].get("lock", []), events["enable"],
                                                  end) * 1e6
        except LogicError as error:
            changes = ", ".join(f"{'rose' if value else 'fell'} at {when * 1e6:.2f} us"
                                for when, value in events["changes"].get("lock", [])) or "never rose"
            result["cold_start_failure"] = (f"{error}: band {result['band']}, lock {changes}, tune "
                                            f"{figures.get('tune', math.nan):.3f} V and cal_fail {result['cal_fail']} "
                                            f"at {stop_us:g} us")
        return result
    if scenario == "relock":
        back = events["return"]
        if back is None:
            raise LogicError("the reference never returned")
        return {"relock_us": settle_time(events["error"], events["changes"].get("lock", []), back, end) * 1e6,
                "codes_changed": codes_changed(events, events["missing"]),
                "lor_detect_periods": detect_periods(events),
                "trim": int(figures["trim"])}
    step = events["step"]
    if step is None:
        raise LogicError("the phase step never happened")
    errors = [error for when, error in events["error"] if when >= step[0]][:cycles]
    if len(errors) < cycles:
        raise LogicError(f"only {len(errors)} comparisons after the step, {cycles} asked")
    before = [error for when, error in events["error"] if when < step[0]]
    if not before:
        raise LogicError("no comparison before the step")
    return {"errors": errors, "before": before[-1]}


# reference jitter sweep

def jitter_run(program, folder, fref, jitter_ps, seed, stop_us=14.0):
    """One cold start with independent reference edge jitter on the nominal model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = {"params": NOMINAL, "log": "events.txt", "fref": repr(fref), "stop_us": stop_us,
                "jitter_ps": jitter_ps, "jitter_seed": seed}
    figures, assertions, _ = simulate(program, folder, plusargs, stop_us)
    for name in ("band", "lock"):
        if name not in figures:
            raise LogicError(f"the run in {folder} printed no {name}")
    events = parse_events(folder / "events.txt")
    return {"band": int(figures["band"]), "lock": int(figures["lock"]), "rise_errors": lock_rise_errors(events),
            "reruns": step_reruns(events["windows"]), "assertions": len(assertions)}


def jitter_summary(runs, band, limit=LOCK_ERROR):
    """Worst error at a rise of lock over a set of runs, the rises over the limit, and runs off band or unlocked."""
    if not runs:
        raise LogicError("no jitter runs to sum up")
    errors = [abs(error) for run in runs for error in run["rise_errors"]]
    if not errors:
        raise LogicError("lock never rose in the jitter runs")
    return {"runs": len(runs), "rises": len(errors), "worst_ps": max(errors) * 1e12,
            "rms_ps": math.sqrt(sum(error ** 2 for error in errors) / len(errors)) * 1e12,
            "over": sum(1 for error in errors if error > limit),
            "off_band": sum(1 for run in runs if run["band"] != band),
            "unlocked": sum(1 for run in runs if not run["lock"]),
            "reruns": sum(run["reruns"] for run in runs)}


def jitter_sweep(out, levels, frefs, seeds):
    """Cold starts at each jitter level, reference and seed; print each run and each level's summary."""
    out = Path(out)
    program = compile_sources(out, "menflat_tb")
    entries = read_parameters(NOMINAL)
    jobs = [(level, fref, seed) for level in levels for fref in frefs for seed in range(1, seeds + 1)]
    print(f"{len(jobs)} cold starts on {workers_wanted()} threads", flush=True)
    with ThreadPoolExecutor(workers_wanted()) as pool:
        runs = [pool.submit(jitter_run, program, out / f"jitter_{level:g}ps_{fref / 1e6:.2f}_{seed}", fref, level, seed)
                for level, fref, seed in jobs]
        results = {}
        for (level, fref, seed), run in zip(jobs, runs):
            result = run.result()
            results.setdefault((level, fref), []).append(result)
            errors = ", ".join(f"{error * 1e12:+.1f}" for error in result["rise_errors"]) or "none"
            print(f"jitter {level:g} ps, {fref / 1e6:.2f} MHz, seed {seed}: band {result['band']}, lock {result['lock']}, "
                  f"error at lock rise {errors} ps", flush=True)
    summaries = {}
    for (level, fref), level_runs in results.items():
        summary = jitter_summary(level_runs, search_band(entries, fref))
        summaries[(level, fref)] = summary
        print(f"summary {level:g} ps at {fref / 1e6:.2f} MHz: {summary['runs']} runs, worst {summary['worst_ps']:.1f} ps "
              f"and rms {summary['rms_ps']:.1f} ps at lock rise, {summary['over']} rises over "
              f"{LOCK_ERROR * 1e12:.0f} ps, {summary['off_band']} off band, {summary['unlocked']} unlocked, "
              f"{summary['reruns']} steps re-run", flush=True)
    return summaries


# sign-off bench

def read_case(path):
    settings = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise LogicError(f"{path}:{number}: expected NAME = VALUE")
        name, value = (part.strip() for part in line.split("=", 1))
        settings[name] = value
    return settings


CASE_KEYS = {"fref", "stop_us", "override", "trim", "pump_off", "gap_at_us", "gap_after_lock_us", "gap_us",
             "return_phase", "register_test", "tank_scale", "tank_shift_code", "tank_shift_hz", "expect_lock",
             "expect_lock_rises", "expect_cal_fail", "expect_en_cp", "expect_band", "expect_band_changes",
             "max_lock_us", "max_fail_us", "max_relock_us", "max_detect_periods", "expect_codes_held",
             "max_release_offset_ns", "expect_release_edges", "max_count_error", "drift_hz", "drift_us",
             "drift_after_lock_us", "expect_band_changes_after_lock", "expect_trim", "expect_trim_changes",
             "drop_at_us", "drop_window", "expect_step_reruns", "drop_count", "drop_stride", "extra_at_us",
             "extra_window", "extra_phase", "extra_width_ns", "jitter_ps", "jitter_seed",
             "expect_gaps_before_window", "expect_shorts_before_window", "max_lock_rise_us", "known_miss"}


def count_error(counts, entries, fref):
    """Largest difference of the logged search counts from 16 f / fref, f at tune 0.6 V."""
    if not counts:
        raise LogicError("no search counts")
    return max(abs(count - 16 * tank_at(entries, band) / fref) for band, count in counts)


def release_edges(events):
    """hold falling and en_cp rising after the returning reference edge, in reference periods."""
    back = events["return"]
    if back is None:
        raise LogicError("the reference never returned")
    holds = [when for when, value in events["changes"].get("hold", []) if not value and when >= back]
    enables = [when for when, value in events["changes"].get("en_cp", []) if value and when >= back]
    if not holds or not enables:
        raise LogicError("hold never fell or en_cp never rose after the reference returned")
    return (holds[0] - back) / events["period"], (enables[0] - back) / events["period"]


def run_case(path, folder, say=print):
    """Run one case file; return the list of its failed checks. say takes its progress lines."""
    case = read_case(path)
    unknown = set(case) - CASE_KEYS
    if unknown:
        raise LogicError(f"{path}: unknown settings {', '.join(sorted(unknown))}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fref = float(case.get("fref", 155.52e6))
    stop_us = float(case.get("stop_us", 14.0))

    entries = read_parameters(NOMINAL)
    shift_code = int(case["tank_shift_code"]) if "tank_shift_code" in case else None
    entries = adjust_tank(entries, fref, float(case.get("tank_scale", 1.0)), shift_code,
                          float(case.get("tank_shift_hz", 0.0)))
    params = folder / "params.txt"
    write_parameters(params, entries, [f"Written by menflat.logic for case {Path(path).stem}",
                                       "from the nominal design values, with the case's tank adjustment"])

    plusargs = {"params": params.resolve(), "log": "events.txt", "fref": repr(fref), "stop_us": stop_us}
    for name in ("override", "trim", "pump_off", "gap_at_us", "gap_after_lock_us", "gap_us", "return_phase",
                 "register_test", "drift_hz", "drift_us", "drift_after_lock_us", "drop_at_us", "drop_window",
                 "drop_count", "drop_stride", "extra_at_us", "extra_window", "extra_phase", "extra_width_ns",
                 "jitter_ps", "jitter_seed"):
        if name in case:
            plusargs[name] = case[name]

    program = compile_sources(folder, "menflat_tb")
    figures, assertions, _ = simulate(program, folder, plusargs, stop_us)
    events = parse_events(folder / "events.txt")
    failures = list(assertions)

    def check(condition, message):
        if not condition:
            failures.append(message)

    def figure(name):
        if name not in figures:
            raise LogicError(f"the run in {folder} printed no {name}")
        return int(figures[name])

    lock_changes = events["changes"].get("lock", [])
    rises = [when for when, value in lock_changes if value]
    enable = events["enable"]
    if "expect_lock" in case:
        check(figure("lock") == int(case["expect_lock"]), f"lock {figure('lock')}, expected {case['expect_lock']}")
    if "expect_lock_rises" in case:
        check(len(rises) == int(case["expect_lock_rises"]), f"lock rose {len(rises)} times, expected {case['expect_lock_rises']}")
    if "expect_cal_fail" in case:
        check(figure("cal_fail") == int(case["expect_cal_fail"]), f"cal_fail {figure('cal_fail')}, expected {case['expect_cal_fail']}")
    if "expect_en_cp" in case:
        check(figure("en_cp") == int(case["expect_en_cp"]), f"en_cp {figure('en_cp')}, expected {case['expect_en_cp']}")
    if "expect_band" in case:
        expected = [search_band(entries, fref)] if case["expect_band"] == "search" else [int(item) for item in case["expect_band"].split()]
        check(figure("band") in expected, f"band {figure('band')}, expected {' or '.join(map(str, expected))}")
    if "expect_band_changes" in case:
        changes = [when for when, _ in events["changes"].get("band", []) if when > 0]
        check(len(changes) == int(case["expect_band_changes"]), f"band changed {len(changes)} times, expected {case['expect_band_changes']}")
    if "expect_band_changes_after_lock" in case:
        after = [when for when, _ in events["changes"].get("band", []) if rises and when > rises[0]]
        check(len(after) == int(case["expect_band_changes_after_lock"]), f"band changed {len(after)} times after lock")
    if "expect_trim" in case:
        check(figure("trim") == int(case["expect_trim"]), f"trim {figure('trim')}, expected {case['expect_trim']}")
    if "expect_trim_changes" in case:
        changes = [when for when, _ in events["changes"].get("trim", []) if when > 0]
        check(len(changes) == int(case["expect_trim_changes"]), f"trim changed {len(changes)} times, expected {case['expect_trim_changes']}")
    if "max_lock_us" in case:
        try:
            lock_us = settle_time(events["error"], lock_changes, enable, stop_us * 1e-6) * 1e6
            say(f"  lock {lock_us:.3f} us after enable")
            check(lock_us <= float(case["max_lock_us"]), f"lock took {lock_us:.3f} us, limit {case['max_lock_us']} us")
        except LogicError as error:
            failures.append(f"no lock: {error}")
    if "max_lock_rise_us" in case:
        try:
            rise_us = (lock_rise(lock_changes) - enable) * 1e6
            say(f"  lock rose for good {rise_us:.3f} us after enable")
            check(rise_us <= float(case["max_lock_rise_us"]), f"lock rose {rise_us:.3f} us after enable, limit {case['max_lock_rise_us']} us")
        except LogicError as error:
            failures.append(f"no lock: {error}")
    if "max_fail_us" in case:
        fails = [when for when, value in events["changes"].get("cal_fail", []) if value]
        check(bool(fails) and (fails[0] - enable) * 1e6 <= float(case["max_fail_us"]),
              f"cal_fail not raised within {case['max_fail_us']} us")
    if "max_relock_us" in case:
        try:
            relock_us = settle_time(events["error"], lock_changes, events["return"], stop_us * 1e-6) * 1e6
            say(f"  relock {relock_us:.3f} us after the reference returned")
            check(relock_us <= float(case["max_relock_us"]), f"relock took {relock_us:.3f} us, limit {case['max_relock_us']} us")
        except LogicError as error:
            failures.append(f"no relock: {error}")
    if "max_detect_periods" in case:
        periods = detect_periods(events)
        say(f"  pump open {periods:.2f} reference periods after the missing edge")
        check(periods <= float(case["max_detect_periods"]), f"pump opened {periods:.2f} periods after the missing edge")
    if "expect_codes_held" in case:
        changed = codes_changed(events, events["missing"])
        check(changed == 0, f"{changed} code changes during or after the loss")
    if "max_release_offset_ns" in case:
        offset = release_offset(events) * 1e9
        say(f"  first fb edge {offset:+.3f} ns from one period after the returning edge")
        check(abs(offset) <= float(case["max_release_offset_ns"]), f"first fb edge {offset:+.3f} ns off one period after release")
    if "max_count_error" in case:
        counts = events["changes"].get("count", [])
        check(bool(counts), "no search counts in the event log")
        worst = count_error(counts, entries, fref)
        say(f"  search counts within {worst:.2f} of 16 f / fref")
        check(worst <= float(case["max_count_error"]), f"a search count is {worst:.2f} off 16 f / fref")
    if "expect_release_edges" in case:
        released, enabled = release_edges(events)
        say(f"  dividers released {released:.2f} and pump enabled {enabled:.2f} periods after the returning edge")
        check(released < 0.1, f"dividers released {released:.2f} periods after the returning edge, not on it")
        check(abs(enabled - 1) < 0.1, f"pump enabled {enabled:.2f} periods after the returning edge, not on the second")
    if "drop_at_us" in case:
        wanted = int(case.get("drop_count", 1))
        check(len(events["dropped"]) == wanted, f"{len(events['dropped'])} reference edges dropped, expected {wanted}")
        stride = int(case.get("drop_stride", 1))
        check(all(abs(spacing - stride) < 0.1 for spacing in drop_spacing(events)),
              f"dropped edges {drop_spacing(events)} periods apart, expected {stride}")
    if "extra_at_us" in case:
        check(len(events["extra"]) == 1, f"{len(events['extra'])} extra reference pulses, expected 1")
        if events["extra"]:
            say(f"  extra pulse of {events['extra'][0][1] * 1e9:.2f} ns at {events['extra'][0][0] * 1e6:.4f} us")
    if "expect_gaps_before_window" in case:
        early = flags_before_window(events, "gaps")
        say(f"  {early} gap flags before the first window, {len(events['gaps'])} in all")
        check(early == int(case["expect_gaps_before_window"]), f"{early} gap flags before the first window")
    if "expect_shorts_before_window" in case:
        early = flags_before_window(events, "shorts")
        say(f"  {early} short-period flags before the first window, {len(events['shorts'])} in all")
        check(early == int(case["expect_shorts_before_window"]), f"{early} short-period flags before the first window")
    if "jitter_ps" in case:
        rises = lock_rise_errors(events)
        say("  lock rose with " + (", ".join(f"{error * 1e12:+.1f}" for error in rises) or "no") + " ps of error")
    if "expect_step_reruns" in case:
        windows = events["windows"]
        check(bool(windows), "no search windows in the event log")
        reruns = step_reruns(windows)
        say(f"  {len(windows)} search windows, {reruns} of them re-run a step")
        check(reruns == int(case["expect_step_reruns"]), f"{reruns} steps re-run, expected {case['expect_step_reruns']}")
    if "register_test" in case:
        check(figure("register_errors") == 0, f"{figure('register_errors')} register errors")
    return failures


def case_report(path, folder):
    """One case's progress lines, failed checks and listed reason for a miss, for a worker thread.

    A case that could not run fails even when it is listed as a known miss."""
    lines = []
    try:
        listed = read_case(path).get("known_miss")
        if listed is not None and not listed:
            raise LogicError(f"{path}: known_miss needs a reason")
        problems = run_case(path, folder, lines.append)
    except LogicError as error:
        return lines, [f"could not run: {error}"], None
    return lines, problems, listed


def tally(reports):
    """Failures and listed misses of the case reports: a listed case that passes is a failure."""
    failures, missed, listed = 0, [], []
    for name, (_, problems, reason) in reports:
        if reason is None:
            failures += len(problems)
            if problems:
                missed.append(name)
        elif problems:
            listed.append(name)
        else:
            failures += 1
            missed.append(name)
    return failures, missed, listed


def workers_wanted():
    """Threads for the cases: MENFLAT_WORKERS if set, else one a core slot."""
    value = os.environ.get("MENFLAT_WORKERS")
    if value is None:
        return slots.count()
    if not value.isdigit() or int(value) < 1:
        raise LogicError(f"MENFLAT_WORKERS must be a whole number of 1 or more, not {value!r}")
    return int(value)


def reset_test(folder):
    program = compile_sources(folder, "reset_tb")
    figures, _, _ = simulate(program, folder, {})
    if "unknown_outputs" not in figures or figures.get("checks", 0) < 1:
        raise LogicError("the reset test printed no result")
    return int(figures["unknown_outputs"])


def main():
    timing.report("logic")
    slots.bench_level("logic")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="run folder (default SIGNOFF_DIR or build/run/logic)")
    parser.add_argument("--case", action="append", help="run only these cases (file stems)")
    sub = parser.add_subparsers(dest="command")
    model = sub.add_parser("model", help="run one model scenario")
    model.add_argument("scenario", choices=["cold_start", "relock", "phase_step"])
    model.add_argument("--params", default=str(NOMINAL))
    model.add_argument("--option", action="append", default=[], help="NAME=VALUE")
    jitter = sub.add_parser("jitter", help="cold starts with reference jitter, fixed seeds")
    jitter.add_argument("--level", type=float, action="append", required=True, help="rms jitter in ps")
    jitter.add_argument("--fref", type=float, action="append", default=None, help="reference in Hz")
    jitter.add_argument("--seeds", type=int, default=16)
    arguments = parser.parse_args()

    out = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic")

    if arguments.command == "model":
        options = {}
        for item in arguments.option:
            name, value = item.split("=", 1)
            options[name] = float(value)
        try:
            result = run_model(arguments.params, arguments.scenario, out, **options)
        except LogicError as error:
            sys.exit(f"model: {error}")
        for name, value in result.items():
            if isinstance(value, list):
                print(f"{name}: " + " ".join(f"{item:.4e}" for item in value))
            else:
                print(f"{name} = {value:.6g}")
        return

    if arguments.command == "jitter":
        try:
            jitter_sweep(out, arguments.level, arguments.fref or [155.52e6, 156.25e6], arguments.seeds)
        except LogicError as error:
            sys.exit(f"jitter: {error}")
        return

    started = time.time()
    paths = sorted(CASES.glob("*.txt"))
    if arguments.case:
        paths = [path for path in paths if path.stem in arguments.case]
    if not paths:
        sys.exit(f"logic: no cases in {CASES}")

    # Run the cases side by side, each vvp in a core slot, and report them in case order.
    workers = workers_wanted()
    print(f"{len(paths)} cases on {workers} threads", flush=True)
    reports = []
    with ThreadPoolExecutor(workers) as pool:
        runs = [pool.submit(case_report, path, out / path.stem) for path in paths]
        for path, run in zip(paths, runs):
            lines, problems, reason = run.result()
            reports.append((path.stem, (lines, problems, reason)))
            print(f"case {path.stem}", flush=True)
            for line in lines:
                print(line, flush=True)
            label = "FAIL" if reason is None else "MISS"
            for problem in problems:
                print(f"  {label} {problem}", flush=True)
            if reason is not None:
                print(f"  listed as a known miss: {reason}", flush=True)
                if not problems:
                    print("  FAIL the case passed, so it is no longer a known miss", flush=True)
            elif not problems:
                print("  pass", flush=True)
    failures, missed, listed = tally(reports)

    print("reset test", flush=True)
    try:
        unknown = reset_test(out / "reset")
    except LogicError as error:
        print(f"  FAIL {error}", flush=True)
        sys.exit(1)
    print(f"  {unknown} unknown output bits after reset", flush=True)

    if missed:
        print("missed cases: " + ", ".join(missed))
    if listed:
        print("known misses: " + ", ".join(listed))
    print(f"failures = {failures}")
    print(f"known_misses = {len(listed)}")
    print(f"cases = {len(paths)}")
    print(f"unknown_outputs = {unknown}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
