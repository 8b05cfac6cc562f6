"""Kvco flatness of the bank alone in the tank"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from menflat import measure, spice, timing

TUNES = (0.55, 0.65)
CODES = tuple(range(16))
VREG = 1.0
CYCLES = 8
STOP = 3.2e-9
# A driven tank reads 0.1% low at 4 ps against 2 ps at every code alike, so the Kvco ratio moves by 0.001
STEP = 4e-12
WORKERS = 2

# Rounds stop once the ratio moves by under RATIO_SETTLED and every frequency by under FREQUENCY_SETTLED from
# the round before, and fail after ROUNDS. The smallest margin of the ratio so far is 0.13 (1.117 at slow).
RATIO_SETTLED = 0.005
FREQUENCY_SETTLED = 2e6
ROUNDS = 4

# Fixed elements of the tank a side, from the schematics at the corner's swing and 5.0 GHz:
# `python3 -m menflat.bank --fixture --corner CORNER`, folders build/run/bank-fixture-CORNER.
# The swing is the middle of the oscillator's range over the 16 codes in the vco note (vco_startup).
# The core's negative conductance and the divider's small one leave the zero of the susceptance
# where it is, so only their capacitance goes into the tank.
FIXTURE = {
    "typical": {"swing": 0.44, "core_f": 1156e-15, "divider_f": 13.68e-15},
    "slow": {"swing": 0.41, "core_f": 1075e-15, "divider_f": 13.70e-15},
    "fast": {"swing": 0.46, "core_f": 1254e-15, "divider_f": 13.96e-15},
}

# The disabled pump's capacitance on tune, from the schematic AC run of the filter note (typical, tune 0.6 V)
PUMP_F = 0.20e-12
FILTER = spice.NETLIST_DIR / "lpf.spice"

# First guess of the tank frequency: code 0 and the step a code at typical, from the tuning note
FIRST_GUESS = (5.29e9, -0.035e9)


def phasor(time, value, frequency, start, stop):
    """Complex amplitude of the fundamental at frequency over the window, by a trapezoidal projection."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value):
        raise measure.MeasureError("a phasor needs equal time and value arrays")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise measure.MeasureError(f"no phasor at frequency {frequency}")
    inner = (time > start) & (time < stop)
    if not len(time) or time[0] > start or time[-1] < stop or np.count_nonzero(inner) < 16:
        raise measure.MeasureError(f"too few samples between {start:.4g} and {stop:.4g} s for a phasor")

    # Interpolate the window's ends, since the time steps fall anywhere
    times = np.concatenate([[start], time[inner], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]])
    turn = np.exp(-2j * np.pi * frequency * times)
    return complex(2 * np.trapezoid(values * turn, times) / (times[-1] - times[0]))


def susceptance(time, drive_p, node_p, drive_n, node_n, resistance, frequency, cycles=CYCLES):
    """Differential admittance a side, (Ip - In) / (Vp - Vn), of a pair driven through resistance.

    Takes the last whole cycles of the run, so the fundamental is free of the mean and the harmonics."""
    stop = time[-1]
    start = stop - cycles / frequency
    current = (np.asarray(drive_p) - node_p - (np.asarray(drive_n) - node_n)) / resistance
    voltage = np.asarray(node_p) - node_n
    return phasor(time, current, frequency, start, stop) / phasor(time, voltage, frequency, start, stop)


def lc_guess(frequency, value, inductance=0.5e-9):
    """Resonance of a parallel LC with the given inductance a side and the susceptance value at frequency."""
    omega = 2 * math.pi * frequency
    capacitance = (value + 1 / (omega * inductance)) / omega
    if not (capacitance > 0 and math.isfinite(capacitance)):
        raise measure.MeasureError(f"susceptance {value:.4g} S at {frequency:.6g} Hz implies no capacitance")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def secant_root(points):
    """Frequency where the susceptance crosses zero, from the last two (frequency, susceptance) points."""
    if len(points) < 2:
        raise measure.MeasureError("a secant needs two points")
    (f1, b1), (f2, b2) = points[-2:]
    if not all(math.isfinite(value) for value in (f1, b1, f2, b2)) or f1 == f2:
        raise measure.MeasureError("a secant needs two distinct finite points")
    if b1 == b2:
        raise measure.MeasureError(f"the susceptance is flat between {f1:.6g} and {f2:.6g} Hz")
    root = f2 - b2 * (f2 - f1) / (b2 - b1)
    if not root > 0:
        raise measure.MeasureError(f"the susceptance has no zero at a positive frequency ({root:.4g} Hz)")
    return root


def kvco_ratio(frequencies, tunes=TUNES):
    """Kvco at the middle of tunes for every code, and the largest over the smallest.

    frequencies maps (code, tune) to Hz. Every code needs both tunes and a positive slope."""
    low, high = tunes
    codes = sorted({code for code, _ in frequencies})
    if not codes:
        raise measure.MeasureError("no codes to compare")
    kvco = {}
    for code in codes:
        if (code, low) not in frequencies or (code, high) not in frequencies:
            raise measure.MeasureError(f"code {code} lacks a frequency at tune {low} or {high} V")
        kvco[code] = (frequencies[(code, high)] - frequencies[(code, low)]) / (high - low)
        if not kvco[code] > 0:
            raise measure.MeasureError(f"code {code} has Kvco {kvco[code] / 1e6:.4g} MHz/V; it must rise with tune")
    return kvco, measure.spread_ratio(list(kvco.values()))


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def drive(name, frequency, swing):
    """A pair of antiphase sines around vreg through 1 ohm a side, the tank's own common mode."""
    return [f"v{name}p {name}_dp 0 sin({VREG} {swing} {frequency:.9g})",
            f"v{name}n {name}_dn 0 sin({VREG} {-swing} {frequency:.9g})",
            f"r{name}p {name}_dp {name}_p 1",
            f"r{name}n {name}_dn {name}_n 1"]


def tank_deck(cases, fixture):
    """Tanks of the bank, its wells, the coil and the fixed core and divider loads, each driven at its own
    frequency, with the loop filter and the pump's capacitance on tune."""
    core, divider = fixture["core_f"], fixture["divider_f"]
    lines = [f'.include "{FILTER}"', "* supplies, and the band levels through 1 kohm",
             f"vvreg vreg_source 0 {VREG}", "rvreg vreg_source vreg 0.1",
             "vvdd vdd 0 {vdd}", "rhigh vdd high 1k", "rlow low 0 1k"]
    columns = []
    for index, (code, tune, frequency) in enumerate(cases):
        name = f"t{index}"
        levels = ["high" if bit else "low" for bit in bits(code)]
        lines += [f"* code {code}, tune {tune} V", *drive(name, frequency, fixture["swing"]),
                  f"v{name}tune {name}_ts 0 {tune}", f"r{name}tune {name}_ts {name}_tune 100",
                  f"x{name}lpf {name}_tune vreg lpf", f"c{name}pump {name}_tune 0 {PUMP_F:.6g}",
                  f"x{name}bank {name}_p {name}_n {name}_tune {' '.join(levels)} vreg vdd 0 bank",
                  f"x{name}wells {name}_p {name}_n 0 wells",
                  f"x{name}coil {name}_p {name}_n vreg coil",
                  f"c{name}corep {name}_p 0 {core:.6g}", f"c{name}coren {name}_n 0 {core:.6g}",
                  f"c{name}divp {name}_p 0 {divider:.6g}", f"c{name}divn {name}_n 0 {divider:.6g}"]
        columns += [f"v({name}_dp)", f"v({name}_p)", f"v({name}_dn)", f"v({name}_n)"]
    return lines, columns


def control(columns, table):
    start = STOP - (CYCLES + 2) * 0.25e-9
    return [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {STEP:g} {STOP:g} {start:.4g} {STEP:g}", f"wrdata {table} {' '.join(columns)}", ".endc"]


def run_tanks(cases, fixture, folder, name):
    """Differential susceptance a side of each (code, tune, frequency) case."""
    if not FILTER.exists():
        raise spice.SimulationError(f"no netlist {FILTER}; run make netlist")
    lines, columns = tank_deck(cases, fixture)
    table = f"{name}.txt"
    spice.run(spice.deck(name, "\n".join(lines + control(columns, table))), folder, name)
    data = measure.read_table(Path(folder) / table, columns, until=STOP)
    result = []
    for index, (code, tune, frequency) in enumerate(cases):
        name = f"t{index}"
        values = [data[column.lower()] for column in (f"v({name}_dp)", f"v({name}_p)", f"v({name}_dn)", f"v({name}_n)")]
        result.append(susceptance(data["time"], *values, 1.0, frequency).imag)
    return result


def estimate(points):
    """Resonance from the rounds so far: an LC's from the first point alone, else the secant through the last two."""
    return lc_guess(*points[0]) if len(points) == 1 else secant_root(points)


def movement(previous, current):
    """Largest change of a frequency (Hz) and the change of the Kvco ratio between two sets of estimates.

    Estimates with a code whose Kvco is not positive have no ratio yet, and their ratio's change is infinite."""
    frequency = max(abs(current[key] - previous[key]) for key in current)
    try:
        ratio = abs(kvco_ratio(current)[1] - kvco_ratio(previous)[1])
    except measure.MeasureError:
        ratio = math.inf
    return frequency, ratio


def sweep(fixture, folder, rounds=ROUNDS):
    """Resonance of the tank for every code at both tunes, and the round count.

    The first round runs at a guess and the second at the resonance of an LC with the coil's 0.5 nH a side and
    the measured susceptance. Each later round runs at the secant's zero through the last two, until the
    estimates settle."""
    keys = [(code, tune) for code in CODES for tune in TUNES]
    points = {key: [] for key in keys}
    guesses = {key: FIRST_GUESS[0] + FIRST_GUESS[1] * key[0] for key in keys}
    halves = [keys[:len(keys) // 2], keys[len(keys) // 2:]]
    previous = None
    for step in range(rounds):
        print(f"round {step + 1}: {len(keys)} tanks from "
              f"{min(guesses.values()) / 1e9:.4f} to {max(guesses.values()) / 1e9:.4f} GHz", flush=True)

        def one(part):
            index, group = part
            cases = [(code, tune, guesses[(code, tune)]) for code, tune in group]
            return group, run_tanks(cases, fixture, folder, f"bank_round{step + 1}_{index}")

        with ThreadPoolExecutor(WORKERS) as pool:
            for group, values in pool.map(one, enumerate(halves)):
                for key, value in zip(group, values):
                    points[key].append((guesses[key], value))

        # Compare the estimates with the round before
        current = {key: estimate(points[key]) for key in keys}
        if previous is not None:
            frequency, ratio = movement(previous, current)
            print(f"round {step + 1}: frequencies moved by {frequency / 1e6:.4f} MHz at most, the Kvco ratio by "
                  f"{ratio:.5f}", flush=True)
            if frequency < FREQUENCY_SETTLED and ratio < RATIO_SETTLED:
                return current, step + 1
        previous = guesses = current
    raise measure.MeasureError(f"the resonances did not settle within {rounds} rounds "
                               f"({FREQUENCY_SETTLED / 1e6:g} MHz, {RATIO_SETTLED:g} of the Kvco ratio)")


def fixture_deck(frequency, swing):
    """The oscillator core and the divider with its buffer, each driven alone at the tank's swing."""
    lines = ["* supplies and bias currents",
             f"vvreg vreg 0 {VREG}", f"vvclk vclk 0 {VREG}", "vvdd vdd 0 {vdd}",
             "icore vdd core_ibias 50u", "idiv vdd div_ibias 50u",
             *drive("core", frequency, swing), "xvco core_p core_n core_ibias 0 vdd 0 vco",
             *drive("div", frequency, swing), "xdiv div_p div_n divp divn div_ibias vreg 0 cmldiv",
             "xbuf divp divn ck div_ibias vclk 0 fabbuf"]
    columns = [f"v({name}_{node})" for name in ("core", "div") for node in ("dp", "p", "dn", "n")]
    return lines, columns


def fixture(corner, folder, frequency=5.0e9):
    swing = FIXTURE[corner]["swing"]
    lines, columns = fixture_deck(frequency, swing)
    spice.run(spice.deck("bank_fixture", "\n".join(lines + control(columns, "bank_fixture.txt")), corner),
              folder, "bank_fixture")
    data = measure.read_table(Path(folder) / "bank_fixture.txt", columns, until=STOP)
    omega = 2 * math.pi * frequency
    for name in ("core", "div"):
        values = [data[f"v({name}_{node})"] for node in ("dp", "p", "dn", "n")]
        admittance = susceptance(data["time"], *values, 1.0, frequency)
        print(f"{name}_c_ff = {admittance.imag / omega * 1e15:.4g}")
        print(f"{name}_g_ms = {admittance.real * 1e3:.4g}")


def main():
    timing.report("bank")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fixture", action="store_true",
                        help="measure the core's and the divider's load at the corner's swing instead")
    parser.add_argument("--corner", help="corner when run by hand (signoff sets SIGNOFF_CORNER)")
    parser.add_argument("--out", help="run folder (signoff's is SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="bank netlist for a hand run, for example build/extracted/bank.spice")
    arguments = parser.parse_args()
    if arguments.netlist:
        os.environ["SIGNOFF_NETLIST"] = str(Path(arguments.netlist).resolve())
    corner = os.environ.get("SIGNOFF_CORNER") or arguments.corner or "typical"
    if corner not in FIXTURE:
        sys.exit(f"bank: no fixed tank elements for corner {corner}")
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR")
                  or spice.ROOT / "build" / "run" / f"bank-{'fixture-' if arguments.fixture else ''}{corner}")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.fixture:
            print(f"core and divider loads at {corner}, {FIXTURE[corner]['swing']} V a side, in {folder}", flush=True)
            fixture(corner, folder)
            return
        print(f"bank at {corner}: {FIXTURE[corner]}, tune {TUNES} V, in {folder}", flush=True)
        frequencies, rounds = sweep(FIXTURE[corner], folder)
        kvco, ratio = kvco_ratio(frequencies)
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"bank: {error}")

    print("code  f at 0.55 V (GHz)  f at 0.65 V (GHz)  Kvco at 0.6 V (MHz/V)")
    for code in CODES:
        print(f"{code:4d}  {frequencies[(code, TUNES[0])] / 1e9:17.4f}  {frequencies[(code, TUNES[1])] / 1e9:17.4f}"
              f"  {kvco[code] / 1e6:21.1f}")
    print(f"rounds = {rounds}")
    print(f"kvco_ratio = {ratio:.5g}")


if __name__ == "__main__":
    main()
