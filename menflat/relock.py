"""Divider release after a reference loss"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from menflat import loop, measure, spice, timing

LOCKED_CYCLES = 8
HELD_PERIODS = 3
RETURNED_CYCLES = 12
FLAG_PERIODS = 2.5
HOLD_EDGE = 30e-12
DIVIDE_TAP = 4

SWEEP_RELEASES = 8
SWEEP_REASSERT = 15e-9
EXTRA_VECTORS = ["v(xpll.xlpf.mid)", "v(pump)", "v(hold)"]

# Logic outputs follow their clock edge by 0.3 ns, about the kit's reset flop at typical (0.19 to 0.36 ns into
# 1 to 65 fF) with one gate after it.
LOGIC_DELAY = 0.3e-9


class Schedule:
    """Times of one relock run, from its first reference edge."""

    def __init__(self, first, period, shift=0.0, locked=LOCKED_CYCLES, held=HELD_PERIODS, returned=RETURNED_CYCLES):
        self.period = period
        self.locked = [first + index * period for index in range(locked)]

        # The detector counts fb2 edges, which fall midway between reference edges, and flags loss at the third
        # with no reference edge between them, so 2.5 periods after the last edge.
        self.flag = self.locked[-1] + FLAG_PERIODS * period + LOGIC_DELAY
        self.returning = [self.flag + shift + (held + index) * period for index in range(returned)]
        self.release = self.returning[0] + LOGIC_DELAY
        self.enable = self.returning[1] + LOGIC_DELAY
        self.stop = self.returning[-1] + period / 2

    @property
    def edges(self):
        return self.locked + self.returning


def pump_source(on, schedule):
    """The pump's enable: on before the first edge, off at the loss flag, on again after the second returning edge."""
    points = [(0, "0"), (on, "0"), (on + loop.EDGE, "{vdd}"), (schedule.flag, "{vdd}"),
              (schedule.flag + loop.EDGE, "0"), (schedule.enable, "0"), (schedule.enable + loop.EDGE, "{vdd}")]
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def hold_source(schedule):
    """The divider hold: the bench's own start release, then high from the loss flag until the returning edge."""
    start = loop.FIRST_REFERENCE + loop.RELEASE_AFTER
    points = [(0, "{vdd}"), (start, "{vdd}"), (start + HOLD_EDGE, "0"), (schedule.flag, "0"),
              (schedule.flag + HOLD_EDGE, "{vdd}"), (schedule.release, "{vdd}"), (schedule.release + HOLD_EDGE, "0")]
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def replace_source(deck, name, value):
    """Give the one source named its own value, keeping its nodes."""
    pattern = re.compile(rf"^({re.escape(name)}\s+\S+\s+\S+)\s+.*$", re.M | re.I)
    deck, count = pattern.subn(lambda found: f"{found.group(1)} {value}", deck)
    if count != 1:
        raise spice.SimulationError(f"the loop deck has {count} sources named {name}, not one")
    return deck


def sweep_releases(period, count=SWEEP_RELEASES):
    """Release times of the phase sweep, the first at the bench's own start release.

    Each release comes 25 and one eighth divide-by-4 periods after the last, so the releases step through the
    divide-by-4 clock in eighths when the oscillator runs at the reference times 32."""
    start = loop.FIRST_REFERENCE + loop.RELEASE_AFTER
    spacing = (25 + 1 / 8) * period * DIVIDE_TAP / loop.DIVIDE
    return [start + index * spacing for index in range(count)]


def sweep_hold(releases):
    """Hold released at each time given and asserted again while fb is high, after its second rising edge."""
    points = [(0, "{vdd}")]
    for index, release in enumerate(releases):
        points += [(release, "{vdd}"), (release + HOLD_EDGE, "0")]
        if index + 1 < len(releases):
            points += [(release + SWEEP_REASSERT, "0"), (release + SWEEP_REASSERT + HOLD_EDGE, "{vdd}")]
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def release_edges(releases, feedback, window):
    """Time from each release to its first fb edge, and the fb period that follows. Both edges must come within
    the window."""
    feedback = np.asarray(feedback, float)
    delays, periods = [], []
    for release in releases:
        after = feedback[(feedback > release) & (feedback < release + window)]
        if len(after) < 2:
            raise measure.MeasureError(f"{len(after)} fb edges within {window * 1e9:.1f} ns of the release at "
                                       f"{release:.4g} s, not two")
        delays.append(after[0] - release)
        periods.append(after[1] - after[0])
    return np.array(delays), np.array(periods)


def locked_tune(tune, kvco, feedback_period, period):
    """The tune that brings fb from the period measured to the reference period, at the slope given."""
    if not kvco:
        raise measure.MeasureError("no Kvco to correct the start tune with")
    return tune + (loop.DIVIDE / period - loop.DIVIDE / feedback_period) / kvco


def add_vectors(deck, table, names):
    """Save and write more vectors than the loop bench's deck does."""
    for command in ("save", f"wrdata {table}"):
        pattern = re.compile(rf"^({re.escape(command)}\s.*)$", re.M)
        deck, count = pattern.subn(lambda found: f"{found.group(1)} {' '.join(names)}", deck)
        if count != 1:
            raise spice.SimulationError(f"the loop deck has {count} lines '{command}', not one")
    return deck


def relock_deck(code, tune, schedule, on, kick, unequal):
    # Take the loop bench's deck and replace its pump and hold sources, whose waveforms it fixes at one release.
    deck = loop.loop_deck("menflat relock after a reference loss", "menflat", code, tune, schedule.edges,
                          schedule.stop, "relock.txt", kick=kick, unequal=unequal, enable=on)
    deck = replace_source(deck, "vpump", pump_source(on, schedule))
    deck = replace_source(deck, "vholdsource", hold_source(schedule))
    return add_vectors(deck, "relock.txt", EXTRA_VECTORS)


def split_at_loss(reference, period):
    """Reference edges before and after the one gap of the run."""
    reference = np.asarray(reference, float)
    if len(reference) < 3:
        raise measure.MeasureError(f"{len(reference)} reference edges, too few for a loss and a return")
    gaps = np.nonzero(np.diff(reference) > 1.5 * period)[0]
    if len(gaps) != 1:
        raise measure.MeasureError(f"{len(gaps)} gaps in the reference, not one")
    cut = gaps[0] + 1
    if cut < 1 or len(reference) - cut < 2:
        raise measure.MeasureError("the reference needs an edge before the loss and two after it")
    return reference[:cut], reference[cut:]


def release_figures(returning, feedback, period):
    """Delay from the releasing edge to the first fb edge, and the phase errors after the release.

    The first fb edge after the release answers the second returning edge, so each later fb edge is paired by order
    with the next returning edge. A positive error is fb late."""
    returning, feedback = np.asarray(returning, float), np.asarray(feedback, float)
    after = feedback[feedback > returning[0]]
    if not len(after):
        raise measure.MeasureError(f"no fb edge after the releasing reference edge at {returning[0]:.4g} s")
    times, errors = measure.paired_errors(returning[1:], after, returning[0])
    following = errors[1:]
    if not len(following):
        raise measure.MeasureError("no paired edge after the first one")
    worst = following[np.argmax(np.abs(following))]
    return {
        "release_delay_ns": (after[0] - returning[0]) * 1e9,
        "initial_error_ps": errors[0] * 1e12,
        "worst_following_ps": worst * 1e12,
        "final_error_ps": errors[-1] * 1e12,
        "limit_ps": period / (loop.DIVIDE / DIVIDE_TAP) * 1e12,
    }, (times, errors)


def locked_error(locked, feedback, start, period):
    """Phase error at the last edge before the loss, every locked edge paired with its fb edge."""
    feedback = np.asarray(feedback, float)
    feedback = feedback[feedback < locked[-1] + period / 2]
    times, errors = measure.paired_errors(locked, feedback, start)
    return errors[-1], (times, errors)


def run_releases(folder, name, code, tune, vreg, releases, minutes):
    """Pump off and no reference: the hold released at each time given."""
    stop = releases[-1] + SWEEP_REASSERT

    def make(unequal):
        deck = loop.loop_deck(f"menflat divider release, {len(releases)} times", "menflat", code, tune, [], stop,
                              f"{name}.txt", kick=None if unequal else vreg, unequal=unequal, pump=False, quiet=True)
        return replace_source(deck, "vholdsource", sweep_hold(releases))

    loop.run_top(make, folder, name, minutes)
    data = measure.read_table(folder / f"{name}.txt", loop.VECTORS, until=stop)
    _, feedback = loop.edges(data, float(spice.corner()["vdd"]))
    return release_edges(releases, feedback, SWEEP_REASSERT)


def print_filter(data, schedule):
    """tune and the filter's inner node around the loss, for the record."""
    times = {"last locked edge": schedule.locked[-1], "loss flag": schedule.flag, "release": schedule.release,
             "pump enabled": schedule.enable, "end": schedule.stop}
    for label, time in times.items():
        tune = float(np.interp(time, data["time"], data["v(xpll.tune)"]))
        inner = float(np.interp(time, data["time"], data["v(xpll.xlpf.mid)"]))
        vreg = float(np.interp(time, data["time"], data["v(xpll.vreg)"]))
        print(f"{label} at {time * 1e9:.2f} ns: tune {tune:.4f} V, C1 {inner:.4f} V, vreg {vreg:.4f} V", flush=True)


def figures(data, volts, schedule):
    reference, feedback = loop.edges(data, volts)
    if len(reference) != len(schedule.edges):
        raise measure.MeasureError(f"{len(reference)} reference edges, not {len(schedule.edges)}")
    locked, returning = split_at_loss(reference, schedule.period)
    before, locked_errors = locked_error(locked, feedback, loop.FIRST_REFERENCE + loop.RELEASE_AFTER, schedule.period)
    values, errors = release_figures(returning, feedback, schedule.period)
    values["locked_error_ps"] = before * 1e12
    return values, locked_errors, errors


def run_reference(folder, preset, volts, shifts, minutes):
    """Period run, phase sweep and relock runs, at the reference set in loop, from its preset."""
    code, preset_tune, kvco, vreg = preset
    start = loop.FIRST_REFERENCE + loop.RELEASE_AFTER
    divide4 = loop.PERIOD * DIVIDE_TAP / loop.DIVIDE

    # Time the free-running fb period at the preset tune and correct the tune by it
    print(f"period run: pump off, no reference, band {code}, tune {preset_tune:.4f} V", flush=True)
    (_, periods), period_minutes = loop.timed(
        "period run", lambda: run_releases(folder, "period", code, preset_tune, vreg, [start], minutes))
    tune = locked_tune(preset_tune, kvco, float(periods[0]), loop.PERIOD)
    print(f"free-running fb period {periods[0] * 1e9:.4f} ns at tune {preset_tune:.4f} V, so the runs start from "
          f"tune {tune:.4f} V", flush=True)

    # Release the dividers at eight phases of the divide-by-4 clock
    releases = sweep_releases(loop.PERIOD)
    print(f"phase sweep: pump off, no reference, tune {tune:.4f} V, hold released {SWEEP_RELEASES} times "
          f"{(releases[1] - releases[0]) * 1e9:.3f} ns apart", flush=True)
    (delays, periods), sweep_minutes = loop.timed(
        "phase sweep", lambda: run_releases(folder, "sweep", code, tune, vreg, releases, minutes))
    predicted = LOGIC_DELAY + delays - loop.PERIOD
    print(f"free-running fb period {np.median(periods) * 1e9:.4f} ns at tune {tune:.4f} V")
    print("release to first fb edge (ns): " + ", ".join(f"{delay * 1e9:.3f}" for delay in delays))
    print(f"first error expected from these, with the release {LOGIC_DELAY * 1e9:.1f} ns after its edge: "
          f"{predicted.min() * 1e12:.0f} to {predicted.max() * 1e12:.0f} ps", flush=True)
    sweep = {"sweep_delay_min_ns": delays.min() * 1e9, "sweep_delay_max_ns": delays.max() * 1e9,
             "sweep_minutes": sweep_minutes + period_minutes}

    # The sweep's first release is the start release of every run, so its first fb edge starts the reference.
    first = releases[0] + delays[0] - loop.EDGE / 2
    results = {}
    for shift in shifts:
        try:
            results[shift] = relock_run(folder / f"shift{shift:g}", code, tune, vreg, first, shift * divide4, volts,
                                        minutes, preset_tune)
        except measure.MeasureError as error:
            print(f"relock run with the return {shift:g} of a divide-by-4 period later: {error}", flush=True)
            results[shift] = {"error": str(error)}
    return sweep, predicted, results


def relock_run(folder, code, tune, vreg, first, shift, volts, minutes, preset_tune):
    """One relock run, its returning edges moved by the shift given."""
    schedule = Schedule(first, loop.PERIOD, shift)
    on = first - loop.ENABLE_BEFORE
    print(f"relock run: every leaf on transistors, {LOCKED_CYCLES} locked cycles, loss flag at "
          f"{schedule.flag * 1e9:.2f} ns, held {HELD_PERIODS} periods and {shift * 1e12:.0f} ps, release at "
          f"{schedule.release * 1e9:.2f} ns, pump on at {schedule.enable * 1e9:.2f} ns, {RETURNED_CYCLES} returning "
          f"edges", flush=True)

    def make(unequal):
        return relock_deck(code, tune, schedule, on, None if unequal else vreg, unequal)

    _, relock_minutes = loop.timed("relock run", lambda: loop.run_top(make, folder, "relock", minutes))

    # Measure
    data = measure.read_table(folder / "relock.txt", loop.VECTORS + EXTRA_VECTORS, until=schedule.stop)
    values, locked_errors, errors = figures(data, volts, schedule)
    print_filter(data, schedule)
    loop.write_errors(folder / "locked_errors.txt", *locked_errors, "locked cycles before the loss")
    loop.write_errors(folder / "relock_errors.txt", *errors, "paired errors after the divider release")
    loop.write_conditions(folder / "relock_conditions.json",
                          loop.conditions(code, tune, errors[1][0], run="relock", locked_cycles=LOCKED_CYCLES,
                                          held_periods=HELD_PERIODS, returned_cycles=RETURNED_CYCLES,
                                          logic_delay_ps=LOGIC_DELAY * 1e12, shift_ps=round(shift * 1e12, 1),
                                          preset_tune_v=round(preset_tune, 4), start_tune_v=round(tune, 4),
                                          netlists=spice.netlist_source()))
    print("errors after the release (ps): " + ", ".join(f"{error * 1e12:.0f}" for error in errors[1]))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"relock_wall_minutes = {relock_minutes:.2f}", flush=True)
    values["relock_minutes"] = relock_minutes
    return values


def main():
    timing.report("relock")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", type=float, action="append",
                        help="reference in Hz, repeat for more; 156.25 MHz by default")
    parser.add_argument("--shift", type=float, action="append",
                        help="return the reference this share of a divide-by-4 period later, repeat for more; 0 by "
                             "default")
    parser.add_argument("--minutes", type=float, default=90, help="time limit of each run")
    parser.add_argument("--out", help="run folder")
    arguments = parser.parse_args()
    references = arguments.reference or [loop.REFERENCE_HZ]
    arguments.shift = arguments.shift or [0.0]
    corner = spice.corner()["name"]
    folder = Path(arguments.out or spice.ROOT / "build" / "run" / f"relock-{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    volts = float(spice.corner()["vdd"])
    print(f"relock at {corner}, {' and '.join(f'{hz / 1e6:.2f}' for hz in references)} MHz, "
          f"{spice.netlist_source()}, in {folder}", flush=True)

    failures, rows = [], []
    try:
        # Step the tank once for the presets of every reference
        print("stepping the tank through every band for the presets", flush=True)
        found = loop.presets([hz * loop.DIVIDE for hz in references], folder)

        for hz in references:
            loop.use_reference(hz)
            label = f"{hz / 1e6:.2f} MHz"
            limit = loop.PERIOD * DIVIDE_TAP / loop.DIVIDE
            print(f"{label}: reference period {loop.PERIOD * 1e9:.3f} ns", flush=True)
            try:
                sweep, predicted, results = run_reference(folder / f"ref{hz / 1e6:.2f}", found[hz * loop.DIVIDE], volts,
                                                          arguments.shift, arguments.minutes)
            except measure.MeasureError as error:
                failures.append(f"{label}: {error}")
                print(f"{label}: {error}", flush=True)
                continue

            # Judge the phase sweep and every relock run against one divide-by-4 period
            if np.max(np.abs(predicted)) >= limit:
                failures.append(f"{label}: the phase sweep expects a first error of up to "
                                f"{np.max(np.abs(predicted)) * 1e12:.0f} ps, not under {limit * 1e12:.0f} ps")
            for shift, values in results.items():
                if "error" in values:
                    failures.append(f"{label}, return {shift:g}: {values['error']}")
                    continue
                rows.append((label, shift, values))
                if abs(values["initial_error_ps"]) >= values["limit_ps"]:
                    failures.append(f"{label}, return {shift:g}: first error {values['initial_error_ps']:.0f} ps is "
                                    f"not under one divide-by-4 period ({values['limit_ps']:.0f} ps)")
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"relock: {error}")

    # Summarise every relock run
    print("reference, return shift (divide-by-4 periods), release to first fb (ns), first error, worst after it, "
          "last error, error before the loss (ps)")
    for label, shift, values in rows:
        print(f"{label}, {shift:g}, {values['release_delay_ns']:.3f}, {values['initial_error_ps']:.0f}, "
              f"{values['worst_following_ps']:.0f}, {values['final_error_ps']:.0f}, {values['locked_error_ps']:.0f}")
    if failures:
        sys.exit("relock: " + "; ".join(failures))


if __name__ == "__main__":
    main()
