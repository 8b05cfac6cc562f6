"""Closed loop at one corner"""

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from menflat import fit as blocks, logic, measure, model, slots, spice, tank, timing

REFERENCES = (155.52e6, 156.25e6)
REFERENCE_HZ = 156.25e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
FIRST_REFERENCE = 10e-9
RELEASE_AFTER = 1.0e-9
ENABLE_AFTER = 0.1e-9
ENABLE_BEFORE = 0.5e-9
EDGE = 50e-12
STEP = 5e-12
SETTLING_MAX_STEP = 50e-12
RESET_CODE = 1
PRESET_TUNES = (0.45, 0.6, 0.8)
FIT_TUNES = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2)
SETTLING_CYCLES = 120
WHOLE_CYCLES = 80
BENCH_PROCESSES = 3
# The typical whole run's level in the core slots, above the loop bench's own (menflat.slots.BENCH_LEVELS)
WHOLE_PRIORITY = 3
LOCK_REACH_V = 0.3
LOCK_TOLERANCE = 2e-4
TRANSISTOR_CYCLES = 13
COUNT_CYCLES = 10
STEP_EDGE = 4
CORRECTION_CYCLES = 9
PHASE_STEP = 150e-12
TUNE_FLOOR = 1e-3
KEPT_CELLS = ("bias", "ldo", "pfd", "cp", "lpf")
STANDIN = spice.STANDIN_DIR / "oscdiv.spice"
STANDIN_NETS = ("tune", "vreg", "vclk", "itail", "icml", "fb", "vss")
TOP = spice.ROOT / "spice" / "menflat.spice"
NOMINAL = spice.ROOT / "model" / "params_nominal.txt"
AGREEMENT_ERRORS = (measure.MeasureError, model.ModelError, logic.LogicError, blocks.FitError, spice.SimulationError)
VECTORS = ["v(ref)", "v(fb)", "v(xpll.tune)", "v(xpll.vreg)", "v(xpll.vclk)", "v(xpll.up)", "v(xpll.dn)", "i(vsupply)"]
START_VECTORS = VECTORS + ["v(xpll.outp)", "v(xpll.outn)"]
START_NAME = "start"
LOCK_NAMES = ("start_lock", "start_lock2")

# Closed-loop bench: the reference through 50 ohms with 50 ps edges, the dividers held until release.
BENCH = """
.include "{top}"
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vpump pump 0 {pump}
vclamp clamp 0 0
{bands}
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
vrefsource refsource 0 {reference}
rref refsource ref 50
vholdsource holdsource 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
rhold holdsource hold 200
xpll vdd 0 ref en en pump clamp band3 band2 band1 band0 trim1 trim0 hold clk_fab fb tap wide ref2 fb2 {cell}
xfabric clk_fab 0 cap_cmim w=11.4u l=11.4u
xfbload fb 0 cparasitic C=5f
xtapload tap 0 cparasitic C=5f
xwideload wide 0 cparasitic C=5f
xref2load ref2 0 cparasitic C=5f
xfb2load fb2 0 cparasitic C=5f
{kick}.ic {initial}
* rshunt: 1 Gohm from every node to ground, 1 nA/V. Without it the whole top's operating point failed, or ngspice
* fell back on a transient operating point that let tune drift from its .ic, at every corner, probably because the
* nodes behind the pump's and dividers' off switches have no DC path but leakage.
.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save {vectors}
tran {step} {stop} 0 {max_step}
wrdata {table} {vectors}
quit
.endc
"""


def use_reference(hz):
    """Set the reference that every run of this process is timed from."""
    global REFERENCE_HZ, PERIOD, TARGET_HZ
    REFERENCE_HZ, PERIOD, TARGET_HZ = hz, 1 / hz, hz * DIVIDE


def preset(standins=(), folder=None):
    """Band whose 0.6 V frequency is nearest the target, and the tune that gives the target on it."""
    if standins:
        print("the preset runs the tank on transistors; stand-ins apply to the loop decks only", flush=True)
    return presets([TARGET_HZ], folder)[TARGET_HZ]


def presets(targets, folder=None):
    """The preset of each target from two stepped tank runs: every band at 0.6 V, then the chosen bands at
    PRESET_TUNES."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "tank")
    folder.mkdir(parents=True, exist_ok=True)
    every = blocks.tank_codes_at(0.6, folder)
    codes = {target: min(every, key=lambda code: abs(every[code] - target)) for target in targets}
    found = preset_tunes(sorted(set(codes.values())), folder)
    return {target: preset_from(found, codes[target], target) for target in targets}


def preset_tunes(codes, folder, name="preset_tunes"):
    """Frequency of each band at PRESET_TUNES in one stepped run, and the run's mean vreg."""
    points = [(code, tune) for code in codes for tune in PRESET_TUNES]
    values = blocks.tank_run(points, folder, name)
    rows = blocks.tank_schedule(points)
    data = measure.read_table(Path(folder) / f"{name}.txt", ["v(vreg)"], until=rows[-1][3])

    # Clip the last window to the table, whose last sample can fall a rounding short of the stop time
    end = data["time"][-1]
    vreg = float(np.mean([measure.window_mean(data["time"], data["v(vreg)"], start, min(stop, end))
                          for _, _, start, stop in rows]))
    print("preset tunes: " + ", ".join(f"band {code} {tune:.2f} V {value / 1e9:.4f} GHz"
                                       for (code, tune), value in zip(points, values)) + f"; vreg {vreg:.4f} V",
          flush=True)
    return {"frequency": dict(zip(points, values)), "vreg": vreg}


def preset_from(found, code, target):
    curve = sorted((found["frequency"][(code, tune)], tune) for tune in PRESET_TUNES)
    frequencies, tunes = zip(*curve)
    tune = float(np.clip(np.interp(target, frequencies, tunes), 0.3, 0.9))
    kvco = measure.slope(PRESET_TUNES, [found["frequency"][(code, tune)] for tune in PRESET_TUNES], 0.6)
    print(f"preset for {target / 1e9:.4f} GHz: band {code}, tune {tune:.3f} V, Kvco {kvco / 1e6:.0f} MHz/V at 0.6 V",
          flush=True)
    return code, tune, kvco, found["vreg"]


def reference_source(edges, quiet=False):
    """A PWL reference with a rising edge at each time given, 50% duty."""
    if quiet:
        return "0"
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6g} 0", f"{edge + EDGE:.6g} {{vdd}}", f"{edge + PERIOD / 2:.6g} {{vdd}}",
                   f"{edge + PERIOD / 2 + EDGE:.6g} 0"]
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def pump_source(pump, enable):
    """The pump's enable: off, on throughout, or rising at the time given."""
    if not pump:
        return "0"
    if enable is None:
        return "{vdd}"
    return f"pwl(0 0 {enable:.6g} 0 {enable + EDGE:.6g} {{vdd}})"


# Hold both sides of the tank at vreg through the operating point and kick it after: an unequal .ic runs the
# oscillator through the whole of a transient operating point, and without an .ic, or with one 14 mV off vreg,
# the operating point of the whole top did not converge. The node names reach inside the top.
KICK = "ikick 0 xpll.outp pulse(0 2m 10p 10p 10p 100p)\n"
TANK_HOLD = " v(xpll.outp)={volts:.4f} v(xpll.outn)={volts:.4f}"
TANK_UNEQUAL = " v(xpll.outp)=1.1 v(xpll.outn)=0.9"


def loop_deck(title, cell, code, tune, edges, stop, table, kick=None, unequal=False, pump=True, quiet=False, max_step=STEP,
              includes=(), standins=(), enable=None, vectors=VECTORS):
    release = FIRST_REFERENCE + RELEASE_AFTER
    body = BENCH.format(top=TOP, cell=cell, pump=pump_source(pump, enable), bands=tank.band_sources(code),
                        trim1="{vdd}" if RESET_CODE & 2 else 0, trim0="{vdd}" if RESET_CODE & 1 else 0,
                        reference=reference_source(edges, quiet), release=f"{release:.6g}",
                        release_end=f"{release + 30e-12:.6g}", kick=KICK if kick is not None else "",
                        initial=f"v(xpll.tune)={tune:.4f}" + (TANK_HOLD.format(volts=kick) if kick is not None else "")
                        + (TANK_UNEQUAL if unequal else ""),
                        step=f"{STEP:g}", stop=f"{stop:.9g}", max_step=f"{max_step:g}", table=table,
                        vectors=" ".join(vectors))
    body = "\n".join(f'.include "{path}"' for path in includes) + body
    return spice.deck(title, body, standins=standins)


def settling_top(folder, parameters):
    """The analog top with the oscillator, tank and dividers replaced by the phase-domain stand-in.

    Every instance of a cell outside KEPT_CELLS is dropped, so a cell added on the divider path goes with them.
    A port left unconnected is tied to vss through 1 Mohm."""
    text = re.sub(r"\n\+", " ", TOP.read_text())
    lines = text.splitlines()
    begin = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt menflat "))
    end = next(index for index in range(begin, len(lines)) if lines[index].lower().startswith(".ends"))
    ports = lines[begin].split()[2:]
    kept, nets = [], set()
    for line in lines[begin + 1:end]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        pins = [word for word in words[1:] if "=" not in word]
        if pins[-1] in KEPT_CELLS:
            kept.append(line)
            nets.update(pins[:-1])
    missing = [net for net in STANDIN_NETS if net not in nets and net not in ports]
    if missing:
        raise spice.SimulationError(f"the analog top has no net {', '.join(missing)} for the oscillator stand-in")
    settings = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    body = [f"* menflat analog top for the settling run, written by menflat/loop.py from {TOP.name}",
            ".subckt menflat_settling " + " ".join(ports), *kept,
            f"xoscdiv {' '.join(STANDIN_NETS)} oscdiv {settings}"]
    body += [f"r{port}_tie {port} vss 1meg" for port in ports if port not in nets and port not in STANDIN_NETS]
    body.append(".ends menflat_settling")
    path = Path(folder) / "menflat_settling.spice"
    path.write_text("\n".join(body) + "\n")
    return path


def fit(sweep, code):
    """The stand-in's frequency table and loads from the sweep of one band."""
    rows = sorted((sweep.supply[(code, tune)][0], tune) for tune in FIT_TUNES)
    table = sorted((tune - vreg, sweep.frequency[(code, tune)]) for vreg, tune in rows)
    offsets = [offset for offset, _ in table]
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("tune - vreg does not rise with tune in the fit sweep")
    parameters = {}
    for index, (offset, frequency) in enumerate(table):
        parameters[f"x{index}"] = offset
        parameters[f"f{index}"] = frequency
    parameters["ireg"] = float(np.mean([sweep.supply[(code, tune)][1] for tune in FIT_TUNES]))
    parameters["iclk"] = float(np.mean([sweep.supply[(code, tune)][2] for tune in FIT_TUNES]))
    return parameters


def edges(data, volts):
    reference = measure.crossings(data["time"], data["v(ref)"], volts / 2)
    feedback = measure.crossings(data["time"], data["v(fb)"], 0.5 * float(np.median(data["v(xpll.vclk)"])))
    return reference, feedback


def tune_offset(data):
    return data["v(xpll.tune)"] - data["v(xpll.vreg)"]


def settling_figures(data, volts, cycles):
    """Lock error of a run started from a known error, every reference edge paired with its feedback edge.

    The dividers are released just after the first reference edge in the state that follows a rising fb edge, so
    the first fb edge answers the second reference edge, and the pump is enabled just after that edge."""
    reference, feedback = edges(data, volts)
    if len(reference) != cycles + 1:
        raise measure.MeasureError(f"{len(reference)} reference edges, not {cycles + 1}")
    times, errors = measure.paired_errors(reference[1:], feedback, FIRST_REFERENCE + RELEASE_AFTER)
    settled = measure.window_mean(data["time"], tune_offset(data), reference[-2], reference[-1])
    return {
        "initial_error_ps": errors[0] * 1e12,
        "final_error_ps": errors[-1] * 1e12,
        "lock_error_pct": measure.lock_error_pct(errors),
    }, (times, errors), settled


def count_and_power(data, reference, feedback, volts):
    window_end = reference[-1] + PERIOD / 2
    window_start = window_end - COUNT_CYCLES * PERIOD
    count = measure.cycles_between(feedback, window_start, window_end) - measure.cycles_between(reference, window_start, window_end)
    power = measure.average_power(data["time"], data["i(vsupply)"], volts, window_start, window_end)
    return count, power * 1e3


def step_figures(data, twin, volts, cycles, kvco, phase_step=PHASE_STEP):
    """Count, correction and power of the transistor run with its reference phase step.

    The correction is the tune movement against a twin run without the step, so the start's own transient
    cancels. It is taken over the ninth cycle after the step, before the loop's integrator brings tune back."""
    reference, feedback = edges(data, volts)
    if len(reference) != cycles + 1:
        raise measure.MeasureError(f"{len(reference)} reference edges, not {cycles + 1}")
    count, power = count_and_power(data, reference, feedback, volts)
    difference = tune_offset(data) - np.interp(data["time"], twin["time"], tune_offset(twin))
    before = measure.window_mean(data["time"], difference, reference[STEP_EDGE - 2], reference[STEP_EDGE - 1])
    end = STEP_EDGE + CORRECTION_CYCLES
    if end >= len(reference):
        raise measure.MeasureError(f"the run ends before the {CORRECTION_CYCLES}th cycle after the step")
    after = measure.window_mean(data["time"], difference, reference[end - 1], reference[end])
    # A late reference leaves feedback early, so the oscillator must slow down.
    sign = measure.correction_sign(after - before, -np.sign(phase_step), kvco, TUNE_FLOOR)
    return {"count_error": count, "correction_sign": sign, "tune_moved_mv": (after - before) * 1e3,
            "power_mw": power}, (reference, feedback)


def drift_per_cycle(reference, feedback, release, cycles=COUNT_CYCLES):
    """Change of the phase error over each of the last cycles, edge to edge; positive is feedback falling behind."""
    _, errors = measure.paired_errors(reference, feedback, release)
    if len(errors) < cycles + 1:
        raise measure.MeasureError(f"{len(errors)} reference edges, fewer than the {cycles + 1} that bound "
                                   f"{cycles} cycles")
    return np.diff(errors)[-cycles:]


def twin_drift(twin, volts):
    """The twin run's drift per cycle over the counted cycles, and its largest by size."""
    reference, feedback = edges(twin, volts)
    drifts = drift_per_cycle(reference, feedback, FIRST_REFERENCE + RELEASE_AFTER)
    return drifts, measure.worst(drifts)


def whole_figures(data, volts, cycles, kvco):
    """Every figure from one transistor run started from a known error.

    Returns the figures, the paired errors, and the lock measurement's failure if it failed; the count, correction
    and power stand without it."""
    reference, feedback = edges(data, volts)
    values = {}
    try:
        values, errors, _ = settling_figures(data, volts, cycles)
        failure = None
    except measure.MeasureError as error:
        errors, failure = order_errors(reference[1:], feedback), str(error)
    initial = errors[1][0] if len(errors[1]) else 0.0
    values["count_error"], values["power_mw"] = count_and_power(data, reference, feedback, volts)
    offset = tune_offset(data)
    before = float(np.interp(reference[0], data["time"], offset))
    after = measure.window_mean(data["time"], offset, reference[2], reference[3])
    # Late feedback needs a faster oscillator.
    values["correction_sign"] = measure.correction_sign(after - before, np.sign(initial), kvco, TUNE_FLOOR)
    values["tune_moved_mv"] = (after - before) * 1e3
    values.setdefault("initial_error_ps", initial * 1e12)
    return values, errors, failure


def order_errors(reference, feedback):
    """Phase errors paired by order as far as both edge lists go, for the record only."""
    feedback = feedback[feedback > FIRST_REFERENCE + RELEASE_AFTER]
    count = min(len(reference), len(feedback))
    return reference[:count], feedback[:count] - reference[:count]


def write_errors(path, times, errors, note=""):
    lines = [f"# {note}".rstrip(), "time_s error_s"] if note else ["time_s error_s"]
    lines += [f"{time:.6e} {error:.6e}" for time, error in zip(times, errors)]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)


def write_conditions(path, conditions):
    Path(path).write_text(json.dumps(conditions, indent=2) + "\n")
    print(f"wrote {path}", flush=True)


def conditions(code, tune, initial_error, **extra):
    return {"corner": spice.corner()["name"], "band": code, "preset_tune_v": round(tune, 4), "trim": RESET_CODE,
            "initial_error_ps": round(initial_error * 1e12, 2), "reference_hz": REFERENCE_HZ, **extra}


def timed(label, action):
    started = clock.time()
    result = action()
    minutes = (clock.time() - started) / 60
    print(f"{label} took {minutes:.2f} min", flush=True)
    return result, minutes


def run_top(make, folder, name, minutes, priority=None):
    """Run a deck of the whole top with the tank held at vreg and kicked, and again with the tank started from
    unequal sides where ngspice finds no operating point. The second start is slow where the operating point falls
    back on a transient, because the oscillator then runs through all of it."""
    try:
        return spice.run(make(False), folder, name, minutes=minutes, priority=priority)
    except spice.SimulationError:
        if "operating point could not be simulated" not in (Path(folder) / f"{name}.log").read_text():
            raise
        print(f"{name}: no operating point with the tank held at vreg, so the tank starts from unequal sides", flush=True)
        return spice.run(make(True), folder, name, minutes=minutes, priority=priority)


def run_whole(folder, code, tune, kvco, volts, cycles, standins, vreg, workers=2):
    """The whole transistor loop from the divider release, as at typical."""
    reference = [FIRST_REFERENCE + index * PERIOD for index in range(cycles + 1)]
    stop = reference[-1] + PERIOD / 2
    def make(unequal):
        return loop_deck("menflat closed loop", "menflat", code, tune, reference, stop, "loop.txt",
                         kick=None if unequal else vreg, unequal=unequal, standins=standins,
                         enable=reference[1] + ENABLE_AFTER)

    print(f"whole run: every leaf on transistors, {cycles} reference cycles; beside it the step runs for the "
          f"model's agreement", flush=True)
    # Start the whole run first: it is the longest chain of sign-off, so its slot comes before any other run's.
    with ThreadPoolExecutor(2) as pool:
        whole = pool.submit(timed, "whole run", lambda: run_top(make, folder, "loop", 150, priority=WHOLE_PRIORITY))
        agreed = pool.submit(step_part, folder, code, tune, volts, vreg, workers)
        _, minutes = whole.result()
        try:
            agreed.result()
            disagreement = None
        except AGREEMENT_ERRORS as error:
            disagreement = f"model agreement: {error}"
    data = measure.read_table(folder / "loop.txt", VECTORS, until=stop)
    values, errors, failure = whole_figures(data, volts, cycles, kvco)
    write_errors(folder / "whole_errors.txt", *errors, "whole run, every leaf on transistors")
    write_conditions(folder / "whole_conditions.json",
                     conditions(code, tune, values["initial_error_ps"] * 1e-12, run="whole", cycles=cycles, phase_step_ps=0))
    print(f"whole run (every leaf on transistors, wall time {minutes:.1f} min): initial error "
          f"{values['initial_error_ps']:.0f} ps, tune moved {values['tune_moved_mv']:.2f} mV in the first cycles")
    if failure:
        print(f"whole run: {failure}")
    for name in ("lock_error_pct", "count_error", "correction_sign", "power_mw"):
        if name in values:
            print(f"{name} = {values[name]:.4g}")
    print(f"whole_wall_minutes = {minutes:.2f}", flush=True)
    failure = "; ".join(filter(None, [failure and f"whole run: {failure}", disagreement]))
    if failure:
        raise measure.MeasureError(failure)
    return data, errors


def step_part(folder, code, tune, volts, vreg, workers=1):
    """Beside the whole run: the start runs and the fit sweep, then the stepped and twin transistor runs from the
    whole top's lock tune, for the model's agreement alone. Their count, correction and power are not printed: at
    this corner those figures are the whole run's."""
    with ThreadPoolExecutor(workers) as pool:
        started = start_runs(pool, folder, code, tune, vreg)
        swept = pool.submit(tank.sweep, [code], FIT_TUNES, (), folder, 1)
        sweep, runs = swept.result(), [job.result() for job in started]
    start = lock_start(folder, code, tune, vreg, runs, tank_curve(sweep, code))
    data, twin, minutes = run_pair(folder, code, start["tune"], vreg, start["feedback"], TRANSISTOR_CYCLES, workers)
    print(f"step runs for the model's agreement (every leaf on transistors, wall time {minutes:.1f} min)", flush=True)
    try:
        report_drift(twin, volts)
        failure = None
    except measure.MeasureError as error:
        failure = f"twin drift: {error}"
    value = agreement(folder, sweep, code, start["vreg"], data, twin, volts)
    if failure:
        raise measure.MeasureError(failure)
    return value


def start_run(folder, code, tune, vreg, name="start"):
    """Transistors with the pump off and no reference: when the first fb edge follows the release."""
    release = FIRST_REFERENCE + RELEASE_AFTER
    stop = release + 1.25 * PERIOD
    def make(unequal):
        return loop_deck("menflat divider start", "menflat", code, tune, [], stop, f"{name}.txt",
                         kick=None if unequal else vreg, unequal=unequal, pump=False, quiet=True,
                         vectors=START_VECTORS)

    run_top(make, folder, name, 70)
    data = measure.read_table(folder / f"{name}.txt", START_VECTORS, until=stop)
    feedback = measure.crossings(data["time"], data["v(fb)"], 0.5 * float(np.median(data["v(xpll.vclk)"])))
    feedback = feedback[feedback > release]
    if not len(feedback):
        raise measure.MeasureError(f"no fb edge within {stop - release:.3g} s of the divider release")
    vreg = measure.window_mean(data["time"], data["v(xpll.vreg)"], release - 1e-9, release)
    print(f"start run at tune {tune:.4f} V: first fb edge {(feedback[0] - release) * 1e12:.0f} ps after the release, "
          f"vreg {vreg:.4f} V", flush=True)
    return feedback[0], vreg


def start_frequency(folder, name="start"):
    """The whole top's oscillator frequency from the divider release to the end of a start run."""
    data = measure.read_table(folder / f"{name}.txt", START_VECTORS)
    return measure.differential_frequency(data["time"], data["v(xpll.outp)"], data["v(xpll.outn)"],
                                          FIRST_REFERENCE + RELEASE_AFTER, data["time"][-1])


def start_runs(pool, folder, code, tune, vreg):
    """Submit the start run at the preset tune."""
    return [pool.submit(start_run, folder, code, tune, vreg, START_NAME)]


def tank_curve(sweep, code):
    """The tank deck's frequency against tune for one band, a cubic spline through the fit sweep."""
    return CubicSpline(FIT_TUNES, [sweep.frequency[(code, tune)] for tune in FIT_TUNES])


def scaled_lock_tune(curve, points, target=None, around=None):
    """Tune at which the tank deck's curve, scaled through the whole top's start runs, reaches the target.

    The whole top runs a nearly fixed share off the tank deck (0.05 to 0.8% in the start runs of the loop note),
    while its gain and the gain's curvature follow the tank's. One start run scales the curve by a fixed ratio; with
    two or more, the ratio runs as a line through the last two. With around given, the search keeps within
    LOCK_REACH_V of it, where the spline of the fit sweep moves one way (it can turn back where the band's curve
    flattens near 0 V)."""
    # The target follows use_reference, so it is read at each call
    target = TARGET_HZ if target is None else target
    (tune0, frequency0), *rest = points[-2:]
    ratio0 = frequency0 / float(curve(tune0))
    if rest:
        tune1, frequency1 = rest[0]
        if tune1 == tune0:
            raise measure.MeasureError(f"two start runs at one tune {tune0:.4f} V")
        slope = (frequency1 / float(curve(tune1)) - ratio0) / (tune1 - tune0)
    else:
        slope = 0.0
    low, high = FIT_TUNES[0], FIT_TUNES[-1]
    if around is not None:
        low, high = max(low, around - LOCK_REACH_V), min(high, around + LOCK_REACH_V)
    grid = np.linspace(low, high, 1201)
    values = np.asarray(curve(grid), float) * (ratio0 + slope * (grid - tune0))
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise measure.MeasureError("the scaled tank curve does not move one way with tune")
    if steps[0] < 0:
        grid, values = grid[::-1], values[::-1]
    if not values[0] <= target <= values[-1]:
        raise measure.MeasureError(f"the band's scaled curve spans {values[0] / 1e9:.4f} to {values[-1] / 1e9:.4f} GHz "
                                   f"from {min(grid):.3f} to {max(grid):.3f} V, short of the target {target / 1e9:.4f} GHz")
    return float(np.interp(target, values, grid))


def lock_start(folder, code, tune, vreg, runs, curve):
    """The tune at which the whole top runs at the target, and the first fb edge there: the first step from the
    start run at the preset tune along the tank deck's curve scaled through it, then along the curve scaled through
    the last two start runs.

    The first fb edge can come one div4 period earlier or later from one tune to another, as the release falls on
    either side of a div4 edge, so it is measured at the lock tune rather than interpolated. The run at the given
    tune also times the dividers' start for the stand-in."""
    points = [(tune, start_frequency(folder, START_NAME))]
    print(f"start run, whole top, pump off: tune {tune:.4f} V {points[0][1] / 1e9:.5f} GHz, "
          f"{(points[0][1] / TARGET_HZ - 1) * 100:+.3f}% off the target at the preset tune; the tank deck "
          f"{float(curve(tune)) / 1e9:.5f} GHz there", flush=True)

    # Step to the lock tune until a start run there is close enough to the target
    for index, name in enumerate(LOCK_NAMES):
        lock = scaled_lock_tune(curve, points, around=tune)
        if abs(lock - tune) > LOCK_REACH_V:
            raise measure.MeasureError(f"lock tune {lock:.4f} V lies over {LOCK_REACH_V} V from the preset tune "
                                       f"{tune:.4f} V")
        feedback, lock_vreg = start_run(folder, code, lock, vreg, name)
        points.append((lock, start_frequency(folder, name)))
        offset = points[-1][1] / TARGET_HZ - 1
        print(f"start run at lock tune {lock:.4f} V: {points[-1][1] / 1e9:.5f} GHz, {offset * 100:+.4f}% off the "
              f"target", flush=True)
        if abs(offset) <= LOCK_TOLERANCE:
            break
    return {"tune": lock, "feedback": feedback, "vreg": lock_vreg, "delay_feedback": runs[0][0]}


def report_drift(twin, volts):
    """Print the twin run's drift per counted cycle and its largest."""
    drifts, largest = twin_drift(twin, volts)
    print("twin drift per cycle over the counted cycles (ps): " + " ".join(f"{value * 1e12:.2f}" for value in drifts))
    print(f"twin_drift_ps = {largest * 1e12:.4g}", flush=True)
    return largest


def run_two(folder, code, tune, kvco, volts, settling_cycles, transistor_cycles, vreg, workers=2):
    """The settling run on the stand-in, then the transistor run with its phase step."""
    release = FIRST_REFERENCE + RELEASE_AFTER

    # Fit the stand-in and find the whole top's lock tune, side by side
    print(f"fit sweep of band {code} at tune {', '.join(map(str, FIT_TUNES))} V, and the divider start run", flush=True)
    with ThreadPoolExecutor(workers) as pool:
        started = start_runs(pool, folder, code, tune, vreg)
        swept = pool.submit(tank.sweep, [code], FIT_TUNES, (), folder, 1)
        sweep, runs = swept.result(), [job.result() for job in started]
    start = lock_start(folder, code, tune, vreg, runs, tank_curve(sweep, code))
    start_vreg = start["vreg"]
    parameters = fit(sweep, code)
    parameters.update(release=release, delay=start["delay_feedback"] - release, target=TARGET_HZ)
    print("stand-in fit: " + ", ".join(f"{tune_value:.2f} V {sweep.frequency[(code, tune_value)] / 1e9:.4f} GHz"
                                       for tune_value in FIT_TUNES), flush=True)
    print(f"stand-in loads: vreg {parameters['ireg'] * 1e3:.2f} mA, vclk {parameters['iclk'] * 1e3:.2f} mA; "
          f"divider delay {parameters['delay'] * 1e12:.0f} ps", flush=True)

    # Settling run
    top = settling_top(folder, parameters)
    reference = [FIRST_REFERENCE + index * PERIOD for index in range(settling_cycles + 1)]
    stop = reference[-1] + PERIOD / 2
    deck = loop_deck("menflat settling run", "menflat_settling", code, tune, reference, stop, "settling.txt",
                     max_step=SETTLING_MAX_STEP, includes=[STANDIN, top], enable=reference[1] + ENABLE_AFTER)
    print(f"settling run: behavioural oscillator and dividers, the rest on transistors, {settling_cycles} reference cycles",
          flush=True)
    _, settling_minutes = timed("settling run", lambda: spice.run(deck, folder, "settling", minutes=60))
    settling = measure.read_table(folder / "settling.txt", VECTORS, until=stop)
    print(f"settling_wall_minutes = {settling_minutes:.2f}", flush=True)

    # Keep going after a settling failure: the transistor run's figures still stand.
    try:
        values, errors, settled = settling_figures(settling, volts, settling_cycles)
        failure = None
    except measure.MeasureError as error:
        failure = f"settling run: {error}"
        print(f"{failure}; the transistor run still follows", flush=True)
        reference_edges, feedback_edges = edges(settling, volts)
        errors = order_errors(reference_edges[1:], feedback_edges)
        settled = tune - start_vreg
        values = None
    write_errors(folder / "settling_errors.txt", *errors, "settling run, behavioural oscillator and dividers")
    write_conditions(folder / "settling_conditions.json",
                     conditions(code, tune, errors[1][0], run="settling", cycles=settling_cycles, phase_step_ps=0,
                                divider_delay_ps=round(parameters["delay"] * 1e12, 1)))
    if values:
        print(f"settling run (behavioural oscillator and dividers, wall time {settling_minutes:.1f} min): initial error "
              f"{values['initial_error_ps']:.0f} ps, final {values['final_error_ps']:.1f} ps, tune - vreg settles at "
              f"{settled:.4f} V")
        print(f"lock_error_pct = {values['lock_error_pct']:.4g}", flush=True)

    # Start the transistor run at the whole top's lock tune, beside its twin without the step
    print(f"transistor run starts at the whole top's lock tune {start['tune']:.4f} V, "
          f"{(start['tune'] - settled - start_vreg) * 1e3:+.1f} mV from the settling run's", flush=True)
    data, twin, transistor_minutes = run_pair(folder, code, start["tune"], vreg, start["feedback"],
                                              transistor_cycles, workers)
    step_values, (reference_edges, feedback_edges) = step_figures(data, twin, volts, transistor_cycles, kvco)
    times, step_errors = order_errors(reference_edges, feedback_edges)
    write_errors(folder / "transistor_errors.txt", times, step_errors, "transistor run, every leaf on transistors")
    write_conditions(folder / "transistor_conditions.json",
                     conditions(code, start["tune"], step_errors[0] if len(step_errors) else float("nan"),
                                run="transistor", cycles=transistor_cycles, phase_step_ps=PHASE_STEP * 1e12,
                                step_edge=STEP_EDGE))
    print(f"transistor run (every leaf on transistors, wall time {transistor_minutes:.1f} min): tune - vreg moved "
          f"{step_values['tune_moved_mv']:.2f} mV against the twin run, {CORRECTION_CYCLES} cycles after the step")
    for name in ("count_error", "correction_sign", "power_mw"):
        print(f"{name} = {step_values[name]:.4g}")
    print(f"transistor_wall_minutes = {transistor_minutes:.2f}", flush=True)
    try:
        report_drift(twin, volts)
    except measure.MeasureError as error:
        failure = "; ".join(filter(None, [failure, f"twin drift: {error}"]))
    try:
        agreement(folder, sweep, code, start_vreg, data, twin, volts)
    except AGREEMENT_ERRORS as error:
        failure = "; ".join(filter(None, [failure, f"model agreement: {error}"]))
    if failure:
        raise measure.MeasureError(failure)
    return settling, errors


def run_pair(folder, code, tune, vreg, first_feedback, cycles, workers):
    """The transistor run with its reference phase step and a twin run without it, side by side.

    The first reference edge falls on the first fb edge of the start run. The pump is enabled just before that edge:
    enabled through the operating point, with tune held by its .ic, the operating point did not converge."""
    first = first_feedback - EDGE / 2
    stepped = [first + index * PERIOD + (PHASE_STEP if index >= STEP_EDGE else 0.0) for index in range(cycles + 1)]
    steady = [first + index * PERIOD for index in range(cycles + 1)]
    stop = stepped[-1] + PERIOD / 2

    def maker(name, reference):
        def make(unequal):
            return loop_deck(f"menflat transistor run{' without the step' if name == 'twin' else ''}", "menflat",
                             code, tune, reference, stop, f"{name}.txt", kick=None if unequal else vreg,
                             unequal=unequal, enable=first - ENABLE_BEFORE)
        return make

    decks = {name: maker(name, reference) for name, reference in (("transistor", stepped), ("twin", steady))}
    print(f"transistor run: every leaf on transistors, {cycles} reference cycles from tune {tune:.4f} V, reference "
          f"{PHASE_STEP * 1e12:+.0f} ps from edge {STEP_EDGE}, beside a twin run without the step", flush=True)

    def both():
        with ThreadPoolExecutor(workers) as pool:
            for done in [pool.submit(run_top, make, folder, name, 60) for name, make in decks.items()]:
                done.result()

    _, minutes = timed("transistor run", both)
    return (measure.read_table(folder / "transistor.txt", VECTORS, until=stop),
            measure.read_table(folder / "twin.txt", VECTORS, until=stop), minutes)


def step_response(data, twin, volts, release=FIRST_REFERENCE + RELEASE_AFTER):
    """The transistor loop's answer to the phase step: the stepped run's phase errors less the twin's, edge by edge,
    from the stepped edge on, so the start's own transient cancels. Every reference edge of both runs must have its
    feedback edge."""
    runs = []
    for run in (data, twin):
        reference, feedback = edges(run, volts)
        runs.append(measure.paired_errors(reference, feedback, release)[1])
    if len(runs[0]) != len(runs[1]):
        raise measure.MeasureError(f"the stepped run has {len(runs[0])} reference edges and its twin {len(runs[1])}")
    if len(runs[0]) <= STEP_EDGE:
        raise measure.MeasureError(f"{len(runs[0])} reference edges end before the step at edge {STEP_EDGE}")
    return (runs[0] - runs[1])[STEP_EDGE:]


def corner_params(folder, sweep, code, vreg):
    """Model parameters fitted at the corner for the phase-step comparison: the band's tank row (a cubic spline of
    the loop's fit sweep onto the model's 0.1 V steps), the pump's currents for every trim and the filter from
    their block runs, and vreg from the start run. The PFD reset, divider delays and start times keep their
    nominal design values."""
    params = model.read_params(NOMINAL)
    curve = CubicSpline(FIT_TUNES, [sweep.frequency[(code, tune)] for tune in FIT_TUNES])
    for step, tune in enumerate(model.TUNES):
        params["tank_hz"][(code, step)] = float(curve(tune))
    params["icp_up"], params["icp_dn"] = blocks.pump_table(folder)
    params.update(blocks.filter_fit(folder))
    params["vreg"] = vreg
    path = Path(folder) / "model_params.txt"
    corner = spice.corner()
    model.write_params(path, params, [
        f"written by menflat.loop at corner {corner['name']} for the phase-step comparison, {spice.netlist_source()}",
        f"fitted here: tank row of band {code}, pump currents, filter, vreg; the rest from {NOMINAL.name}"])
    return path


def agreement(folder, sweep, code, vreg, data, twin, volts):
    """The model's phase-step response against the transistor run's, on the same band and step."""
    transistor = step_response(data, twin, volts)
    params = corner_params(folder, sweep, code, vreg)
    modelled = model.step_response(params, code, RESET_CODE, 0.6, PHASE_STEP, len(transistor), REFERENCE_HZ,
                                   Path(folder) / "model_step")
    value = model.model_error_pct(transistor, modelled, PHASE_STEP)
    lines = ["# phase-step responses from the stepped edge on: transistor (stepped less twin) and model, in ps",
             "edge transistor_ps model_ps"]
    lines += [f"{STEP_EDGE + index} {a * 1e12:.2f} {b * 1e12:.2f}" for index, (a, b) in enumerate(zip(transistor, modelled))]
    (Path(folder) / "step_responses.txt").write_text("\n".join(lines) + "\n")
    print("phase-step response, transistor against model (ps): "
          + ", ".join(f"{a * 1e12:.0f}/{b * 1e12:.0f}" for a, b in zip(transistor, modelled)))
    print(f"model_error_pct = {value:.4g}", flush=True)
    return value


def plot(data, errors, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot(data["time"] * 1e9, data["v(xpll.tune)"], linewidth=0.8)
    upper.set_ylabel("tune (V)")
    upper.set_title(title, fontsize=9)
    lower.plot(errors[0] * 1e9, errors[1] * 1e12, ".-", markersize=3, linewidth=0.8)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (ns)")
    lower.axhline(0, color="gray", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}", flush=True)


# Each figure's worst over the two references
WORSE = {"lock_error_pct": max, "count_error": lambda values: max(values, key=abs), "correction_sign": min,
         "power_mw": max, "model_error_pct": max, "twin_drift_ps": lambda values: max(values, key=abs)}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def worse_figures(figures):
    """The worse of each figure over the references, as (value, reference), where every reference gave it; and for
    the others, the references that gave none."""
    worse, missing = {}, {}
    for name, pick in WORSE.items():
        values = {reference: found.get(name) for reference, found in figures.items()}
        absent = [reference for reference, value in values.items() if value is None]
        if absent or not values:
            missing[name] = absent
            continue
        value = pick(values.values())
        worse[name] = (value, next(reference for reference, other in values.items() if other == value))
    return worse, missing


def run_of(form, name):
    if name == "model_error_pct":
        return "model against the transistor step runs"
    if name == "twin_drift_ps":
        return "twin run without the step, every leaf on transistors"
    if form == "whole":
        return "whole run, every leaf on transistors"
    if name == "lock_error_pct":
        return "settling run, behavioural oscillator and dividers"
    return "transistor run, every leaf on transistors"


def run_references(arguments, folder, corner, standins):
    """One process for each reference, side by side, from one preset; the worse of each figure."""
    print("stepping the tank through every band for the presets of both references", flush=True)
    found = presets([reference * DIVIDE for reference in REFERENCES], folder)
    lock = threading.Lock()
    runs = {}

    # Share the bench's processes: a whole run holds one of its own, and the rest go round the references.
    forms = {reference: arguments.form or ("whole" if corner == "typical" and reference == REFERENCE_HZ else "two-run")
             for reference in REFERENCES}
    order = sorted(REFERENCES, key=lambda reference: (forms[reference] != "whole", reference != REFERENCE_HZ))
    spare = BENCH_PROCESSES - list(forms.values()).count("whole")
    if spare < len(order):
        raise spice.SimulationError(f"{BENCH_PROCESSES} processes cannot hold the runs of {len(order)} references")
    workers = {reference: spare // len(order) + (index < spare % len(order)) for index, reference in enumerate(order)}

    # Start one run for each reference, the whole run first
    for reference in order:
        code, tune, kvco, vreg = found[reference * DIVIDE]
        form = forms[reference]
        label = f"{reference / 1e6:.2f} MHz"
        out = folder / f"ref{reference / 1e6:.2f}"
        command = [sys.executable, "-m", "menflat.loop", "--reference", f"{reference:.8g}", "--form", form,
                   "--transistor-cycles", str(arguments.transistor_cycles), "--workers", str(workers[reference]),
                   "--preset", f"{code},{tune:.6f},{kvco:.6g},{vreg:.6f}",
                   "--out", str(out)]
        if arguments.cycles:
            command += ["--cycles", str(arguments.cycles)]
        if arguments.standins and form == "whole":
            command += ["--standins", arguments.standins]
        if arguments.plot and reference == REFERENCE_HZ:
            command += ["--plot", arguments.plot]
        print(f"{label}: {form} form, band {code}, tune {tune:.3f} V, {workers[reference]} ngspice process"
              f"{'es' if workers[reference] > 1 else ''} beside any whole run, in {out}", flush=True)
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        runs[reference] = {"label": label, "form": form, "process": process, "figures": {}}

    # Relay each run's lines, holding back its figures
    def relay(run):
        for line in run["process"].stdout:
            line = line.rstrip("\n")
            matched = FIGURE_LINE.match(line)
            try:
                matched and float(matched.group(2))
            except ValueError:
                matched = None
            with lock:
                if matched:
                    run["figures"][matched.group(1)] = float(matched.group(2))
                    print(f"[{run['label']}] {matched.group(1)}: {matched.group(2)}", flush=True)
                else:
                    print(f"[{run['label']}] {line}", flush=True)
        run["process"].wait()

    threads = [threading.Thread(target=relay, args=(run,)) for run in runs.values()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # Print the worse of each figure that both runs gave
    failures = [f"the {run['label']} run exited with {run['process'].returncode}"
                for run in runs.values() if run["process"].returncode]
    worse, missing = worse_figures({reference: run["figures"] for reference, run in runs.items()})
    for name, (value, reference) in worse.items():
        print(f"{name} = {value:.4g}")
        print(f"  from the {runs[reference]['label']} reference, {run_of(runs[reference]['form'], name)}", flush=True)
    for name, references in missing.items():
        print(f"{name} not printed: the {' and '.join(f'{hz / 1e6:.2f} MHz' for hz in references)} run gave none")
    if failures:
        sys.exit("loop: " + "; ".join(failures))


def main():
    timing.report("loop")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=("whole", "two-run"),
                        help="whole transistor run (default at typical and 156.25 MHz) or settling and transistor runs")
    parser.add_argument("--reference", type=float,
                        help="one reference in Hz; by default 155.52 and 156.25 MHz side by side, the worse figure printed")
    parser.add_argument("--standins", default="", help="whole form only: cells replaced by their stand-ins, comma separated")
    parser.add_argument("--cycles", type=int,
                        help=f"reference cycles of the whole run ({WHOLE_CYCLES}) or of the settling run ({SETTLING_CYCLES})")
    parser.add_argument("--workers", type=int, default=2,
                        help="ngspice processes at once besides the whole run, for one reference")
    parser.add_argument("--transistor-cycles", type=int, default=TRANSISTOR_CYCLES)
    parser.add_argument("--preset", help="band,tune (or band,tune,Kvco,vreg) to skip the preset runs")
    parser.add_argument("--plot", help="PNG of tune and phase error")
    parser.add_argument("--out", help="run folder")
    arguments = parser.parse_args()
    standins = [cell for cell in arguments.standins.split(",") if cell]
    corner = spice.corner()["name"]
    form = arguments.form or ("whole" if corner == "typical" else "two-run")

    # Put the loop bench ahead of every other in the core slots (menflat/slots.py): at typical its presets and start
    # runs lead to the whole transistor run, the longest chain of sign-off, and at the other corners its chain of
    # start, settling and transistor runs is the next longest. The whole run itself goes first of all.
    slots.bench_level("loop")
    if form == "two-run" and standins:
        sys.exit("loop: stand-ins by cell are for the whole form")
    if arguments.transistor_cycles < COUNT_CYCLES + STEP_EDGE - 1:
        sys.exit(f"loop: the transistor run needs {COUNT_CYCLES + STEP_EDGE - 1} cycles or more")
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "loop").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    volts = float(spice.corner()["vdd"])

    if arguments.reference is None:
        print(f"loop at {corner} at {' and '.join(f'{hz / 1e6:.2f}' for hz in REFERENCES)} MHz, in {folder}", flush=True)
        try:
            run_references(arguments, folder, corner, standins)
        except (spice.SimulationError, measure.MeasureError) as error:
            sys.exit(f"loop: {error}")
        return

    use_reference(arguments.reference)
    print(f"loop at {corner} and {REFERENCE_HZ / 1e6:.2f} MHz, {form} form, in {folder}", flush=True)
    try:
        if arguments.preset:
            words = arguments.preset.split(",")
            code, tune = int(words[0]), float(words[1])
            if len(words) == 4:
                kvco, vreg = float(words[2]), float(words[3])
            else:
                print("measuring the band at the preset tunes for the sign of Kvco", flush=True)
                found = preset_tunes([code], folder)
                kvco = measure.slope(PRESET_TUNES, [found["frequency"][(code, value)] for value in PRESET_TUNES], 0.6)
                vreg = found["vreg"]
        else:
            print("stepping the tank through every band for the preset", flush=True)
            code, tune, kvco, vreg = preset(standins, folder)
        if form == "whole":
            data, errors = run_whole(folder, code, tune, kvco, volts, arguments.cycles or WHOLE_CYCLES, standins, vreg,
                                     arguments.workers)
            title = f"whole transistor loop, {corner}, {REFERENCE_HZ / 1e6:.2f} MHz"
        else:
            data, errors = run_two(folder, code, tune, kvco, volts, arguments.cycles or SETTLING_CYCLES,
                                   arguments.transistor_cycles, vreg, arguments.workers)
            title = f"settling run, behavioural oscillator and dividers, {corner}, {REFERENCE_HZ / 1e6:.2f} MHz"
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"loop: {error}")

    if arguments.plot:
        plot(data, errors, arguments.plot, title)


if __name__ == "__main__":
    main()
