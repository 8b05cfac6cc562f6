"""Closed loop at one corner"""

import argparse
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from menflat import measure, spice, tank

REFERENCE_HZ = 156.25e6
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
FIRST_REFERENCE = 10e-9
STEP = 4e-12
RESET_CODE = 1
PRESET_TUNES = (0.45, 0.6, 0.8)
VECTORS = ["v(ref)", "v(fb)", "v(xpll.tune)", "v(xpll.vclk)", "i(vsupply)"]

# Closed-loop bench: the whole analog top, the reference through 50 ohms with 50 ps edges.
BENCH = """
.include "{top}"
.param period={period} first={first}
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vclamp clamp 0 0
{bands}
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
vrefsource refsource 0 pulse(0 {{vdd}} {{first}} 50p 50p {{period/2-50p}} {{period}})
rref refsource ref 50
vholdsource holdsource 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
rhold holdsource hold 200
xpll vdd 0 ref en en en clamp band3 band2 band1 band0 trim1 trim0 hold clk_fab fb tap wide ref2 fb2 menflat
xfabric clk_fab 0 cap_cmim w=11.4u l=11.4u
xfbload fb 0 cparasitic C=5f
xtapload tap 0 cparasitic C=5f
xwideload wide 0 cparasitic C=5f
xref2load ref2 0 cparasitic C=5f
xfb2load fb2 0 cparasitic C=5f
* Start the PFD idle: its flop nodes are dynamic and have no DC value.
.ic v(xpll.tune)={tune} v(xpll.outp)=1.1 v(xpll.outn)=0.9 v(xpll.xpfd.qbu)={volts} v(xpll.xpfd.qbd)={volts}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
save {vectors}
tran {step} {stop} 0 {step}
wrdata {table} {vectors}
quit
.endc
"""


def preset(standins=(), folder=None):
    """Band whose 0.6 V frequency is nearest the target, and the tune that gives the target on it."""
    found = tank.sweep(range(16), PRESET_TUNES, folder=folder, standins=standins)
    code = min(range(16), key=lambda code: abs(found.frequency[(code, 0.6)] - TARGET_HZ))
    curve = sorted((found.frequency[(code, tune)], tune) for tune in PRESET_TUNES)
    frequencies, tunes = zip(*curve)
    tune = float(np.clip(np.interp(TARGET_HZ, frequencies, tunes), 0.3, 0.9))
    kvco = measure.slope(PRESET_TUNES, [found.frequency[(code, tune)] for tune in PRESET_TUNES], 0.6)
    print(f"preset: band {code}, tune {tune:.3f} V, Kvco {kvco / 1e6:.0f} MHz/V at 0.6 V", flush=True)
    return code, tune, kvco


def loop_deck(code, tune, cycles, table, volts, standins=()):
    period = 1 / REFERENCE_HZ
    # Release the dividers 0.3 ns after the first reference edge, so that feedback starts late by 0.3 ns or more.
    release = FIRST_REFERENCE + 0.3e-9
    bands = tank.band_sources(code)
    body = BENCH.format(top=spice.ROOT / "spice" / "menflat.spice", period=f"{period:.6g}", first=f"{FIRST_REFERENCE:g}", bands=bands,
                        trim1="{vdd}" if RESET_CODE & 2 else 0, trim0="{vdd}" if RESET_CODE & 1 else 0,
                        release=f"{release:.4g}", release_end=f"{release + 30e-12:.4g}", tune=f"{tune:.4f}", volts=f"{volts:g}",
                        step=f"{STEP:g}", stop=f"{FIRST_REFERENCE + (cycles + 0.5) * period:.6g}",
                        table=table, vectors=" ".join(VECTORS))
    return spice.deck("menflat closed loop", body, standins=standins)


def figures(data, kvco, volts):
    """Lock, count, sign and power from the closed-loop waveforms."""
    time = data["time"]
    reference = measure.crossings(time, data["v(ref)"], volts / 2)
    feedback = measure.crossings(time, data["v(fb)"], 0.5 * float(np.median(data["v(xpll.vclk)"])))
    times, errors = measure.phase_errors(reference, feedback)
    if len(errors) < 20:
        raise measure.MeasureError(f"only {len(errors)} reference edges met a feedback edge")
    initial = errors[0]
    last = errors[-16:]
    period = 1 / REFERENCE_HZ
    window_end = reference[-1] + period / 2
    window_start = window_end - 10 * period
    count = measure.cycles_between(feedback, window_start, window_end) - measure.cycles_between(reference, window_start, window_end)
    tune = data["v(xpll.tune)"]
    early = np.interp([times[0], times[0] + 3 * period], time, tune)
    needed = np.sign(initial)
    moved = np.sign(early[1] - early[0]) * np.sign(kvco)
    power = measure.average_power(time, data["i(vsupply)"], volts, reference[-17], reference[-1])
    return {
        "initial_error_ps": initial * 1e12,
        "final_error_ps": last[-1] * 1e12,
        "lock_error_pct": 100 * float(np.max(np.abs(last))) / abs(initial),
        "count_error": count,
        "correction_sign": int(moved == needed and needed != 0),
        "power_mw": power * 1e3,
    }, (times, errors)


def plot(data, errors, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot(data["time"] * 1e9, data["v(xpll.tune)"], linewidth=0.8)
    upper.set_ylabel("tune (V)")
    lower.plot(errors[0] * 1e9, errors[1] * 1e12, ".-", markersize=3, linewidth=0.8)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (ns)")
    lower.axhline(0, color="gray", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standins", default="", help="cells replaced by their behavioural stand-ins, comma separated")
    parser.add_argument("--cycles", type=int, default=120, help="reference cycles after the dividers start")
    parser.add_argument("--plot", help="PNG of tune and phase error")
    parser.add_argument("--out", help="run folder")
    arguments = parser.parse_args()
    standins = [cell for cell in arguments.standins.split(",") if cell]
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "loop").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    volts = float(spice.corner()["vdd"])

    try:
        print("measuring the tank for the preset", flush=True)
        code, tune, kvco = preset(standins, folder)

        print(f"running {arguments.cycles} reference cycles of the closed loop", flush=True)
        started = clock.time()
        spice.run(loop_deck(code, tune, arguments.cycles, "loop.txt", volts, standins), folder, "loop", minutes=90)
        minutes = (clock.time() - started) / 60
        data = measure.read_table(folder / "loop.txt", VECTORS[:-1] + ["i(vsupply)"])
        values, errors = figures(data, kvco, volts)
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"loop: {error}")

    print(f"initial phase error {values['initial_error_ps']:.0f} ps, final {values['final_error_ps']:.1f} ps", flush=True)
    for name in ("lock_error_pct", "count_error", "correction_sign", "power_mw"):
        print(f"{name} = {values[name]:.4g}")
    print(f"wall_minutes = {minutes:.2f}")
    if arguments.plot:
        plot(data, errors, arguments.plot)


if __name__ == "__main__":
    main()
