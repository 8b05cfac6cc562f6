"""Oscillator and divider sweeps over band codes and tune"""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from menflat import measure, spice

# The first point waits for the oscillator and the dividers: after 5 ns the points read within 0.1 MHz of those after 6 ns
START = 5e-9
REFERENCE_START = 10e-9
SETTLED_SHARE = 0.01
SETTLE = 0.6e-9
POINT = 1.7e-9
# A divider point holds one and a half fb periods at the bottom of the range (6.80 ns at 4.707 GHz): three fb edges
# of either sense, two half periods of 16 oscillator cycles.
DIVIDE_POINT = 10.5e-9
HALF = 16
STEP = 4e-12
SWING_FLOOR = 0.2
# Largest distance of tune's mean in a window from its set value
TUNE_ERROR = 2e-3
VECTORS = ["v(outp)", "v(outn)", "v(fb)", "v(vclk)", "v(vreg)", "v(tune)", "i(vsense_reg)", "i(vsense_clk)"]

# The tank and the first divider, shared with the model's tank fit.
TANK_CORE = """xcoil outp outn vreg coil
xvco outp outn itail 0 vdd 0 vco
xbank outp outn tune band3 band2 band1 band0 vreg vdd 0 bank
xwells outp outn 0 wells
xcmldiv outp outn div2p div2n icml vreg 0 cmldiv
xfabbuf div2p div2n div2 icml vclk 0 fabbuf
"""
KICK = """* Kick the tank after the operating point rather than by .ic: where ngspice falls back on a transient
* operating point, an .ic would run the oscillator through all of it.
ikick 0 outp pulse(0 2m 10p 10p 10p 100p)
* rshunt: 1 Gohm from every node to ground, 1 nA/V, as in the loop decks: the extracted bank holds eight metal
* pieces joined only through coupling capacitors, and the bank's open switch nodes see only leakage.
"""

# Tune as the loop holds it: the loop filter and the pump with en low, set through 100 ohm. The varactors
# rectify the swing into tune at twice the carrier, so a bare source through 100 ohm lets tune ride and the tank
# run fast. C1 follows the source through 1 ohm of its own, because its charging current through R1 and the 100 ohm
# would offset tune and drift it after every step. The node name reaches inside the filter, and the sweep checks
# v(tune) in every window to catch a hold that misses C1.
TUNE_LOAD = """rtune tune_drive tune 100
rhold tune_drive xlpf.mid 1
xlpf tune vreg lpf
xcp 0 vdd 0 vdd 0 0 0 vdd icp vclamp tune vdd 0 cp
"""

# Supply, band code, tune and the bias cell, shared by every deck around the tank.
TANK_HEAD = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
{bands}
vtune tune_drive 0 pwl({tune_pwl})
""" + TUNE_LOAD + """xbias vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
"""

# Bench around the tank: both regulators, the divider chain and its real loads.
BENCH = TANK_HEAD + """xldo_osc vdd en vref ildo_osc vreg_out 0 ldo
vsense_reg vreg_out vreg 0
xldo_clk vdd en vref ildo_clk vclk_out 0 ldo
vsense_clk vclk_out vclk 0
""" + TANK_CORE + """xtspc1 div2 0 div4 div4b vclk 0 tspc
xfabdrv div4 clk_fab vclk vdd 0 fabdrv
xload clk_fab 0 cap_cmim w=11.4u l=11.4u
xtspc2 div4b 0 div8 div8b vclk 0 tspc
xtspc3 div8b 0 tap tapb vclk 0 tspc
xtspc4 tapb 0 fbb fb vclk 0 tspc
xfbload fb 0 cparasitic C=10f
""" + KICK + """.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save {vectors}
tran {step} {stop} 0 {step}
wrdata {table} {vectors}
quit
.endc
"""


@dataclass
class Point:
    tune: float
    start: float
    stop: float
    divide: bool


@dataclass
class Sweep:
    """Frequency in Hz for each (code, tune), the divider's periods that were not 32 oscillator cycles, and the
    regulators' mean output voltage and load currents (vreg, vreg load, vclk load) for each (code, tune), and the
    largest distance of an fb half period from a whole number of oscillator cycles, and of tune's mean in a window
    from its set value."""
    frequency: dict = field(default_factory=dict)
    divide_errors: list = field(default_factory=list)
    supply: dict = field(default_factory=dict)
    half_offset: float = 0.0
    tune_error: float = 0.0


def schedule(tunes, divide_tunes, start=None):
    """Tune steps of one run: each point settles, then is measured.

    The first point waits for the oscillator and the dividers to start. A divider point lasts more than one and a
    half feedback periods at the bottom of the range, so it holds three fb edges, two half periods, at least."""
    points, time = [], 0.0
    for index, tune in enumerate(tunes):
        settle = (START if start is None else start) if index == 0 else SETTLE
        length = settle + (DIVIDE_POINT if tune in divide_tunes else POINT)
        points.append(Point(tune, time + settle, time + length, tune in divide_tunes))
        time += length
    return points


def pwl(points):
    """Tune as steps with 50 ps ramps."""
    pairs = []
    for index, point in enumerate(points):
        begin = 0.0 if index == 0 else points[index - 1].stop
        pairs += [(begin + (50e-12 if index else 0.0), point.tune), (point.stop, point.tune)]
    return " ".join(f"{time:.4g} {volts:g}" for time, volts in pairs)


def band_sources(code):
    """Band code levels through 100 ohm, as from the logic's output drivers."""
    return "\n".join(f"vband{bit} band{bit}_drive 0 {'{vdd}' if code >> bit & 1 else 0}\n"
                     f"rband{bit} band{bit}_drive band{bit} 100" for bit in range(4))


def run_stop(points):
    """The run's end: one step past the last window, which the sum of the schedule can leave a hair above the
    window's end rounded for the deck."""
    return float(f"{points[-1].stop + STEP:.6g}")


def simulate(code, points, folder, name, standins=()):
    """Run one deck of the tank bench through the points and read its table."""
    table = Path(folder) / f"{name}.txt"
    stop = run_stop(points)
    body = BENCH.format(bands=band_sources(code), tune_pwl=pwl(points), step=f"{STEP:g}",
                        stop=f"{stop:.6g}", table=table.name, vectors=" ".join(VECTORS))
    spice.run(spice.deck(f"menflat tank sweep, band code {code}", body, standins=standins), folder, name)
    return measure.read_table(table, VECTORS, until=stop)


def divided_edges(data, oscillator_edges, start, stop, edge="rise"):
    """fb edges of one sense in the window that fall inside the oscillator's stored edges."""
    threshold = 0.5 * float(np.median(data["v(vclk)"]))
    edges = measure.crossings(data["time"], data["v(fb)"], threshold, edge)

    # Drop an fb edge after the last stored oscillator edge, which has no phase to read
    return edges[(edges > start) & (edges <= min(stop, oscillator_edges[-1]))]


def divider_halves(data, oscillator_edges, start, stop):
    """Oscillator cycles in each fb half period inside the window, whether they show a divide by 32 (at least two
    half periods, fb edges alternating rise and fall, and 16 cycles in each), and the largest distance of a half
    period from a whole number of cycles."""
    rising = divided_edges(data, oscillator_edges, start, stop, "rise")
    falling = divided_edges(data, oscillator_edges, start, stop, "fall")
    if len(rising) + len(falling) < 3:
        return [], False, 0.0
    halves, alternate, offset = measure.half_periods(oscillator_edges, rising, falling)
    return halves, alternate and all(half == HALF for half in halves), offset


def run_code(code, tunes, divide_tunes, folder, standins=()):
    points = schedule(tunes, divide_tunes)
    data = simulate(code, points, folder, f"tank_code{code:02d}", standins)
    time, differential = data["time"], data["v(outp)"] - data["v(outn)"]
    oscillator_edges = measure.crossings(time, differential, 0.0)
    frequency, errors, supply, offsets, tune_errors = {}, [], {}, [], []
    for point in points:
        # Check the swing first: a tank ringing down from its kick also crosses zero, and one still starting
        # reads a frequency that has not settled.
        try:
            measure.steady_swing(time, differential, point.start, point.stop, SWING_FLOOR)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band code {code}, tune {point.tune} V: no steady oscillation, {error}") from None
        frequency[point.tune] = measure.frequency(time, differential, 0.0, point.start, point.stop)
        tune_errors.append(tune_error(time, data["v(tune)"], point))
        supply[point.tune] = tuple(measure.window_mean(time, data[name], point.start, point.stop)
                                   for name in ("v(vreg)", "i(vsense_reg)", "i(vsense_clk)"))
        if point.divide:
            halves, right, offset = divider_halves(data, oscillator_edges, point.start, point.stop)
            offsets.append(offset)
            if not right:
                errors.append((code, point.tune, halves))
    print(f"code {code:2d}: " + "  ".join(f"{tune:.2f} V {value / 1e9:.4f} GHz" for tune, value in frequency.items())
          + f"; tune within {max(tune_errors) * 1e3:.3f} mV", flush=True)
    return code, frequency, errors, supply, max(offsets, default=0.0), max(tune_errors)


def tune_error(time, tune, point, limit=TUNE_ERROR):
    """Distance of tune's mean over a point's window from its set value, which must stay within limit."""
    error = abs(measure.window_mean(time, tune, point.start, point.stop) - point.tune)
    if not error <= limit:
        raise measure.MeasureError(f"tune {point.tune} V: its mean in the window is {error * 1e3:.2f} mV off, over "
                                   f"{limit * 1e3:g} mV")
    return error


def sweep(codes, tunes, divide_tunes=(), folder=None, workers=None, standins=()):
    """Run every code, one ngspice process a worker."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "tank")

    # Every ngspice run waits for a machine-wide core slot, so more workers than the corners' share cost nothing.
    workers = workers or int(os.environ.get("MENFLAT_WORKERS", "4" if os.environ.get("SIGNOFF_DIR") else "3"))
    result = Sweep()
    with ThreadPoolExecutor(workers) as pool:
        for code, frequency, errors, supply, offset, error in pool.map(
                lambda code: run_code(code, tunes, divide_tunes, folder, standins), codes):
            for tune, value in frequency.items():
                result.frequency[(code, tune)] = value
                result.supply[(code, tune)] = supply[tune]
            result.divide_errors += errors
            result.half_offset = max(result.half_offset, offset)
            result.tune_error = max(result.tune_error, error)
    return result


@dataclass
class Start:
    """Swing settling and first-point frequency of one code after START and after REFERENCE_START."""
    code: int
    tune: float
    settled: float
    swing: float
    frequency: float
    reference: float
    ratios: list
    reference_ratios: list
    divides: bool

    @property
    def shift(self):
        return self.frequency - self.reference


def start_check(code, tune, folder, standins=()):
    """Hold tune for the first divider point after the longer start, so that one run gives the first point of
    both schedules: START to START + DIVIDE_POINT and REFERENCE_START to its end."""
    stop = REFERENCE_START + DIVIDE_POINT
    data = simulate(code, [Point(tune, REFERENCE_START, stop, True)], folder, f"tank_start_code{code:02d}", standins)
    time, differential = data["time"], data["v(outp)"] - data["v(outn)"]
    settled, swing = measure.swing_settling(time, differential, REFERENCE_START, stop, SETTLED_SHARE)
    measure.steady_swing(time, differential, START, START + DIVIDE_POINT, SWING_FLOOR)
    oscillator_edges = measure.crossings(time, differential, 0.0)
    windows = [(START, START + DIVIDE_POINT), (REFERENCE_START, stop)]
    frequencies = [measure.frequency(time, differential, 0.0, *window) for window in windows]
    halves = [divider_halves(data, oscillator_edges, *window) for window in windows]
    result = Start(code, tune, settled, swing, *frequencies, *[found for found, _, _ in halves],
                   all(right for _, right, _ in halves))
    print(f"code {code:2d} at {tune:.2f} V: swing {swing:.4f} V within {100 * SETTLED_SHARE:g}% from "
          f"{settled * 1e9:.3f} ns, {result.frequency / 1e9:.6f} GHz after {START * 1e9:g} ns against "
          f"{result.reference / 1e9:.6f} GHz after {REFERENCE_START * 1e9:g} ns ({result.shift / 1e3:+.1f} kHz), "
          f"fb half periods {result.ratios} and {result.reference_ratios}", flush=True)
    return result
