"""Model bench: block fits, loop bandwidth, supply jitter and the time-domain runs"""

import argparse
import math
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from menflat import fit, measure, slots, spice, timing

DIVIDE = 32
REFERENCES = (155.52e6, 156.25e6)
TUNES = fit.TUNES
SEARCH_TUNE = 0.6
SEARCH_COUNTS = 16
KEEP_COUNT = 510
RIPPLE_PP = 10e-3
RETURN_PHASES = 16
STEP_S = 320e-12
STEP_CYCLES = 120
STEP_READINGS = (80, 100, 120)

# Trim rule: the band that calibration finds tells a fast part from the others (see the model note).
TRIM_CODE = 1

TABLES = {"tank_hz": (16, 13), "icp_up": (4, 13), "icp_dn": (4, 13), "tail_share": (1, fit.TAIL_TABLE_POINTS),
          "tail_shift": (1, len(fit.TAIL_SHARES))}
SCALARS = ("filter_r", "filter_c1", "filter_c2", "pfd_reset", "wide_threshold", "fb_delay", "tap_delay", "cp_enable",
           "ldo_start", "bias_start", "vclamp", "vreg", "tail_tau")


class ModelError(ValueError):
    pass


class MissingRunner(ModelError):
    pass


# Parameter file
def write_params(path, params, comments):
    lines = [f"# {line}" for line in comments]
    for name, (codes, steps) in TABLES.items():
        for first in range(codes):
            for second in range(steps):
                lines.append(f"{name} {first} {second} {params[name][(first, second)]:.9g}")
    for name in SCALARS:
        lines.append(f"{name} 0 0 {params[name]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Tables as dicts keyed by (I, J), scalars as floats; every entry of the interface must be there."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    params = {name: {} for name in TABLES}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            name, first, second, value = words[0], int(words[1]), int(words[2]), float(words[3])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: not NAME I J VALUE: {line!r}") from None
        if len(words) != 4 or not math.isfinite(value):
            raise ModelError(f"{path}:{number}: not NAME I J VALUE: {line!r}")
        if name in TABLES:
            codes, steps = TABLES[name]
            if not (0 <= first < codes and 0 <= second < steps):
                raise ModelError(f"{path}:{number}: {name} index {first} {second} out of range")
            params[name][(first, second)] = value
        elif name in SCALARS:
            if (first, second) != (0, 0):
                raise ModelError(f"{path}:{number}: scalar {name} needs indices 0 0")
            params[name] = value
        else:
            raise ModelError(f"{path}:{number}: unknown entry {name}")
    for name, (codes, steps) in TABLES.items():
        if len(params[name]) != codes * steps:
            raise ModelError(f"{path}: {name} has {len(params[name])} of {codes * steps} entries")
    missing = [name for name in SCALARS if name not in params]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return params


# Tables against tune
def row(table, first):
    return np.array([table[(first, step)] for step in range(len(TUNES))])


def frequency_at(params, code, tune):
    return float(CubicSpline(TUNES, row(params["tank_hz"], code))(tune))


def kvco_at(params, code, tune):
    """Tank slope (Hz/V) at a tune voltage, from a cubic spline through the 0.1 V table."""
    return float(CubicSpline(TUNES, row(params["tank_hz"], code))(tune, 1))


def icp_at(params, trim, tune):
    """Mean of the up and down currents (A) at a tune voltage."""
    up = np.interp(tune, TUNES, row(params["icp_up"], trim))
    down = np.interp(tune, TUNES, row(params["icp_dn"], trim))
    return float((up + down) / 2)


def lock_tune(params, code, target):
    """Lowest tune on the rising part of the band's curve at which it reaches target, or None."""
    values = row(params["tank_hz"], code)
    for step in range(len(TUNES) - 1):
        low, high = values[step], values[step + 1]
        if high > low and low <= target <= high:
            spline = CubicSpline(TUNES, values)
            return float(brentq(lambda tune: spline(tune) - target, TUNES[step], TUNES[step + 1]))
    return None


# Band search as the sequencer runs it
def count(frequency, reference):
    """Both edges of the ÷16 tap over a 128-reference-cycle window."""
    return int(math.floor(SEARCH_COUNTS * frequency / reference + 1e-9))


def calibrate(params, reference, search=None):
    """Band code from the binary search at tune 0.6 V: a bit is kept while the count stays at or above 510.

    search gives the frequency of a code at 0.6 V where no whole table is at hand. Returns the code and its final
    count."""
    search = search or (lambda code: frequency_at(params, code, SEARCH_TUNE))
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if count(search(trial), reference) >= KEEP_COUNT:
            code = trial
    return code, count(search(code), reference)


# Linear loop in the phase domain
def open_loop(frequency, kvco, icp, r, c1, c2, divide=DIVIDE):
    """Loop gain of the type II, third-order loop: Icp·Z(s)·Kvco/(N·s), with Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(frequency, float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * impedance * kvco / (divide * s)


def closed_loop(frequency, kvco, icp, r, c1, c2, divide=DIVIDE):
    """Reference (or feedback delay) to output phase, one at low frequency."""
    gain = open_loop(frequency, kvco, icp, r, c1, c2, divide)
    return gain / (1 + gain)


def bandwidth(kvco, icp, r, c1, c2, divide=DIVIDE):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB)."""
    if kvco <= 0 or icp <= 0:
        raise ModelError(f"no loop with Kvco {kvco:g} Hz/V and Icp {icp:g} A")
    grid = np.geomspace(1e3, 1e10, 3000)
    magnitude = np.abs(closed_loop(grid, kvco, icp, r, c1, c2, divide))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ModelError("the closed loop does not fall 3 dB below 10 GHz")
    index = peak + int(below[0])

    def excess(logf):
        return abs(closed_loop(10 ** logf, kvco, icp, r, c1, c2, divide)) - 1 / math.sqrt(2)

    edge = 10 ** brentq(excess, math.log10(grid[index - 1]), math.log10(grid[index]))
    return edge, 20 * math.log10(max(magnitude[peak], 1.0))


def cases(params, rule=None):
    """For each reference: the calibrated band at its lock point, and every band at tune 0.6 V, with the trim code
    that the rule gives for the calibrated band."""
    rule = rule or trim_for_band
    found = []
    for reference in REFERENCES:
        code, final = calibrate(params, reference)
        trim = rule(code)
        tune = lock_tune(params, code, DIVIDE * reference)
        label = f"{reference / 1e6:.2f} MHz, band {code} (count {final}), trim {trim}"
        if tune is None:
            raise ModelError(f"{label}: the band does not reach {DIVIDE * reference / 1e9:.4f} GHz from 0 to 1.2 V")
        found.append({"case": f"{label} at its lock point", "code": code, "tune": tune, "reference": reference,
                      "trim": trim})
        for other in range(16):
            found.append({"case": f"band {other} at 0.6 V, trim {trim} of the {reference / 1e6:.2f} MHz part",
                          "code": other, "tune": SEARCH_TUNE, "trim": trim})
    for case in found:
        case["kvco"] = kvco_at(params, case["code"], case["tune"])
        case["icp"] = icp_at(params, case["trim"], case["tune"])
        case["bw"], case["peaking"] = bandwidth(case["kvco"], case["icp"], params["filter_r"], params["filter_c1"],
                                                params["filter_c2"])
    return found


def bandwidth_figures(found):
    low = min(found, key=lambda case: case["bw"])
    high = max(found, key=lambda case: case["bw"])
    peak = max(found, key=lambda case: case["peaking"])
    return {"bw_min_mhz": (low["bw"] / 1e6, low), "bw_max_mhz": (high["bw"] / 1e6, high),
            "peaking_db": (peak["peaking"], peak)}


def trim_for_band(band):
    """Pump trim code of a part that calibrated to band: the reset code 1 at every band, because with the
    Kvco-flattened bank that one code holds the bandwidth rows at the typical, slow and fast processes."""
    if not 0 <= band <= 15:
        raise ModelError(f"no band {band}")
    return TRIM_CODE


def best_trim(case_sets):
    """The code whose worst bandwidth lies deepest inside 3.5 to 6.5 MHz, in ratio, over every case set given."""
    scores = {}
    for trim, found in case_sets.items():
        bws = [case["bw"] for found_cases in found for case in found_cases]
        scores[trim] = min(math.log(min(bws) / 3.5e6), math.log(6.5e6 / max(bws)))
    return max(scores, key=scores.get), scores


# Supply jitter
def supply_jitter(frequency, fits, case):
    """Fabric jitter (s pk-pk) for RIPPLE_PP on the 1.2 V rail at one ripple frequency, by term."""
    h = complex(closed_loop(frequency, case["kvco"], case["icp"], fits["filter_r"], fits["filter_c1"], fits["filter_c2"]))
    osc = fit.rejection_at(frequency, fits["rejection_hz"], fits["rejection_osc"])
    clk = fit.rejection_at(frequency, fits["rejection_hz"], fits["rejection_clk"])
    millivolts = RIPPLE_PP * 1e3
    terms = {
        "vclk_paths": millivolts * clk * abs(fits["fabric_per_mv_vclk"] - h * fits["fb_per_mv_vclk"]),
        "vreg_paths": millivolts * osc * abs(fits["fabric_per_mv_vreg"] - h * fits["fb_per_mv_vreg"]),
        "vdd_paths": millivolts * abs(fits["fabric_per_mv_vdd"] - h * fits["fb_per_mv_vdd"]),
        # Peak-to-peak phase of the pushed oscillator, in time, through the loop's high-pass.
        "pushing": 2 * abs(fits["pushing"]) * (RIPPLE_PP / 2) * osc * abs(1 - h)
        / (2 * math.pi * frequency * case["frequency"]),
        "pattern": fits["fabric_pattern"],
    }
    return terms


def jitter_sweep(fits, found, frequencies=fit.RIPPLE_FREQUENCIES):
    """Worst total over the ripple frequencies and the lock cases given: (seconds, frequency, case, terms)."""
    worst = None
    for case in found:
        for frequency in frequencies:
            terms = supply_jitter(frequency, fits, case)
            total = sum(terms.values())
            if worst is None or total > worst[0]:
                worst = (total, frequency, case, terms)
    if worst is None:
        raise ModelError("no case or frequency for the supply jitter")
    return worst


# Time-domain runs on the real-number model
def runner():
    try:
        from menflat import logic
    except ImportError:
        raise MissingRunner("menflat.logic is missing, so the real-number model cannot run") from None
    if not hasattr(logic, "run_model"):
        raise MissingRunner("menflat.logic has no run_model")
    return logic.run_model


def time_figures(params_path, folder, trim, run=None, pool=None):
    """Cold start at 155.52 MHz, and relock over 16 return phases after a 2 us loss, with the part's trim code.

    With a pool the 17 runs go side by side."""
    run = run or runner()
    folder = Path(folder)
    reference = REFERENCES[0]
    jobs = [("cold_start", folder / "cold_start", {"fref_hz": reference, "trim": trim})]
    phases = [index / RETURN_PHASES for index in range(RETURN_PHASES)]
    jobs += [("relock", folder / f"relock_{index:02d}", {"fref_hz": reference, "return_phase": phase, "loss_us": 2,
                                                         "trim": trim})
             for index, phase in enumerate(phases)]
    results = each(pool, lambda job: run(str(params_path), job[0], job[1], **job[2]), jobs)

    cold = results[0]
    if need(cold, "cal_fail", "cold_start"):
        raise ModelError("calibration failed in the cold start")
    figures = {"search_windows": cold.get("windows"), "en_bias_at": need(cold, "en_bias_at", "cold_start")}
    if "cold_start_failure" in cold:
        figures["cold_start_failure"] = cold["cold_start_failure"]
    else:
        figures["cold_start_us"] = need(cold, "cold_start_us", "cold_start")
    relocks, changes, detects = [], [], []
    for result, phase in zip(results[1:], phases):
        relocks.append((need(result, "relock_us", "relock"), phase))
        changes.append(need(result, "codes_changed", "relock"))
        detects.append(need(result, "lor_detect_periods", "relock"))
    worst = max(relocks)
    figures.update(relock_us=worst[0], relock_phase=worst[1], codes_changed=max(changes), lor_detect_periods=max(detects))
    return figures


def each(pool, function, items):
    """function of every item in order, through the pool if one is given."""
    if pool is None:
        return [function(item) for item in items]
    return [future.result() for future in [pool.submit(function, item) for item in items]]


def need(result, name, scenario):
    if not isinstance(result, dict) or name not in result:
        raise ModelError(f"the {scenario} run returned no {name}")
    value = result[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"the {scenario} run returned {name} = {value!r}")
    return value


def step_response(params, band, trim, tune, step_s, cycles, fref_hz, folder, run=None):
    """Phase error (s) at each reference edge from the stepped one on, less the error at the edge before the step,
    from the real-number model."""
    run = run or runner()
    result = run(str(params), "phase_step", str(folder), fref_hz=fref_hz, band=band, trim=trim, tune=tune,
                 step_s=step_s, cycles=cycles)
    if not isinstance(result, dict) or "errors" not in result:
        raise ModelError("the phase_step run returned no errors")
    errors = np.asarray(result["errors"], float)
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("the phase_step errors are empty or not finite")
    before = need(result, "before", "phase_step")
    return errors - before


def step_cases(params, rule=None):
    """The lowest-gain bandwidth case and the calibrated lock point of each reference, each with the reference that
    puts the loop at the case's tune."""
    found = cases(params, rule)
    lowest = min(found, key=lambda case: case["bw"])
    picked = [dict(lowest, label=f"lowest-gain band {lowest['code']}")]
    if "reference" not in lowest:
        # A band at 0.6 V is not a lock point of either reference, so run it at 1/32 of its own frequency there.
        picked[0]["reference"] = frequency_at(params, lowest["code"], lowest["tune"]) / DIVIDE
    for case in found:
        if "reference" in case and case is not lowest:
            picked.append(dict(case, label=f"calibrated band {case['code']} of {case['reference'] / 1e6:.2f} MHz"))
    return picked


def settling_shares(errors, readings=STEP_READINGS):
    """The lock row's figure read after each count of cycles: the largest error over the 16 cycles before it, as a
    percentage of the first error."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ModelError("phase errors must be a list of finite values")
    shares = {}
    for cycles in readings:
        if len(errors) < cycles:
            raise ModelError(f"{len(errors)} phase errors end before cycle {cycles}")
        try:
            shares[cycles] = measure.lock_error_pct(errors[:cycles])
        except measure.MeasureError as error:
            raise ModelError(f"no reading at {cycles} cycles: {error}") from None
    return shares


def phase_step_figures(params_path, folder, step_s=STEP_S, cycles=STEP_CYCLES, run=None, pool=None):
    """Phase step on the lowest-gain case and on each calibrated lock point, with the trim that the part carries."""
    run = run or runner()
    params = read_params(params_path)
    folder = Path(folder)

    def one(indexed):
        index, case = indexed
        raw = {}

        # Keep the static error before the step, which the lock row counts too
        def recorded(*arguments, **options):
            result = run(*arguments, **options)
            raw.update(result if isinstance(result, dict) else {})
            return result

        response = step_response(params_path, case["code"], case["trim"], case["tune"], step_s, cycles,
                                 case["reference"], folder / f"case_{index}", recorded)
        if len(response) != cycles:
            raise ModelError(f"{case['label']}: {len(response)} phase errors, not {cycles}")
        errors = response + raw["before"]
        return dict(case, before=raw["before"], errors=errors, shares=settling_shares(errors))

    return each(pool, one, list(enumerate(step_cases(params))))


def worst_shares(results, readings=STEP_READINGS):
    """Largest share at each reading over the cases, with the case that gave it."""
    if not results:
        raise ModelError("no phase-step case")
    return {cycles: max(((result["shares"][cycles], result) for result in results), key=lambda pair: pair[0])
            for cycles in readings}


def step_lines(results, step_s=STEP_S):
    lines = []
    for result in results:
        shares = ", ".join(f"{cycles} cycles {share:.2f} %" for cycles, share in result["shares"].items())
        lines.append(f"  phase step from {step_s * 1e12:.0f} ps, {result['label']} at {result['reference'] / 1e6:.3f} MHz "
                     f"(tune {result['tune']:.3f} V, trim {result['trim']}, bandwidth {result['bw'] / 1e6:.2f} MHz, "
                     f"static error {result['before'] * 1e12:.2f} ps): {shares} (model)")
    for cycles, (share, result) in worst_shares(results).items():
        lines.append(f"  phase step worst at {cycles} cycles: {share:.2f} % on the {result['label']} (model)")
    return lines


def report_phase_step(params_path, folder, failures, run=None, pending=None):
    """Print the phase-step lines, or add the reason to the bench's failures. pending is a future of the
    phase_step_figures results when they were started beside other runs."""
    print("phase step on the real-number model, lowest-gain case and calibrated bands:", flush=True)
    try:
        results = pending.result() if pending is not None else phase_step_figures(params_path, folder, run=run)
        lines = step_lines(results)
    except Exception as error:
        failures.append(f"phase step not read: {error}")
        return
    for line in lines:
        print(line, flush=True)


def model_error_pct(transistor_errors, model_errors, step):
    """Largest difference of two phase-step responses, edge by edge, as a percentage of the step."""
    transistor, model = np.asarray(transistor_errors, float), np.asarray(model_errors, float)
    if transistor.ndim != 1 or model.ndim != 1 or len(transistor) == 0:
        raise ModelError("phase-step responses must be non-empty lists")
    if len(transistor) != len(model):
        raise ModelError(f"responses of {len(transistor)} and {len(model)} edges cannot be compared")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ModelError("a phase-step response holds a value that is not finite")
    if step == 0 or not math.isfinite(step):
        raise ModelError("the step must be finite and non-zero")
    return 100 * float(np.max(np.abs(transistor - model))) / abs(step)


# Bench
def decibels(gain):
    return 20 * math.log10(gain)


def thread_count():
    """Threads for the bench's runs: MENFLAT_WORKERS if set, else one for each core slot."""
    value = os.environ.get("MENFLAT_WORKERS")
    if not value:
        return slots.count()
    if not value.isdigit() or int(value) < 1:
        raise ModelError(f"MENFLAT_WORKERS must be a whole number of 1 or more, not {value!r}")
    return int(value)


def divider_or_error(folder, vreg, vclk):
    """The divider fit, or the reason why the chain gives none."""
    try:
        return fit.divider_fit(folder, vreg, vclk)
    except (fit.FitError, measure.MeasureError) as error:
        # The chain ran but did not divide: keep the figures that need no divider fit.
        return {"divider_error": str(error)}


def measure_blocks(folder, pool):
    """Every block run at the corner, side by side through pool. The divider chain starts once the regulators give
    its supplies, so it comes back as a future of its own with the fits of the other blocks."""
    runs = {name: pool.submit(function, folder) for name, function in (
        ("tank", fit.tank_table), ("regulators", fit.regulator_fit), ("filter", fit.filter_fit),
        ("pump", fit.pump_table), ("enable", fit.enable_fit), ("pfd", fit.pfd_fit), ("tail", fit.tail_fit))}
    fits = {}

    print("regulators and bias: levels, start and rejection", flush=True)
    fits.update(runs["regulators"].result())
    dividers = pool.submit(divider_or_error, folder, fits["vreg"], fits["vclk"])
    print(f"  vreg {fits['vreg']:.4f} V, vclk {fits['vclk']:.4f} V, vclamp {fits['vclamp']:.4f} V, "
          f"bias start {fits['bias_start'] * 1e9:.0f} ns, regulator start {fits['ldo_start'] * 1e9:.0f} ns", flush=True)
    for hz in (1e6, 5e6, 20e6, 50e6):
        print(f"  rejection at {hz / 1e6:g} MHz: vreg {decibels(fit.rejection_at(hz, fits['rejection_hz'], fits['rejection_osc'])):.1f} dB, "
              f"vclk {decibels(fit.rejection_at(hz, fits['rejection_hz'], fits['rejection_clk'])):.1f} dB", flush=True)

    print("filter: R, C1 and C2 by AC on the tune node", flush=True)
    fits.update(runs["filter"].result())
    print("pump: up and down currents against tune, every trim", flush=True)
    fits["icp_up"], fits["icp_dn"] = runs["pump"].result()
    print("pump: recovery after en", flush=True)
    fits.update(runs["enable"].result())
    print(f"  {fits['cp_enable'] * 1e9:.1f} ns", flush=True)
    print("pfd: pulse widths and wide flag", flush=True)
    fits.update(runs["pfd"].result())
    print(f"  shortest pulse {fits['pfd_reset'] * 1e12:.0f} ps, wide above {fits['wide_up'] * 1e12:.0f} ps (up) "
          f"and {fits['wide_dn'] * 1e12:.0f} ps (dn)", flush=True)
    print(f"tank: 16 band codes, tune 0 to 1.2 V from {len(fit.TABLE_TUNES)} points a code in one run", flush=True)
    fits["tank_hz"] = runs["tank"].result()
    print("tail: start through the mirror's gate filter, and the oscillator with the tail held", flush=True)
    fits.update(runs["tail"].result())
    return fits, dividers


def start_random_jitter(pool, folder, fits, lock_cases, workers):
    """Start the oscillator's noise at the 156.25 MHz lock point and the loop-side noise runs. Returns a function
    that finishes the estimate once every fit is in."""
    from menflat import budget
    try:
        oscillator_noise = budget.oscillator_runner()
    except budget.MissingOscillator as error:
        # Keep the error: the name is cleared when the except block ends.
        def missing(error=error):
            raise error
        return missing
    case = lock_cases[-1]
    oscillator = pool.submit(oscillator_noise, folder, case["code"], case["tune"], workers=workers)
    # The loop-side runs need the regulated levels and the trim alone, so they start before the divider fit.
    noise = pool.submit(budget.loop_noise, folder, dict(fits), lock_cases[0]["trim"], 0.6, workers)

    def finish():
        return budget.estimate(folder, fits, lock_cases, workers, oscillator=lambda *arguments, **options: oscillator.result(),
                               noise=noise.result(), shared_oscillator=True)
    return finish


def print_random_jitter(finish, failures):
    from menflat import budget
    try:
        for line in budget.report(finish()):
            print(line, flush=True)
    except budget.MissingOscillator as error:
        print(f"rj_ps not printed: {error}")
    except Exception as error:
        # The oscillator's runs raise their own errors too; any of them fails the bench at its end.
        failures.append(f"random jitter not estimated: {error}")


def print_time_figures(pending, failures):
    """Print the time-domain figures and return them, or None where they were not computed."""
    try:
        figures = pending.result()
    except MissingRunner as error:
        # Leave the four figures unprinted, so that their rows read as not measured while the others are judged.
        print(f"time-domain figures not printed: {error}")
        return None
    except ModelError as error:
        failures.append(f"time-domain figures not computed: {error}")
        return None
    except Exception as error:
        failures.append(f"the real-number model failed: {error}")
        return None
    for name, value in figures.items():
        if name == "relock_phase":
            print(f"  worst relock at return phase {value:.4f} of a reference period")
        elif name == "cold_start_failure":
            print(f"cold start at 155.52 MHz did not lock: {value}")
            failures.append(f"the cold start did not lock ({value})")
        elif name not in ("search_windows", "en_bias_at"):
            print(f"{name} = {value:.4g}")
    return figures


# Band search against the tail's start
def tail_shift_at(shifts, share, shares=fit.TAIL_SHARES):
    """Oscillator shift (Hz) at a tail share, as the model's oscillator takes it: held below the lowest share,
    straight between shares, and the last segment carried on above the settled share."""
    share = np.asarray(share, float)
    values = np.array([shifts[(0, k)] for k in range(len(shares))])
    inside = np.interp(share, shares, values)
    above = values[-1] + (share - shares[-1]) * (values[-1] - values[-2]) / (shares[-1] - shares[-2])
    return np.where(share > shares[-1], above, inside)


def search_offsets(start, shifts, windows, en_bias_at, points=201):
    """The oscillator's distance from its settled frequency in each search window, with the tail where the start
    run leaves it: (band, open and close after en_bias, share at both, shift at both, mean shift over the window)
    for each window."""
    if not windows:
        raise ModelError("the cold start logged no search window")
    time, share = np.asarray(start["time"], float), np.asarray(start["share"], float)
    rows = []
    for begin, end, band in windows:
        if end is None:
            rows.append({"band": band, "open_us": (begin - en_bias_at) * 1e6, "close_us": None})
            continue
        since = np.linspace(begin - en_bias_at, end - en_bias_at, points)
        if since[0] < 0:
            raise ModelError(f"a search window opens {-since[0] * 1e6:.3f} us before en_bias rises")
        if since[-1] > time[-1]:
            raise ModelError(f"a search window closes {since[-1] * 1e6:.2f} us after en_bias, past the tail start run")
        held = np.interp(since, time, share)
        moved = tail_shift_at(shifts, held)
        rows.append({"band": band, "open_us": since[0] * 1e6, "close_us": since[-1] * 1e6, "share_open": held[0],
                     "share_close": held[-1], "shift_open": moved[0], "shift_close": moved[-1],
                     "shift_mean": float(np.mean(moved))})
    return rows


def print_search(figures, fits, failures):
    """The oscillator in each search window of the cold start, and search_offset_mhz, the largest mean distance."""
    if not figures or not figures.get("search_windows"):
        failures.append("no search window from the cold start, so search_offset_mhz is not computed")
        return
    try:
        rows = search_offsets(fits["tail_start"], fits["tail_shift"], figures["search_windows"], figures["en_bias_at"])
    except ModelError as error:
        failures.append(f"search_offset_mhz not computed: {error}")
        return
    print(f"band search of the cold start at 155.52 MHz, with the tail as its start run leaves it and the shift of the "
          f"held-tail run on band {fits['tail_code']}:")
    for number, row in enumerate(rows, 1):
        if row["close_us"] is None:
            print(f"  window {number}, band {row['band']}: opens {row['open_us']:.2f} us after en_bias and is still open "
                  f"when the run ends, so it counts nothing")
            continue
        settled = frequency_at(fits, row["band"], SEARCH_TUNE)
        print(f"  window {number}, band {row['band']}: {row['open_us']:.2f} to {row['close_us']:.2f} us after en_bias, "
              f"tail {row['share_open']:.4f} to {row['share_close']:.4f} of its settled current, "
              f"{(settled + row['shift_open']) / 1e9:.4f} to {(settled + row['shift_close']) / 1e9:.4f} GHz against "
              f"{settled / 1e9:.4f} GHz settled, mean {row['shift_mean'] / 1e6:+.2f} MHz")
    worst = max((row for row in rows if row["close_us"] is not None), key=lambda row: abs(row["shift_mean"]))
    print(f"search_offset_mhz = {abs(worst['shift_mean']) / 1e6:.4g}")


def main():
    timing.report("model")
    slots.bench_level("model")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--workers", type=int, default=thread_count(),
                        help="threads for the block, noise and model runs; every simulator also waits for a core slot")
    arguments = parser.parse_args()
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "model").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner()
    started = clock.time()
    failures = []
    workers = max(arguments.workers, 1)

    with ThreadPoolExecutor(workers) as pool:
        try:
            fits, dividers = measure_blocks(folder, pool)
            found = cases(fits)
            lock_cases = [case for case in found if "reference" in case]
            band, tune = lock_cases[-1]["code"], lock_cases[-1]["tune"]
            pushing = pool.submit(fit.pushing_fit, folder, band, tune, fits["vreg"])
            random_jitter = start_random_jitter(pool, folder, fits, lock_cases, workers)
            print("dividers: delays, supply sensitivity and fabric pattern", flush=True)
            fits.update(dividers.result())
            if "divider_error" in fits:
                print(f"  the divider chain gives no delays at this corner: {fits['divider_error']}", flush=True)
            print(f"pushing: band {band} at tune {tune:.3f} V", flush=True)
            fits["pushing"] = pushing.result()
        except (spice.SimulationError, measure.MeasureError, fit.FitError, ModelError) as error:
            pool.shutdown(wait=False, cancel_futures=True)
            sys.exit(f"model: {error}")

        print("bandwidth cases, trim code from the calibrated band:")
        for case in found:
            print(f"  {case['case']}: tune {case['tune']:.3f} V, Kvco {case['kvco'] / 1e6:.1f} MHz/V, "
                  f"Icp {case['icp'] * 1e6:.1f} uA, bandwidth {case['bw'] / 1e6:.2f} MHz, peaking {case['peaking']:.2f} dB")
        for name, (value, case) in bandwidth_figures(found).items():
            print(f"{name} = {value:.4g}")
            print(f"  from {case['case']}")

        if "divider_error" in fits:
            print(f"dj_ps and the time-domain figures not printed: the divider chain does not divide at this corner "
                  f"({fits['divider_error']}), so the model has no divider delays or supply sensitivities")
            pool.shutdown(wait=False, cancel_futures=True)
            print(f"wall_minutes = {(clock.time() - started) / 60:.2f}")
            return

        params_path = folder / "model_params.txt"
        write_params(params_path, fits, [
            f"fitted by menflat.model at corner {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C)",
            f"from the block runs in this folder, {spice.netlist_source()}"])
        print(f"wrote {params_path}", flush=True)

        # Start the 20 Icarus runs beside the noise runs
        with ThreadPoolExecutor(workers) as icarus, ThreadPoolExecutor(2) as callers:
            trim = lock_cases[0]["trim"]
            times = callers.submit(time_figures, params_path, folder, trim, None, icarus)
            steps = callers.submit(phase_step_figures, params_path, folder / "phase_step", pool=icarus)

            for case in lock_cases:
                case["frequency"] = frequency_at(fits, case["code"], case["tune"])
            total, frequency, case, terms = jitter_sweep(fits, lock_cases)
            print("dj_ps = " + f"{total * 1e12:.4g}")
            print(f"  worst at {frequency / 1e6:.2f} MHz ripple, {case['case']}: "
                  + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in terms.items()))

            # Random jitter, estimated from .noise and impulse sensitivity
            print_random_jitter(random_jitter, failures)
            print_search(print_time_figures(times, failures), fits, failures)

            # Phase step at the part's trim, read as the lock row reads it (R9)
            report_phase_step(params_path, folder / "phase_step", failures, pending=steps)

    print(f"wall_minutes = {(clock.time() - started) / 60:.2f}")
    if failures:
        sys.exit("model: " + "; ".join(failures))


if __name__ == "__main__":
    main()
