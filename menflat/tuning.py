"""Frequency and Kvco per band code"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from menflat import measure, spice, tank, timing

TUNES = (0.3, 0.45, 0.55, 0.6, 0.65, 0.8, 0.9)
DIVIDE_TUNES = (0.3, 0.6, 0.9)


def figures(sweep):
    """The specification's tuning figures from a sweep of every code."""
    codes = sorted({code for code, _ in sweep.frequency})
    spans, kvco = [], {}
    for code in codes:
        values = [sweep.frequency[(code, tune)] for tune in TUNES]
        spans.append((min(values), max(values)))
        kvco[code] = measure.slope(TUNES, values, 0.6)
    every = [value for span in spans for value in span]
    return {
        "fmin_ghz": min(every) / 1e9,
        "fmax_ghz": max(every) / 1e9,
        "overlap_mhz": measure.band_overlap(spans) / 1e6,
        "kvco_ratio": measure.spread_ratio(list(kvco.values())),
        "divide_errors": len(sweep.divide_errors),
    }, kvco


def table(sweep, kvco):
    """Per-code lines: frequency at each tune, Kvco at 0.6 V and its share at 0.45 and 0.8 V."""
    lines = ["code  " + "  ".join(f"{tune:.2f} V" for tune in TUNES) + "   Kvco(0.6)  K(0.45)/K  K(0.8)/K"]
    for code in sorted(kvco):
        values = [sweep.frequency[(code, tune)] for tune in TUNES]
        low = measure.slope(TUNES, values, 0.45) / kvco[code]
        high = measure.slope(TUNES, values, 0.8) / kvco[code]
        lines.append(f"{code:4d}  " + "  ".join(f"{value / 1e9:.4f}" for value in values)
                     + f"   {kvco[code] / 1e6:6.1f}     {low:5.2f}      {high:5.2f}")
    lines.append("frequencies in GHz, Kvco in MHz/V")
    return "\n".join(lines)


def plot(sweep, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for code in sorted({code for code, _ in sweep.frequency}):
        axes.plot(TUNES, [sweep.frequency[(code, tune)] / 1e9 for tune in TUNES], ".-", linewidth=0.8, markersize=3)
    axes.axhspan(4.85, 5.10, color="gray", alpha=0.15)
    axes.set_xlabel("tune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("16 band codes, code 0 at the top", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}", flush=True)


def start_check(codes, folder, standins):
    """Swing settling and the first point's frequency after tank.START against tank.REFERENCE_START."""
    folder = folder or spice.ROOT / "build" / "run" / f"tank-start-{spice.corner()['name']}"
    print(f"start check of codes {', '.join(map(str, codes))} at {TUNES[0]} V in {folder}", flush=True)
    with ThreadPoolExecutor(int(os.environ.get("MENFLAT_WORKERS", "2"))) as pool:
        results = list(pool.map(lambda code: tank.start_check(code, TUNES[0], folder, standins), codes))
    wrong = [result for result in results if not result.divides]
    for result in wrong:
        print(f"divider error: code {result.code}, fb half periods {result.ratios} and {result.reference_ratios}")
    print(f"start_settled_ns = {max(result.settled for result in results) * 1e9:.4g}")
    print(f"start_shift_khz = {max(abs(result.shift) for result in results) / 1e3:.4g}")
    print(f"start_divide_errors = {len(wrong)}")
    if max(result.settled for result in results) > tank.START:
        sys.exit(f"tuning: the swing settles after the {tank.START * 1e9:g} ns start")
    if wrong:
        sys.exit(f"tuning: the divider miscounts after the {tank.START * 1e9:g} ns start")


def main():
    timing.report("tuning")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standins", default="", help="cells replaced by their behavioural stand-ins, comma separated")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--plot", help="PNG of the tuning curves")
    parser.add_argument("--start-check", metavar="CODES",
                        help="instead of the sweep, compare the start against the longer one for these codes, comma separated")
    arguments = parser.parse_args()
    standins = [cell for cell in arguments.standins.split(",") if cell]

    if arguments.start_check:
        try:
            start_check([int(code) for code in arguments.start_check.split(",")], arguments.out, standins)
        except (spice.SimulationError, measure.MeasureError, ValueError) as error:
            sys.exit(f"tuning: {error}")
        return

    print(f"sweeping 16 band codes at tune {', '.join(map(str, TUNES))} V", flush=True)
    try:
        sweep = tank.sweep(range(16), TUNES, DIVIDE_TUNES, folder=arguments.out, standins=standins)
        values, kvco = figures(sweep)
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"tuning: {error}")

    print(table(sweep, kvco))
    print(f"fb half periods: at most {sweep.half_offset:.3f} of an oscillator cycle from a whole number, against 0.5 "
          f"at which a half would be misread")
    print(f"tune_error_mv = {sweep.tune_error * 1e3:.4g}")
    for code, tune, ratios in sweep.divide_errors:
        print(f"divider error: code {code}, tune {tune} V, oscillator cycles per fb half period {ratios}")
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    if arguments.plot:
        plot(sweep, arguments.plot)


if __name__ == "__main__":
    main()
