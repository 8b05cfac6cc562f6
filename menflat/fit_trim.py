"""Trim code per process and band hold across temperature"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from menflat import fit, measure, model, spice

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
ENDS = (-40, 125)


def process_corners():
    """The process's own corner of the specification's limits, at each temperature."""
    limits = tomllib.loads(spice.LIMITS.read_text())["corner"]
    made = {}
    for process in PROCESSES:
        base = next(entry for entry in limits if entry["process"] == process)
        for temperature in TEMPERATURES:
            name = f"trim_{process}_{'m' if temperature < 0 else ''}{abs(temperature)}"
            made[(process, temperature)] = dict(base, name=name, temp=temperature)
    return made


def corner_fit(folder, corner):
    """Pump, filter, every band at 0.6 V and the calibrated band for each reference, at one corner."""
    os.environ["MENFLAT_CORNER"] = corner["name"]
    folder = Path(folder) / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    print(f"{corner['name']}: pump, filter and the band search", flush=True)
    params = {}
    params["icp_up"], params["icp_dn"] = fit.pump_table(folder)
    params.update(fit.filter_fit(folder))
    search = fit.tank_codes_at(model.SEARCH_TUNE, folder)
    calibrated = {reference: model.calibrate(params, reference, search.get) for reference in model.REFERENCES}
    return folder, params, search, calibrated


def band_curves(folder, codes, corner):
    os.environ["MENFLAT_CORNER"] = corner["name"]
    return {code: fit.tank_code(code, folder) for code in sorted(codes)}


def lock_case(params, curve, code, reference):
    """Lock tune and Kvco of one band from its curve, or None where the band cannot reach the target."""
    table = dict(params, tank_hz={(code, step): value for step, value in enumerate(curve)})
    for other in range(16):
        for step in range(len(model.TUNES)):
            table["tank_hz"].setdefault((other, step), curve[step])
    tune = model.lock_tune(table, code, model.DIVIDE * reference)
    if tune is None:
        return None
    return {"tune": tune, "kvco": model.kvco_at(table, code, tune), "table": table}


def shortfall(curve, target):
    """How far (Hz) the target lies outside the band's span over 0 to 1.2 V."""
    return max(min(curve) - target, target - max(curve), 0.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "run" / "trim"))
    parser.add_argument("--processes", default=",".join(PROCESSES))
    arguments = parser.parse_args()
    corners = process_corners()
    spice.CROSSINGS.extend(corners.values())
    report, failures = [], []

    try:
        for process in arguments.processes.split(","):
            fitted, curves = {}, {}
            for temperature in TEMPERATURES:
                fitted[temperature] = corner_fit(arguments.out, corners[(process, temperature)])
                for reference, (code, final) in fitted[temperature][3].items():
                    print(f"  {temperature} C, {reference / 1e6:.2f} MHz: band {code}, count {final}", flush=True)

            # Curves of every band calibrated at either end, at both ends, and of the 27 C bands at 27 C
            end_bands = {code for temperature in ENDS for code, _ in fitted[temperature][3].values()}
            for temperature in TEMPERATURES:
                folder = fitted[temperature][0]
                codes = end_bands if temperature in ENDS else {code for code, _ in fitted[temperature][3].values()}
                curves[temperature] = band_curves(folder, codes, corners[(process, temperature)])

            # Bandwidth of each calibrated lock point with each trim code
            sets = {trim: [] for trim in range(4)}
            rows = []
            for temperature in TEMPERATURES:
                _, params, _, calibrated = fitted[temperature]
                for reference, (code, final) in calibrated.items():
                    case = lock_case(params, curves[temperature][code], code, reference)
                    if case is None:
                        failures.append(f"{process} {temperature} C {reference / 1e6:.2f} MHz: band {code} misses the target")
                        continue
                    results = []
                    for trim in range(4):
                        icp = model.icp_at(params, trim, case["tune"])
                        bw, peaking = model.bandwidth(case["kvco"], icp, params["filter_r"], params["filter_c1"],
                                                      params["filter_c2"])
                        sets[trim].append([{"bw": bw}])
                        results.append((bw, peaking))
                    rows.append((temperature, reference, code, case["tune"], case["kvco"], results))
            chosen, scores = model.best_trim(sets)
            report.append(f"## process {process}")
            report.append("| temp (C) | ref (MHz) | band | lock tune (V) | Kvco (MHz/V) | "
                          + " | ".join(f"trim {trim} bw (MHz), peaking (dB)" for trim in range(4)) + " |")
            report.append("|---" * 9 + "|")
            for temperature, reference, code, tune, kvco, results in rows:
                report.append(f"| {temperature} | {reference / 1e6:.2f} | {code} | {tune:.3f} | {kvco / 1e6:.1f} | "
                              + " | ".join(f"{bw / 1e6:.2f}, {peaking:.2f}" for bw, peaking in results) + " |")
            chosen_bws = [bws for bws in sets[chosen]]
            low = min(case[0]["bw"] for case in chosen_bws) / 1e6
            high = max(case[0]["bw"] for case in chosen_bws) / 1e6
            verdict = "holds" if low >= 3.5 and high <= 6.5 else "misses"
            ruled = [results[model.trim_for_band(code)][0] / 1e6 for _, _, code, _, _, results in rows]
            if ruled:
                report.append(f"\nTrim rule (code {model.TRIM_CODE} at every band): bandwidth {min(ruled):.2f} to "
                              f"{max(ruled):.2f} MHz at the lock points.")
                if min(ruled) < 3.5 or max(ruled) > 6.5:
                    failures.append(f"{process}: the trim rule gives {min(ruled):.2f} to {max(ruled):.2f} MHz")
            report.append(f"\nBest single code {chosen}: bandwidth {low:.2f} to {high:.2f} MHz over the three "
                          f"temperatures and both references, which {verdict} 3.5 to 6.5 MHz "
                          f"(margin score {scores[chosen]:+.3f}, natural log).")

            # Band hold: calibrated at one end, run at the other
            report.append("\n| calibrated at (C) | ref (MHz) | band | run at (C) | lock tune there (V) | result |")
            report.append("|---|---|---|---|---|---|")
            for start, other in ((-40, 125), (125, -40)):
                for reference, (code, _) in fitted[start][3].items():
                    curve = curves[other][code]
                    target = model.DIVIDE * reference
                    case = lock_case(fitted[other][1], curve, code, reference)
                    if case is None:
                        result = f"misses by {shortfall(curve, target) / 1e6:.1f} MHz"
                        failures.append(f"{process}: band {code} from {start} C misses at {other} C")
                    else:
                        result = "holds" if 0.1 <= case["tune"] <= 1.1 else "reaches the target only near a rail"
                    tune = f"{case['tune']:.3f}" if case else "none"
                    report.append(f"| {start} | {reference / 1e6:.2f} | {code} | {other} | {tune} | {result} |")
            report.append("")
            print("\n".join(report[-20:]), flush=True)
    except (spice.SimulationError, measure.MeasureError, fit.FitError, model.ModelError) as error:
        sys.exit(f"trim: {error}")

    text = "\n".join(report) + "\n"
    Path(arguments.out, f"trim_{arguments.processes.replace(',', '_')}.md").write_text(text)
    print(text)
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
