"""Oscillator phase noise from its impulse sensitivity function"""

import argparse
import math
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from menflat import measure, spice, tank

BOLTZMANN = 1.380649e-23
COIL_HENRY = 1.0e-9
STEPS_PER_CYCLE = 50
START = 6e-9
SETTLE_CYCLES = 10
KICKS = 20
KICK_STRIDE = 13
KICK_SHARE = 0.004
LINEARITY_KICKS = 4
KICK_RAMP = 1e-12
AVERAGE_CROSSINGS = 6
DRIFT_LIMIT = 0.05
NOISE_PHASES = 16
POINT_DECKS = 4
# Each held point takes one sweep a decade a point down from the carrier: its lowest two points give the flicker,
# and the carrier the white density. A sweep costs an operating point, and the points on it little.
FLICKER_DECADES = 7
HARMONICS = 6
OFFSETS = (1e5, 1e6, 1e7)
# Tail step for df/dI: 40 uA is about 1% of the tail, and both signs are taken.
TAIL_STEP = 40e-6
STEP_RAMP = 100e-12
STEP_SETTLE = 2.5e-9
STEP_WINDOW = 2.0e-9
STEP_SYMMETRY = 0.25
STEP_SETTLED = 0.1
TAIL_SWING_LIMIT = 0.1
SLOW_START, SLOW_STOP, SLOW_POINTS = 1e3, 1e8, 10
SLOW_GROUPS = ("tail", "bias")
GROUPS = [("tank", r"xcoil\."), ("pair", r"xvco\.xm[12]$"), ("tail", r"xvco\."), ("bank", r"x(bank|wells)\."),
          ("divider", r"x(cmldiv|fabbuf)\."), ("bias", r"xbias\.")]
# Keep the regulators, the filter and pump on tune, and the bench's drive resistors apart. A held tank node shorts
# the path by which supply noise reaches the phase (pushing), and the loop's own analysis carries the filter and pump.
OUTSIDE = [("regulator", r"xldo_"), ("filter", r"x(lpf|cp)\."), ("bench", r"r(tune|hold|band\d|noisein)$")]

# Oscillator with both regulators and the first divider, as in the model's tank fit
TRANSIENT = tank.TANK_HEAD + """xldo_osc vdd en vref ildo_osc vreg 0 ldo
xldo_clk vdd en vref ildo_clk vclk 0 ldo
""" + tank.TANK_CORE + """xdiv2load div2 0 cparasitic C=5f
""" + tank.KICK + """* ISF kicks into outp; the twin run keeps the same breakpoints with zero current.
iisf 0 outp pwl({kick_pwl})
* Current steps into the tail node for df/dI, zero in the kicked runs
istep 0 xvco.tail pwl({step_pwl})
.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xvco.tail)
tran {step} {stop} 0 {step}
wrdata {table} v(outp) v(outn) v(xvco.tail)
quit
.endc
"""

# Held tank nodes: the currents into the hold sources are the device noise into each tank node.
HOLD = """vholdp holdp {reference} dc {volts_p}
vsensep holdp outp 0
vholdn holdn {reference} dc {volts_n}
vsensen holdn outn 0
hdiffp sd sdmid vsensep 0.5
hdiffn sdmid 0 vsensen -0.5
hcommp sc scmid vsensep 0.5
hcommn scmid 0 vsensen 0.5
vnoisein nin 0 dc 0 ac 1
rnoisein nin 0 1e3 noisy=0
"""
# The coil is dropped at the cycle's points: it would short two held nodes at different levels. Its own
# noise comes from the coil deck, held at vreg, since it is a linear and stationary source.
CORE_WITHOUT_COIL = tank.TANK_CORE.replace("xcoil outp outn vreg coil\n", "")
if CORE_WITHOUT_COIL == tank.TANK_CORE:
    raise RuntimeError("the tank core has no coil line to drop")


# Tank decks held at points of the cycle
def held_deck(core):
    return tank.TANK_HEAD + """xldo_osc vdd en vref ildo_osc vreg 0 ldo
xldo_clk vdd en vref ildo_clk vclk 0 ldo
""" + core + """xdiv2load div2 0 cparasitic C=5f
""" + HOLD + """.option rshunt=1e9
.control
set filetype=ascii
{points}
quit
.endc
"""


POINTS = held_deck(CORE_WITHOUT_COIL)
COIL = held_deck(tank.TANK_CORE)
# The tail current's own slow noise, as the common-mode current into the held tank nodes
SLOW_SWEEP = """noise v(sc) vnoisein dec {points} {low:g} {high:g} 1
setplot noise{plot}
write {name}_slow.raw
"""
NOISE_POINT = """alter vholdp dc = {volts_p:.6f}
alter vholdn dc = {volts_n:.6f}
noise v({output}) vnoisein dec 1 {low:.9g} {carrier:.9g} 1
setplot noise{plot}
write {name}.raw
"""


class IsfError(ValueError):
    pass


def kick_pwl(times, charge):
    """Trapezoid current pulses of the given charge centred on each time, 1 ps ramps and 1 ps flat."""
    peak = charge / (2 * KICK_RAMP)
    pairs = [(0.0, 0.0)]
    for centre in times:
        begin = centre - 1.5 * KICK_RAMP
        pairs += [(begin, 0.0), (begin + KICK_RAMP, peak), (begin + 2 * KICK_RAMP, peak), (begin + 3 * KICK_RAMP, 0.0)]
    return " ".join(f"{time:.6e} {amps:.6e}" for time, amps in pairs)


def kick_times(first_edge, period, kicks=KICKS, stride=KICK_STRIDE, settle=SETTLE_CYCLES):
    """Kick centres that step the phase by stride/kicks of a cycle, settle cycles apart."""
    return np.array([first_edge + period * (index * settle + (index * stride % kicks) / kicks + 0.5 / kicks)
                     for index in range(kicks)])


def edges(time, plus, minus):
    """Rising and falling zero crossings of the differential voltage, in time order."""
    differential = np.asarray(plus) - np.asarray(minus)
    both = np.concatenate([measure.crossings(time, differential, 0.0, "rise"),
                           measure.crossings(time, differential, 0.0, "fall")])
    return np.sort(both)


def phase_shifts(reference, kicked, times, period, count=AVERAGE_CROSSINGS):
    """Phase shift in rad of each kick, positive for an advance, from the crossing times of the kicked run
    against its unkicked twin, averaged over the last count crossings before the kick and before the next one.

    Also returns each kick's drift, the change of phase over those last crossings, which shows how far the
    amplitude had settled."""
    reference, kicked = np.asarray(reference, float), np.asarray(kicked, float)
    if len(reference) < 2 * count or len(kicked) < 2 * count:
        raise IsfError("too few crossings for a phase shift")
    # Pair each kicked crossing with the nearest reference crossing, which must lie within a quarter cycle.
    index = np.clip(np.searchsorted(reference, kicked), 1, len(reference) - 1)
    nearer = np.where(np.abs(kicked - reference[index - 1]) < np.abs(kicked - reference[index]), index - 1, index)
    delay = kicked - reference[nearer]
    if np.any(np.abs(delay) > period / 4):
        raise IsfError(f"a kicked crossing is {np.max(np.abs(delay)) * 1e12:.1f} ps from its twin, over a quarter cycle")
    stops = list(times[1:]) + [kicked[-1] + 1e-15]
    shifts, drifts = [], []
    for kick, stop in zip(times, stops):
        before = delay[kicked < kick][-count:]
        after = delay[kicked < stop][-count:]
        if len(before) < count or np.count_nonzero((kicked > kick) & (kicked < stop)) < 2 * count:
            raise IsfError(f"kick at {kick * 1e9:.3f} ns has too few crossings around it")
        shifts.append(-2 * math.pi * (after.mean() - before.mean()) / period)
        drifts.append(-2 * math.pi * (after[-1] - after[0]) / period)
    return np.array(shifts), np.array(drifts)


def settled(shifts, drifts, limit=DRIFT_LIMIT, least_share=0.75):
    """Kicks whose phase still drifted by less than limit of the largest shift before the next kick.

    Leave out the rest: a time step that the kicked run and its twin take differently shows as a drift at one
    kick, and a quarter or more of the kicks left out fails."""
    shifts, drifts = np.asarray(shifts, float), np.asarray(drifts, float)
    if len(shifts) != len(drifts) or not len(shifts) or not np.all(np.isfinite(shifts)) or not np.all(np.isfinite(drifts)):
        raise IsfError("shifts and drifts need one finite value each for every kick")
    used = np.abs(drifts) < limit * np.max(np.abs(shifts))
    if np.count_nonzero(used) < least_share * len(shifts):
        raise IsfError(f"only {np.count_nonzero(used)} of {len(shifts)} kicks settled before the next kick")
    return used


def kick_phases(reference_rises, times):
    """Phase in rad of each kick, from 0 at the rising crossing of outp - outn before it."""
    reference_rises = np.asarray(reference_rises, float)
    phases = []
    for kick in times:
        index = np.searchsorted(reference_rises, kick) - 1
        if index < 0 or index + 1 >= len(reference_rises):
            raise IsfError(f"kick at {kick * 1e9:.3f} ns has no cycle around it")
        low, high = reference_rises[index], reference_rises[index + 1]
        phases.append(2 * math.pi * (kick - low) / (high - low))
    return np.array(phases)


def isf(shifts, charge, qmax):
    """Gamma at each kick: 2 pi times the shift in cycles (the shift in rad), times qmax over the kick's charge."""
    if charge <= 0 or qmax <= 0:
        raise IsfError("a kick's charge and qmax must be positive")
    return np.asarray(shifts, float) * qmax / charge


def fourier(phases, values, harmonics=HARMONICS):
    """Least-squares coefficients (a0, a1, b1, a2, b2, ...) of a periodic function sampled at phases."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 2:
        raise IsfError(f"{len(phases)} samples are too few for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.linalg.lstsq(np.array(columns).T, values, rcond=None)[0]


def series(coefficients, phases):
    phases = np.asarray(phases, float)
    total = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * order - 1] * np.cos(order * phases) + coefficients[2 * order] * np.sin(order * phases)
    return total


def rms_and_dc(coefficients):
    """Gamma_rms and Gamma_dc of a Fourier series, by Parseval."""
    dc = coefficients[0]
    return math.sqrt(dc ** 2 + 0.5 * float(np.sum(np.square(coefficients[1:])))), dc


def phase_noise(sensitivity_d, sensitivity_c, white_d, white_c, flicker_d, flicker_c):
    """White and flicker coefficients of one uncorrelated source, S_phi(f) = white / f**2 + flicker / f**3.

    sensitivity_d and sensitivity_c are h_p - h_n and h_p + h_n at the cycle's sample phases, where h = Gamma / qmax
    is the phase shift per coulomb injected into one tank node. white_* are the one-sided densities (A^2/Hz) of the
    source's differential current (i_p - i_n) / 2 and common-mode current (i_p + i_n) / 2 into the tank nodes at
    each phase, and flicker_* the coefficients K of their K / f parts. The excess phase is
    phi(t) = integral of h_d i_d + h_c i_c, so with a cyclostationary white source its one-sided density is

        S_phi(f) = (mean(h_d^2 S_d) + mean(h_c^2 S_c)) / (2 pi f)^2

    For a stationary source this is Gamma_rms^2 (i_n^2 / df) / (qmax^2 (2 pi f)^2), twice the L(f) of Hajimiri and
    Lee. A flicker current modulated by the cycle reaches the phase through the mean of h times its modulation,
    mean(h_d sqrt(K_d)) and mean(h_c sqrt(K_c)), which is Gamma_dc for a stationary source. A modulation that keeps
    one sign over the cycle is assumed, since a density carries no sign."""
    arrays = [np.asarray(value, float) for value in (sensitivity_d, sensitivity_c, white_d, white_c, flicker_d, flicker_c)]
    if len({len(value) for value in arrays}) != 1 or not len(arrays[0]):
        raise IsfError("sensitivities and densities need one value each at every phase")
    if any(np.any(value < 0) for value in arrays[2:]) or not all(np.all(np.isfinite(value)) for value in arrays):
        raise IsfError("densities must be finite and not negative")
    h_d, h_c, s_d, s_c, k_d, k_c = arrays
    white = (np.mean(h_d ** 2 * s_d) + np.mean(h_c ** 2 * s_c)) / (2 * math.pi) ** 2
    flicker = (np.mean(h_d * np.sqrt(k_d)) ** 2 + np.mean(h_c * np.sqrt(k_c)) ** 2) / (2 * math.pi) ** 2
    return float(white), float(flicker)


def flicker_band(carrier):
    """The two frequencies of the flicker fit for a carrier: its lowest two sweep points."""
    return carrier / 10 ** FLICKER_DECADES, carrier / 10 ** (FLICKER_DECADES - 1)


def flicker_fit(low, high, f_low, f_high):
    """K of S(f) = W + K / f from densities at two frequencies; a rise with frequency gives zero."""
    return max(0.0, (low - high) / (1 / f_low - 1 / f_high))


def leeson(offset, carrier, quality, power, factor=1.0, temperature=300.0):
    """Leeson's L(f) in dBc/Hz for a tank of the given Q and signal power, without its flicker corner."""
    return 10 * math.log10(2 * factor * BOLTZMANN * temperature / power * (carrier / (2 * quality * offset)) ** 2)


def step_schedule(begin, current=TAIL_STEP):
    """PWL of the current into the tail node and the three windows to read: before begin with no step, then with
    current into the node, then with as much drawn out. Returns the PWL, the windows and the run's end."""
    into = begin + STEP_RAMP + STEP_SETTLE
    turn = into + STEP_WINDOW
    out = turn + STEP_RAMP + STEP_SETTLE
    windows = [(begin - STEP_WINDOW, begin), (into, turn), (out, out + STEP_WINDOW)]
    pairs = [(0.0, 0.0), (begin, 0.0), (begin + STEP_RAMP, current), (turn, current), (turn + STEP_RAMP, -current)]
    return " ".join(f"{time:.6e} {amps:.6e}" for time, amps in pairs), windows, out + STEP_WINDOW


def tail_sensitivity(time, differential, windows, current=TAIL_STEP, tail=None):
    """df/dI of the tail current in Hz/A from the three windows of step_schedule.

    Current into the tail node is taken from the pair, so the tail current falls by it in the second window and
    rises by it in the third. Returns (mean, falling, rising, settling): the slope from each sign, their mean, and
    the largest change of frequency between the halves of a stepped window over the larger frequency step (200 kHz
    at least). Slopes that differ by more than STEP_SYMMETRY of the larger, a settling over STEP_SETTLED, or a tail
    node that moved by TAIL_SWING_LIMIT or more (the step found no tail node) fail."""
    if not current > 0 or len(windows) != 3:
        raise IsfError("a tail step needs a positive current and three windows")
    try:
        base, lower, higher = (measure.frequency(time, differential, 0.0, *window) for window in windows)
        halves = []
        for start, stop in windows[1:]:
            middle = (start + stop) / 2
            halves.append(measure.frequency(time, differential, 0.0, middle, stop)
                          - measure.frequency(time, differential, 0.0, start, middle))
        if tail is not None:
            levels = [measure.window_mean(time, tail, *window) for window in windows]
    except measure.MeasureError as error:
        raise IsfError(f"tail step: {error}") from None
    if tail is not None and max(levels) - min(levels) >= TAIL_SWING_LIMIT:
        raise IsfError(f"the tail node moved from {min(levels):.4g} to {max(levels):.4g} V under the step")
    falling = (lower - base) / -current
    rising = (higher - base) / current
    if not (math.isfinite(falling) and math.isfinite(rising)):
        raise IsfError("the tail step gave no finite slope")
    # Allow 20 kHz of reading error in each frequency step.
    floor = 20e3 / current
    if abs(falling - rising) > STEP_SYMMETRY * max(abs(falling), abs(rising)) + floor:
        raise IsfError(f"the tail step gives {falling / 1e9:.4g} GHz/A falling and {rising / 1e9:.4g} GHz/A rising")
    largest = max(abs(lower - base), abs(higher - base), 200e3)
    settling = max(abs(value) for value in halves) / largest
    if settling > STEP_SETTLED:
        raise IsfError(f"the frequency still moved by {settling:.2f} of the step inside a stepped window")
    return 0.5 * (falling + rising), falling, rising, settling


def slow_phase_noise(frequency, common, sensitivity):
    """Phase density (rad^2/Hz, one-sided) of slow tail-current noise through df/dI.

    common is the one-sided density (A^2/Hz) of the common-mode current (i_p + i_n) / 2 into the held tank nodes.
    Below the carrier the tail current leaves through the pair alone, so it is twice that current, and
    S_f = sensitivity^2 * 4 * common with S_phi = S_f / f^2."""
    frequency, common = np.asarray(frequency, float), np.asarray(common, float)
    if frequency.ndim != 1 or frequency.shape != common.shape or len(frequency) < 2:
        raise IsfError("a slow density needs one value at each of two or more frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise IsfError("the slow sweep's frequencies do not rise from above zero")
    if not (np.all(np.isfinite(common)) and np.all(common >= 0)) or not math.isfinite(sensitivity):
        raise IsfError("a slow density or sensitivity is negative or not finite")
    return sensitivity ** 2 * 4 * common / frequency ** 2


def slow_at(table, offset):
    """A slow phase density at one offset, interpolated log-log."""
    frequency, density = table
    if not frequency[0] * (1 - 1e-9) <= offset <= frequency[-1] * (1 + 1e-9):
        raise IsfError(f"the slow density from {frequency[0]:g} to {frequency[-1]:g} Hz does not reach {offset:g} Hz")
    return float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(np.maximum(density, 1e-300)))))


def read_raw(path):
    """Vectors of an ascii ngspice raw file, real values only."""
    path = Path(path)
    if not path.exists():
        raise IsfError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [re.sub(r"^v\((.*)\)$", r"\1", lines[start + index].split()[1]) for index in range(count)]
        begin = lines.index("Values:") + 1
        words = " ".join(lines[begin:]).split()
        numbers = [float(word) for index, word in enumerate(words) if index % (count + 1)]
    except (StopIteration, ValueError, IndexError) as error:
        raise IsfError(f"{path} is not an ascii raw file: {error}") from None
    if len(numbers) != count * points:
        raise IsfError(f"{path} holds {len(numbers)} values, not {count * points}")
    values = np.array(numbers).reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def device_densities(vectors):
    """One-sided current density (A^2/Hz) of each device, by its instance path, from a noise plot's vectors.

    ngspice names each device's total onoise_NAME, in V/sqrt(Hz) of the sensing H sources and so in A/sqrt(Hz),
    and its parts onoise_NAME_PART. A device inside a subcircuit may carry a model prefix (n.xvco.xm1) and its
    model's instance (.nsg13_lv_nmos), both dropped here."""
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        # Skip a part: some shorter name ends where this one has an underscore. A pairwise search took seconds a
        # file on the extracted bank.
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in known for index in cuts):
            continue
        path = re.sub(r"\.[a-z]sg13_\w+$", "", name)
        path = re.sub(r"^[a-z]\.(?=x)", "", path)
        totals[path] = totals.get(path, 0.0) + np.square(vectors["onoise_" + name])
    if not totals:
        raise IsfError("the noise plot holds no device contributions")
    return totals


def group(path):
    for name, pattern in GROUPS + OUTSIDE:
        if re.match(pattern, path):
            return name
    raise IsfError(f"device {path} is in no noise group")


def run_transient(folder, name, code, tune, stop, step, times=(), charge=0.0, step_pwl="0 0"):
    """outp, outn and the tail node of one transient, kicked at times with the given charge."""
    table = Path(folder) / f"{name}.txt"
    # Round the stop as the deck prints it, so that the table's end is checked against the same time.
    stop = float(f"{stop:.6g}")
    body = TRANSIENT.format(bands=tank.band_sources(code), tune_pwl=f"0 {tune:g}", kick_pwl=kick_pwl(times, charge),
                            step_pwl=step_pwl, step=f"{step:.4g}", stop=f"{stop:.6g}", table=table.name)
    started = clock.time()
    spice.run(spice.deck(f"menflat isf: {name}, band code {code}, tune {tune:g} V", body), folder, name)
    data = measure.read_table(table, ["v(outp)", "v(outn)", "v(xvco.tail)"], until=stop)
    print(f"{name}: {stop * 1e9:.1f} ns in {clock.time() - started:.0f} s", flush=True)
    return data


def hold_points(data, rises, count=NOISE_PHASES):
    """outp and outn at count phases of the last whole cycle of a run."""
    low, high = rises[-2], rises[-1]
    phases = 2 * math.pi * np.arange(count) / count
    instants = low + (high - low) * phases / (2 * math.pi)
    return phases, np.interp(instants, data["time"], data["v(outp)"]), np.interp(instants, data["time"], data["v(outn)"])


def noise_run(folder, name, template, code, tune, carrier, points, reference="0", slow_sweep=False):
    """Per-device differential and common-mode densities at each held point: {output: [({path: (low, high, carrier)})]}.

    With slow_sweep, the common-mode density is also swept from SLOW_START to SLOW_STOP at the first point, and the
    result holds it as "slow": (frequency, {path: density})."""
    blocks = []
    for index, (volts_p, volts_n) in enumerate(points):
        for output in ("sd", "sc"):
            # Plots are numbered on through the deck: a sweep makes a spectrum and its integral.
            blocks.append(NOISE_POINT.format(volts_p=volts_p, volts_n=volts_n, output=output,
                                             low=flicker_band(carrier)[0], plot=2 * len(blocks) + 1,
                                             carrier=carrier, name=f"{name}_{index:02d}_{output}"))
    if slow_sweep:
        blocks.append(SLOW_SWEEP.format(points=SLOW_POINTS, low=SLOW_START, high=SLOW_STOP, plot=2 * len(blocks) + 1,
                                        name=name))
    first_p, first_n = points[0]
    body = template.format(bands=tank.band_sources(code), tune_pwl=f"0 {tune:g}", points="".join(blocks),
                           reference=reference, volts_p=f"{first_p:.6f}", volts_n=f"{first_n:.6f}")
    started = clock.time()
    for old in Path(folder).glob(f"{name}_*.raw"):
        old.unlink()
    spice.run(spice.deck(f"menflat isf: {name}, band code {code}, tune {tune:g} V", body), folder, name)
    result = {"sd": [], "sc": []}
    for index in range(len(points)):
        for output in ("sd", "sc"):
            plot = read_raw(Path(folder) / f"{name}_{index:02d}_{output}.raw")
            if "frequency" not in plot:
                raise IsfError(f"{name}: a written noise plot is not a spectrum")
            frequencies = plot["frequency"]
            wanted = [*flicker_band(carrier), carrier]
            if len(frequencies) != FLICKER_DECADES + 1 or any(
                    abs(frequencies[at] / value - 1) > 1e-6 for at, value in zip((0, 1, -1), wanted)):
                raise IsfError(f"{name}: the noise sweep misses {', '.join(f'{value:.6g}' for value in wanted)} Hz")
            densities = device_densities(plot)
            result[output].append({path: (values[0], values[1], values[-1]) for path, values in densities.items()})
    if slow_sweep:
        sweep = read_raw(Path(folder) / f"{name}_slow.raw")
        if "frequency" not in sweep:
            raise IsfError(f"{name}: the slow sweep is not a spectrum")
        frequency = sweep["frequency"]
        if abs(frequency[0] / SLOW_START - 1) > 1e-6 or abs(frequency[-1] / SLOW_STOP - 1) > 1e-6:
            raise IsfError(f"{name}: the slow sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not "
                           f"{SLOW_START:g} to {SLOW_STOP:g} Hz")
        result["slow"] = (frequency, device_densities(sweep))
    print(f"{name}: {len(points)} held points in {clock.time() - started:.0f} s", flush=True)
    return result


def oscillator_noise(folder, code, tune, workers=2):
    """Free-running phase noise of the oscillator at the corner spice.corner() names, an estimate from simulated
    sensitivities and device noise (ngspice has no periodic noise analysis).

    Returns the carrier, the ISF of outp (Gamma_rms, Gamma_dc, qmax in C) and, for each noise source group,
    (white, flicker) with S_phi(f) = white / f**2 + flicker / f**3 in rad^2/Hz, one-sided."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = clock.time()
    settings = spice.corner()

    # Find the period and the swing, then step the tail current both ways for df/dI
    begin = START + 2e-9
    step_pwl, windows, step_stop = step_schedule(begin)
    warm = run_transient(folder, "isf_warm", code, tune, step_stop, tank.STEP, step_pwl=step_pwl)
    differential = warm["v(outp)"] - warm["v(outn)"]
    rises = measure.crossings(warm["time"], differential, 0.0)
    rises = rises[(rises > START - 2e-9) & (rises <= begin)]
    if len(rises) < 5:
        raise IsfError("the oscillator did not start")
    period = float(np.mean(np.diff(rises)))
    carrier = 1 / period
    window = (warm["time"] > START - 2e-9) & (warm["time"] <= begin)
    swing = 0.5 * float(np.ptp(warm["v(outp)"][window]))
    sensitivity, falling, rising, step_settling = tail_sensitivity(warm["time"], differential, windows,
                                                                   tail=warm["v(xvco.tail)"])
    capacitance = 2 / ((2 * math.pi * carrier) ** 2 * COIL_HENRY)
    qmax = capacitance * swing
    charge = KICK_SHARE * qmax

    # Kick the tank, beside its unkicked twin
    times = kick_times(START, period)
    stop = float(times[-1] + SETTLE_CYCLES * period)
    step = period / STEPS_PER_CYCLE
    linear_times = times[:LINEARITY_KICKS]
    linear_stop = float(linear_times[-1] + SETTLE_CYCLES * period)

    # Start every run that needs nothing from another, then the held points from the twin's last cycle
    with ThreadPoolExecutor(max(workers, 1)) as pool:
        twin_run = pool.submit(run_transient, folder, "isf_twin", code, tune, stop, step, times, 0.0)
        kicked_run = pool.submit(run_transient, folder, "isf_kick", code, tune, stop, step, times, charge)
        # Repeat the first few kicks at twice the charge, to check that the response is linear.
        linear = pool.submit(run_transient, folder, "isf_kick2", code, tune, linear_stop, step, linear_times, 2 * charge)
        coil = pool.submit(noise_run, folder, "isf_coil", COIL, code, tune, carrier, [(0.0, 0.0)], reference="vreg",
                           slow_sweep=True)
        twin = twin_run.result()
        twin_rises = measure.crossings(twin["time"], twin["v(outp)"] - twin["v(outn)"], 0.0)
        phases_held, volts_p, volts_n = hold_points(twin, twin_rises)
        held = list(zip(volts_p, volts_n))
        size = math.ceil(len(held) / POINT_DECKS)
        decks = [pool.submit(noise_run, folder, f"isf_points{index}", POINTS, code, tune, carrier, held[first:first + size])
                 for index, first in enumerate(range(0, len(held), size))]
        points = {"sd": [], "sc": []}
        for deck in decks:
            for output, entries in deck.result().items():
                points[output] += entries
        kicked, doubled, coil_run = kicked_run.result(), linear.result(), coil.result()

    reference = edges(twin["time"], twin["v(outp)"], twin["v(outn)"])
    shifts, drifts = phase_shifts(reference, edges(kicked["time"], kicked["v(outp)"], kicked["v(outn)"]), times,
                                  period)
    shifts2 = phase_shifts(reference, edges(doubled["time"], doubled["v(outp)"], doubled["v(outn)"]), linear_times,
                           period)[0]
    phases = kick_phases(twin_rises, times)
    gamma = isf(shifts, charge, qmax)
    gamma2 = isf(shifts2, 2 * charge, qmax)
    used = settled(shifts, drifts)
    coefficients = fourier(phases[used], gamma[used])
    gamma_rms, gamma_dc = rms_and_dc(coefficients)
    linearity = float(np.max(np.abs(gamma2 - gamma[:LINEARITY_KICKS])) / np.max(np.abs(gamma)))
    settling = float(np.max(np.abs(drifts[used])) / np.max(np.abs(shifts)))
    fit_residual = float(np.sqrt(np.mean((series(coefficients, phases[used]) - gamma[used]) ** 2)) / gamma_rms)

    # Weight each device's noise with the ISF of both nodes over the cycle
    h_p = series(coefficients, phases_held) / qmax
    h_n = series(coefficients, phases_held + math.pi) / qmax
    h_d, h_c = h_p - h_n, h_p + h_n
    sources, outside = {}, {}
    paths = set(points["sd"][0]) | set(coil_run["sd"][0])
    for path in sorted(paths):
        name = group(path)
        if name == "tank":
            table = {output: [coil_run[output][0][path]] * len(phases_held) for output in ("sd", "sc")}
        elif path in points["sd"][0]:
            table = {output: [entry[path] for entry in points[output]] for output in ("sd", "sc")}
        else:
            continue
        white_d = [value[2] for value in table["sd"]]
        white_c = [value[2] for value in table["sc"]]
        band = flicker_band(carrier)
        flicker_d = [flicker_fit(value[0], value[1], *band) for value in table["sd"]]
        flicker_c = [flicker_fit(value[0], value[1], *band) for value in table["sc"]]
        white, flicker = phase_noise(h_d, h_c, white_d, white_c, flicker_d, flicker_c)
        target = outside if name in dict(OUTSIDE) else sources
        total = target.setdefault(name, [0.0, 0.0])
        total[0] += white
        total[1] += flicker
    sources = {name: tuple(value) for name, value in sources.items()}
    outside = {name: tuple(value) for name, value in outside.items()}

    # Take the slow tail and bias noise through df/dI, a path that the ISF's flicker term cancels
    slow_frequency, slow_devices = coil_run["slow"]
    common = {}
    for path, density in slow_devices.items():
        name = group(path)
        if name in SLOW_GROUPS:
            common[name] = common.get(name, 0.0) + density
    if not common:
        raise IsfError("the slow sweep holds no tail or bias device")
    slow = {name: (slow_frequency, slow_phase_noise(slow_frequency, density, sensitivity))
            for name, density in common.items()}
    at = int(np.argmin(np.abs(slow_frequency - 1e5)))
    loudest = sorted(((2 * math.sqrt(density[at]), path) for path, density in slow_devices.items()
                      if group(path) in SLOW_GROUPS), reverse=True)[:4]

    # Compare with Leeson for the coil's Q at the swing
    quality = float(settings.get("params", {}).get("coil_q", 11))
    resistance = quality * 2 * math.pi * carrier * COIL_HENRY
    power = (2 * swing) ** 2 / (2 * resistance)
    temperature = 273.15 + float(settings["temp"])
    leeson_dbc = {offset: leeson(offset, carrier, quality, power, temperature=temperature) for offset in OFFSETS}
    return {"carrier_hz": carrier, "sources": sources, "slow": slow, "tail_hz_per_a": sensitivity,
            "tail_hz_per_a_falling": falling, "tail_hz_per_a_rising": rising, "tail_step_settling": step_settling,
            "tail_noise": (slow_frequency, 4 * sum(common.values())), "slow_loudest": loudest, "isf_rms": gamma_rms, "isf_dc": gamma_dc, "qmax_c": qmax,
            "outside": outside, "corner": settings["name"], "netlists": spice.netlist_source(),
            "swing_v": swing, "kick_c": charge, "kicks": len(times), "kicks_used": int(np.count_nonzero(used)), "isf_phases": phases, "isf": gamma,
            "isf_linearity": linearity, "isf_settling": settling, "isf_fit_residual": fit_residual, "tank_q": quality, "tank_power_w": power,
            "leeson_dbc": leeson_dbc, "wall_s": clock.time() - started}


def dbc(sources, offset, slow=None):
    """L(f) in dBc/Hz, half the one-sided phase density, summed over sources and the slow path's tables."""
    total = sum(white / offset ** 2 + flicker / offset ** 3 for white, flicker in sources.values())
    total += sum(slow_at(table, offset) for table in (slow or {}).values())
    return 10 * math.log10(total / 2)


def report(result):
    """Figures as name = value lines, every one an estimate, and the per-source table."""
    lines = [f"oscillator phase noise, estimated from the ISF and from .noise at the cycle's held points, with the "
             f"slow path through df/dI of the tail (l_ with it, isf_l_ without)",
             f"corner {result['corner']}, {result['netlists']}",
             f"carrier_hz = {result['carrier_hz']:.6g}", f"swing_v = {result['swing_v']:.4g}",
             f"qmax_pc = {result['qmax_c'] * 1e12:.4g}", f"kick_fc = {result['kick_c'] * 1e15:.4g}",
             f"kicks = {result['kicks']}", f"kicks_used = {result['kicks_used']}", f"isf_rms = {result['isf_rms']:.4g}", f"isf_dc = {result['isf_dc']:.4g}",
             f"isf_linearity = {result['isf_linearity']:.4g}", f"isf_settling = {result['isf_settling']:.4g}",
             f"isf_fit_residual = {result['isf_fit_residual']:.4g}",
             "source      white (rad^2 Hz)  flicker (rad^2 Hz^2)  at 1 MHz (dBc/Hz)"]
    for name, (white, flicker) in list(result["sources"].items()) + list(result["outside"].items()):
        note = "" if name in result["sources"] else "  kept apart, not in the total"
        lines.append(f"{name:<11} {white:<17.4e} {flicker:<21.4e} {dbc({name: (white, flicker)}, 1e6):.1f}{note}")
    lines += [f"tail step of {TAIL_STEP * 1e6:g} uA: {result['tail_hz_per_a_falling'] / 1e9:.2f} GHz/A with the tail "
              f"lower, {result['tail_hz_per_a_rising'] / 1e9:.2f} GHz/A with it higher, settling "
              f"{result['tail_step_settling']:.3f}",
              f"tail_ghz_per_a = {result['tail_hz_per_a'] / 1e9:.4g}"]
    frequency, tail = result["tail_noise"]
    lines.append("tail current noise (nA/sqrt(Hz)): " + ", ".join(
        f"{offset / 1e3:g} kHz {1e9 * math.sqrt(slow_at((frequency, tail), offset)):.3g}" for offset in (1e4, 1e5, 1e6)))
    lines.append("  largest at 100 kHz: " + ", ".join(f"{path} {amps * 1e9:.3g}" for amps, path in result["slow_loudest"]))
    lines.append("slow path   L at 100 kHz (dBc/Hz)  at 1 MHz (dBc/Hz)")
    for name, table in result["slow"].items():
        lines.append(f"{name:<11} {dbc({}, 1e5, {name: table}):<22.1f} {dbc({}, 1e6, {name: table}):.1f}")
    for offset in OFFSETS:
        label = f"{offset / 1e6:g}mhz" if offset >= 1e6 else f"{offset / 1e3:g}khz"
        lines.append(f"l_{label}_dbc = {dbc(result['sources'], offset, result['slow']):.2f}")
        lines.append(f"isf_l_{label}_dbc = {dbc(result['sources'], offset):.2f}")
        lines.append(f"leeson_{label}_dbc = {result['leeson_dbc'][offset]:.2f}")
    lines.append(f"Leeson's figures are for the coil's Q of {result['tank_q']:g} and "
                 f"{result['tank_power_w'] * 1e3:.3g} mW in the tank, with a noise factor of 1")
    lines.append(f"wall_s = {result['wall_s']:.0f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, required=True, help="band code, 0 to 15")
    parser.add_argument("--tune", type=float, default=0.6, help="tune voltage")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "isf")
    print(f"isf: code {arguments.code}, tune {arguments.tune:g} V, corner {spice.corner()['name']}, in {folder}", flush=True)
    try:
        result = oscillator_noise(folder, arguments.code, arguments.tune, arguments.workers)
    except (spice.SimulationError, measure.MeasureError, IsfError) as error:
        sys.exit(f"isf: {error}")
    print(report(result))


if __name__ == "__main__":
    main()
