"""Pump up and down currents and their mismatch"""

import argparse
import math
import os
import sys
from pathlib import Path

from menflat import slots, spice, timing

CODES = (0, 1, 2, 3)
TUNES = tuple(round(0.3 + 0.05 * step, 2) for step in range(13))

BENCH = """
* power and bias the pump
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 50u
Vclampsrc vclampsrc 0 0.6
Rclamp vclampsrc vclamp 10k
Xcclamp vclamp vss cparasitic C=100f

* hold the switches through their drivers' levels
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vclamp clamp 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* hold tune
Vtune tune 0 0.6

Xcp up upb dn dnb en clamp trim1 trim0 ibias vclamp tune vdd vss cp

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set high = "$&supply"
destroy all
"""

# Each step: trim levels, switch levels, sweep, file. Up holds upb low, down holds dn high.
STEP = """
alter Vtrim1 dc = {trim1}
alter Vtrim0 dc = {trim0}
alter Vup dc = {up}
alter Vupb dc = {upb}
alter Vdn dc = {dn}
alter Vdnb dc = {dnb}
dc Vtune 0.3 0.9 0.05
let tune = v(tune)
let current = i(Vtune)
wrdata {name} tune current
destroy all
"""


class PumpError(ValueError):
    pass


def deck_body():
    """The bench deck: every trim code, up then down, each swept over tune."""
    steps = []
    for code in CODES:
        trim1 = "$high" if code & 2 else "0"
        trim0 = "$high" if code & 1 else "0"
        steps.append(STEP.format(trim1=trim1, trim0=trim0, up="$high", upb="0", dn="0", dnb="$high",
                                 name=f"pump_up_code{code}"))
        steps.append(STEP.format(trim1=trim1, trim0=trim0, up="0", upb="$high", dn="$high", dnb="0",
                                 name=f"pump_down_code{code}"))
    return BENCH + "".join(steps) + "echo pump sweeps done\n.endc\n"


def read_sweep(path):
    """Tune points and the current out of the tune source, from one wrdata file of a DC sweep."""
    path = Path(path)
    if not path.exists():
        raise PumpError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0].split()] != ["v-sweep", "tune", "current"]:
        raise PumpError(f"{path} has no header v-sweep tune current")
    tunes, currents = [], []
    for line in lines[1:]:
        words = line.split()
        if len(words) != 3:
            raise PumpError(f"{path}: line '{line}' has {len(words)} fields, not 3")
        try:
            sweep, tune, current = (float(word) for word in words)
        except ValueError:
            raise PumpError(f"{path}: line '{line}' is not numbers") from None
        if not all(math.isfinite(value) for value in (sweep, tune, current)):
            raise PumpError(f"{path}: line '{line}' holds a value that is not finite")
        tunes.append(tune)
        currents.append(current)
    if len(tunes) != len(TUNES) or any(abs(a - b) > 1e-6 for a, b in zip(tunes, TUNES)):
        raise PumpError(f"{path}: tune points {tunes} are not 0.3 to 0.9 V in 50 mV steps")
    return tunes, currents


def mismatch_pct(up, down):
    """|up - down| over their mean, in %, point by point. Both currents must be positive."""
    if len(up) != len(down) or not up:
        raise PumpError(f"up and down currents differ in length ({len(up)} and {len(down)}) or are empty")
    values = []
    for source, sink in zip(up, down):
        if not (source > 0 and sink > 0) or not math.isfinite(source + sink):
            raise PumpError(f"up {source} A and down {sink} A must both be positive")
        values.append(200 * abs(source - sink) / (source + sink))
    return values


def worst(table):
    """The largest mismatch of a table {code: (tunes, up, down)}, with its code and tune."""
    if not table:
        raise PumpError("no trim code was measured")
    found = None
    for code, (tunes, up, down) in sorted(table.items()):
        for tune, value in zip(tunes, mismatch_pct(up, down)):
            if found is None or value > found[0]:
                found = (value, code, tune)
    return found


def measure(folder):
    """Read every sweep in folder into {code: (tunes, up, down)}, currents positive in A."""
    table = {}
    for code in CODES:
        tunes, up = read_sweep(Path(folder) / f"pump_up_code{code}")
        down_tunes, down = read_sweep(Path(folder) / f"pump_down_code{code}")
        if down_tunes != tunes:
            raise PumpError(f"code {code}: up and down sweeps have different tune points")
        # The tune source takes the up current in and gives the down current out.
        table[code] = (tunes, list(up), [-value for value in down])
    return table


def report(table):
    lines = ["code  tune (V)  Iup (uA)  Idn (uA)  mismatch (%)"]
    for code, (tunes, up, down) in sorted(table.items()):
        for tune, source, sink, value in zip(tunes, up, down, mismatch_pct(up, down)):
            lines.append(f"{code:4d}  {tune:8.2f}  {source * 1e6:8.1f}  {sink * 1e6:8.1f}  {value:12.3f}")
    return "\n".join(lines)


def main():
    timing.report("pump")
    slots.bench_level("pump")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner or crossing when run by hand (default typical)")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed when run by hand")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/run/pump-CORNER)")
    arguments = parser.parse_args()

    name = arguments.corner or os.environ.get("SIGNOFF_CORNER") or "typical"
    sample = f"-seed{arguments.seed}" if arguments.seed else ""
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR")
                  or spice.ROOT / "build" / "run" / f"pump-{name}{sample}").resolve()
    print(f"pump currents at {name}{sample} in {folder}", flush=True)

    # Delete old sweeps so that a failed run cannot be read as a new one
    folder.mkdir(parents=True, exist_ok=True)
    for code in CODES:
        for direction in ("up", "down"):
            (folder / f"pump_{direction}_code{code}").unlink(missing_ok=True)

    try:
        spice.run(spice.deck("pump currents", deck_body(), arguments.corner, seed=arguments.seed),
                  folder, "pump")
        table = measure(folder)
        value, code, tune = worst(table)
    except (spice.SimulationError, PumpError) as error:
        sys.exit(f"pump: {error}")

    print(report(table))
    print(f"worst mismatch at code {code}, tune {tune:.2f} V")
    print(f"mismatch_pct = {value:.4f}")


if __name__ == "__main__":
    main()
