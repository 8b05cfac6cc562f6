"""Reference spur in lock at one corner"""

import argparse
import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from menflat import loop, measure, spice, tank, timing

SETTLE_CYCLES = 224
SPUR_CYCLES = 32
LEAST_SPUR_CYCLES = 16
LOCK_ERROR = 100e-12
LOCK_SPREAD = 2e-12
FIRST_FEEDBACK_LATE = 0.2e-9
FABRIC_DIVIDE = 4
TABLE = "spur.txt"


def fourier_component(time, value, start, frequency, periods, harmonic=1):
    """Complex peak amplitude of value at a harmonic of frequency over whole periods of frequency from start, so
    that value ~ Re(a exp(j 2 pi harmonic frequency t)).

    A straight line through the means of the first and last period is taken off first. Every harmonic has zero mean
    over a whole period, so the line holds only the drift, which would otherwise leak into the bin."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if periods < 2 or int(periods) != periods:
        raise measure.MeasureError(f"a Fourier component needs two whole periods or more, not {periods}")
    if frequency <= 0 or not math.isfinite(frequency) or harmonic < 1 or int(harmonic) != harmonic:
        raise measure.MeasureError(f"no Fourier component at harmonic {harmonic} of {frequency}")
    period = 1 / frequency
    stop = start + periods * period
    first = measure.window_mean(time, value, start, start + period)
    last = measure.window_mean(time, value, stop - period, stop)
    slope = (last - first) / ((periods - 1) * period)
    middle = start + period / 2

    # Resample onto a fine uniform grid of whole periods, so the sum is exact for any tone under its Nyquist rate.
    points = int(periods) * 512
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    samples = np.interp(grid, time, value) - first - slope * (grid - middle)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * harmonic * frequency * grid)))


def sideband_dbc(kvco, amplitude, frequency):
    """First sideband of narrowband FM by a tone of peak amplitude at frequency: beta = Kvco A / f, J1 ~ beta / 2."""
    beta = abs(kvco) * abs(amplitude) / frequency
    if not math.isfinite(beta) or beta <= 0:
        raise measure.MeasureError(f"no sideband from Kvco {kvco:.4g} Hz/V and amplitude {amplitude:.4g} V")
    return 20 * math.log10(beta / 2)


def spur_figures(time, offset, start, reference_hz, periods, kvco):
    """Tune ripple at fref and 2 fref over whole reference periods, and the sidebands that it puts on the oscillator
    and, divided by four, on the fabric clock."""
    first = abs(fourier_component(time, offset, start, reference_hz, periods))
    second = abs(fourier_component(time, offset, start, reference_hz, periods, harmonic=2))
    spur = sideband_dbc(kvco, first, reference_hz)
    return {
        "ripple_fref_uv": first * 1e6,
        "ripple_2fref_uv": second * 1e6,
        "ref_spur_dbc": spur,
        "fabric_spur_dbc": spur - 20 * math.log10(FABRIC_DIVIDE),
        "ref_spur_2fref_dbc": sideband_dbc(kvco, second, 2 * reference_hz),
    }


def lock_window(reference, feedback, release, periods):
    """Phase errors of the last periods reference cycles, which must all be small and steady to count as lock.

    reference holds the run's reference edges from the second on, each of which must have its feedback edge."""
    _, errors = measure.paired_errors(reference, feedback, release)
    if len(errors) < periods + 1:
        raise measure.MeasureError(f"{len(errors)} reference edges, fewer than the {periods + 1} of the window")
    window = errors[-(periods + 1):]
    largest, spread = float(np.max(np.abs(window))), float(np.ptp(window))
    if largest > LOCK_ERROR or spread > LOCK_SPREAD:
        raise measure.MeasureError(f"not in lock over the last {periods} cycles: largest phase error "
                                   f"{largest * 1e12:.2f} ps (at most {LOCK_ERROR * 1e12:.0f}), spread "
                                   f"{spread * 1e12:.2f} ps (at most {LOCK_SPREAD * 1e12:.0f})")
    return {"phase_error_ps": float(np.mean(window)) * 1e12, "phase_spread_ps": spread * 1e12}


def lock_gain(parameters, offset):
    """The stand-in's Kvco at the lock point: the slope of its fitted segment, in Hz/V of tune - vreg."""
    count = sum(1 for name in parameters if name.startswith("x") and name[1:].isdigit())
    offsets = [parameters[f"x{index}"] for index in range(count)]
    frequencies = [parameters[f"f{index}"] for index in range(count)]
    if count < 2 or not offsets[0] < offset < offsets[-1]:
        raise measure.MeasureError(f"lock at tune - vreg {offset:.4f} V is outside the fitted table")
    return measure.slope(offsets, frequencies, offset)


def measure_run(folder, parameters, reference, periods, volts):
    """Every figure of the spur run from its table."""
    stop = reference[-1] + loop.PERIOD / 2
    data = measure.read_table(Path(folder) / TABLE, loop.VECTORS, until=stop)
    reference_edges, feedback_edges = loop.edges(data, volts)
    if len(reference_edges) != len(reference):
        raise measure.MeasureError(f"{len(reference_edges)} reference edges in the table, not {len(reference)}")
    values = lock_window(reference_edges[1:], feedback_edges, loop.FIRST_REFERENCE + loop.RELEASE_AFTER, periods)
    start = reference[-(periods + 1)]
    offset = loop.tune_offset(data)
    values["lock_offset_v"] = measure.window_mean(data["time"], offset, start, reference[-1])
    values["lock_tune_v"] = measure.window_mean(data["time"], data["v(xpll.tune)"], start, reference[-1])
    values["tune_drift_uv"] = (measure.window_mean(data["time"], offset, reference[-2], reference[-1])
                               - measure.window_mean(data["time"], offset, start, start + loop.PERIOD)) * 1e6
    kvco = lock_gain(parameters, values["lock_offset_v"])
    values["kvco_mhz_per_v"] = kvco / 1e6
    values.update(spur_figures(data["time"], offset, start, loop.REFERENCE_HZ, periods, kvco))
    return values


def main():
    timing.report("spur")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES, help="reference cycles before the window")
    parser.add_argument("--cycles", type=int, default=SPUR_CYCLES, help="reference cycles of the window in lock")
    parser.add_argument("--preset", help="band,tune to skip the preset runs when run by hand")
    parser.add_argument("--out", help="run folder")
    arguments = parser.parse_args()
    if arguments.cycles < LEAST_SPUR_CYCLES:
        sys.exit(f"spur: the window needs {LEAST_SPUR_CYCLES} reference cycles or more")
    corner = spice.corner()["name"]
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / f"spur-{corner}")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    volts = float(spice.corner()["vdd"])
    started = clock.time()
    print(f"spur at {corner} in {folder}, leaves from the {spice.netlist_source()}", flush=True)

    try:
        # Pick the band and its tune
        if arguments.preset:
            code, tune = int(arguments.preset.split(",")[0]), float(arguments.preset.split(",")[1])
            print(f"preset given: band {code}, tune {tune:.3f} V", flush=True)
        else:
            code, tune, _, _ = loop.preset(folder=folder)

        # Fit the stand-in to this band's own sweep
        print(f"fit sweep of band {code} at tune {', '.join(map(str, loop.FIT_TUNES))} V", flush=True)
        sweep = tank.sweep([code], loop.FIT_TUNES, (), folder, 1)
        parameters = loop.fit(sweep, code)
        release = loop.FIRST_REFERENCE + loop.RELEASE_AFTER
        # The first fb edge is placed just after the second reference edge, which it answers, so the run starts
        # near lock. In lock the divider delay only moves the static phase, so no transistor start run is made.
        delay = loop.PERIOD - loop.RELEASE_AFTER + FIRST_FEEDBACK_LATE
        parameters.update(release=release, delay=delay, target=loop.TARGET_HZ)
        print("stand-in fit: " + ", ".join(f"{value:.2f} V {sweep.frequency[(code, value)] / 1e9:.4f} GHz"
                                           for value in loop.FIT_TUNES), flush=True)

        # Lock, then the window
        cycles = arguments.settle + arguments.cycles
        top = loop.settling_top(folder, parameters)
        reference = [loop.FIRST_REFERENCE + index * loop.PERIOD for index in range(cycles + 1)]
        stop = reference[-1] + loop.PERIOD / 2
        deck = loop.loop_deck("menflat spur run", "menflat_settling", code, tune, reference, stop, TABLE,
                              max_step=loop.SETTLING_MAX_STEP, includes=[loop.STANDIN, top],
                              enable=reference[1] + loop.ENABLE_AFTER)
        print(f"spur run: behavioural oscillator and dividers, the rest on transistors, {cycles} reference cycles "
              f"at {loop.REFERENCE_HZ / 1e6:.2f} MHz, the last {arguments.cycles} measured", flush=True)
        run_started = clock.time()
        spice.run(deck, folder, "spur", minutes=60)
        run_minutes = (clock.time() - run_started) / 60
        values = measure_run(folder, parameters, reference, arguments.cycles, volts)
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"spur: {error}")

    print(f"spur run took {run_minutes:.2f} min; band {code}, preset tune {tune:.4f} V")
    print(f"in lock over the last {arguments.cycles} cycles: phase error {values['phase_error_ps']:.2f} ps, "
          f"spread {values['phase_spread_ps']:.3f} ps, tune - vreg drift {values['tune_drift_uv']:.1f} uV")
    print(f"lock tune {values['lock_tune_v']:.4f} V, tune - vreg {values['lock_offset_v']:.4f} V, Kvco there "
          f"{values['kvco_mhz_per_v']:.1f} MHz/V (stand-in's fitted segment)")
    print(f"tune - vreg ripple: {values['ripple_fref_uv']:.2f} uV at fref, {values['ripple_2fref_uv']:.2f} uV at 2 fref")
    print(f"sidebands at the oscillator: {values['ref_spur_dbc']:.2f} dBc at fref, "
          f"{values['ref_spur_2fref_dbc']:.2f} dBc at 2 fref; at the fabric output (divided by 4) "
          f"{values['fabric_spur_dbc']:.2f} dBc at fref")
    print(f"run: behavioural oscillator and dividers, PFD, pump, filter, regulators and bias on transistors, "
          f"corner {corner}")
    for name in ("ref_spur_dbc", "fabric_spur_dbc", "ref_spur_2fref_dbc", "kvco_mhz_per_v", "ripple_fref_uv",
                 "ripple_2fref_uv", "lock_tune_v", "phase_spread_ps"):
        print(f"{name} = {values[name]:.4g}")
    print(f"spur_wall_minutes = {(clock.time() - started) / 60:.2f}", flush=True)


if __name__ == "__main__":
    main()
