"""Block runs and fits for the model"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from menflat import measure, spice, tank

TUNES = tuple(round(0.1 * step, 1) for step in range(13))
TRIMS = range(4)
CODES = range(16)
DIVIDER_CELLS = {"cmldiv", "fabbuf", "tspc", "fabdrv"}
RIPPLE_FREQUENCIES = np.geomspace(1e6, 50e6, 41)


class FitError(ValueError):
    pass


# Tank with its regulators
TANK = tank.TANK_HEAD + """xldo_osc vdd en vref ildo_osc vreg 0 ldo
xldo_clk vdd en vref ildo_clk vclk 0 ldo
""" + tank.TANK_CORE + """xdiv2load div2 0 cparasitic C=5f
""" + tank.KICK + """.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vreg) v(tune)
tran {step} {stop} 0 {step}
wrdata {table} v(outp) v(outn) v(vreg) v(tune)
quit
.endc
"""
TANK_START = 4e-9
TANK_WINDOW = 0.7e-9
TANK_STEP = 4e-12
# Settling before a window. The swing, and with it the frequency, takes 1 to 2 ns to settle after a band change or
# a large tune step, so those points wait longer than a 0.1 V step.
TANK_SETTLE = 0.5e-9
TANK_STEP_SETTLE = 1.0e-9
TANK_BAND_SETTLE = 2.0e-9
SMALL_STEP = 0.15
# Largest distance of tune's mean in a table window from its set value. The windows of 0.7 ns read tune up to
# 1.5 mV low at typical (0.3 MHz), against 0.8 mV in the tuning bench's longer windows.
TANK_TUNE_ERROR = 5e-3
# Tune points of the model's table run: 0.1 V apart where the lock points lie, and a spline in between.
TABLE_TUNES = (0.0, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.2)


def settle_before(previous, point):
    if previous is None:
        return TANK_START
    if previous[0] != point[0]:
        return TANK_BAND_SETTLE
    if abs(previous[1] - point[1]) > SMALL_STEP:
        return TANK_STEP_SETTLE
    return TANK_SETTLE


def tank_schedule(points):
    """Start, then for each (code, tune) point a settling gap and a counting window: (code, tune, start, stop) rows."""
    rows, time, previous = [], 0.0, None
    for point in points:
        time += settle_before(previous, point)
        rows.append((point[0], point[1], time, time + TANK_WINDOW))
        time += TANK_WINDOW
        previous = point
    return rows


def steps_pwl(rows, level):
    """A source that takes level(row) through each row's settling gap and window, with 50 ps ramps."""
    pairs = []
    for index, row in enumerate(rows):
        begin = 0.0 if index == 0 else rows[index - 1][3] + 50e-12
        pairs += [(begin, level(row)), (row[3], level(row))]
    return " ".join(f"{time:.5g} {volts}" for time, volts in pairs)


def tank_run(points, folder, name):
    """Oscillator frequency at each (code, tune) point of one run; band bits and tune are stepped in the run."""
    rows = tank_schedule(points)
    table = Path(folder) / f"{name}.txt"
    table.unlink(missing_ok=True)
    volts = float(spice.corner()["vdd"])
    # Through 100 ohm, as from the logic's drivers: driven straight, the band sources stopped trap on a time step
    # too small at a tune step with the extracted bank.
    bands = "\n".join(f"vband{bit} band{bit}_drive 0 pwl({steps_pwl(rows, lambda row: volts if row[0] >> bit & 1 else 0)})\n"
                      f"rband{bit} band{bit}_drive band{bit} 100" for bit in range(4))
    body = TANK.format(bands=bands, tune_pwl=steps_pwl(rows, lambda row: f"{row[1]:g}"), step=f"{TANK_STEP:g}",
                       stop=f"{rows[-1][3]:.5g}", table=table.name)
    spice.run(spice.deck(f"menflat model: tank, {name}", body), folder, name)
    data = measure.read_table(table, ["v(outp)", "v(outn)", "v(vreg)", "v(tune)"])
    differential = data["v(outp)"] - data["v(outn)"]

    # Check that every window reads the tune that was set
    errors = [tank.tune_error(data["time"], data["v(tune)"], tank.Point(tune, start, stop, False), TANK_TUNE_ERROR)
              for _, tune, start, stop in rows]
    print(f"{name}: tune within {max(errors) * 1e3:.3f} mV of its set value in every window", flush=True)
    return [measure.frequency(data["time"], differential, 0.0, start, stop) for _, _, start, stop in rows]


def tank_code(code, folder):
    values = tank_run([(code, tune) for tune in TUNES], folder, f"tank_code{code:02d}")
    print(f"tank code {code:2d}: " + " ".join(f"{value / 1e9:.4f}" for value in values) + " GHz", flush=True)
    return values


def tank_codes_at(tune, folder, codes=CODES):
    """Every band at one tune voltage, in one run, as the band search steps the code."""
    values = tank_run([(code, tune) for code in codes], folder, f"tank_at_{tune:g}V")
    print(f"tank at {tune:g} V: " + " ".join(f"{value / 1e9:.4f}" for value in values) + " GHz", flush=True)
    return dict(zip(codes, values))


def table_points(codes=CODES, tunes=TABLE_TUNES):
    """(code, tune) points of the table run, every code from the lowest tune up.

    A large step leaves the frequency settling for about 2 ns, from above after a rise and from below after a fall.
    Approached from below in 0.1 V steps, every band reads the lock region with the same small lag."""
    return [(code, tune) for code in codes for tune in sorted(tunes)]


def spread_table(measured, codes=CODES, tunes=TABLE_TUNES):
    """The 0.1 V table of every code, {(code, step): Hz}, from a cubic spline through its measured tunes."""
    table = {}
    for code in codes:
        try:
            values = [measured[(code, tune)] for tune in tunes]
        except KeyError as error:
            raise FitError(f"the tank table has no point {error.args[0]}") from None
        if not np.all(np.isfinite(values)) or min(values) <= 0:
            raise FitError(f"band code {code} has a frequency that is not a positive number")
        spline = CubicSpline(tunes, values)
        for step, tune in enumerate(TUNES):
            table[(code, step)] = float(spline(tune))
    return table


# The table's codes in this many runs side by side, each stepping its share of the codes: one run of all 16 was the
# bench's longest chain (about 5 minutes), and each more run adds one oscillator start of 4 ns to some 100 ns.
TABLE_RUNS = 2


def table_share(folder, codes, tunes, name):
    """{(code, tune): Hz} for some codes from one run."""
    points = table_points(codes, tunes)
    return dict(zip(points, tank_run(points, folder, name)))


def tank_table(folder, codes=CODES, tunes=TABLE_TUNES, runs=TABLE_RUNS):
    """Oscillator frequency (Hz) against band code and tune step, from runs that step both, side by side."""
    codes = list(codes)
    # Runs of neighbouring codes, so that every band change is the one step of the single run
    size = -(-len(codes) // runs)
    shares = [codes[first:first + size] for first in range(0, len(codes), size)]
    with ThreadPoolExecutor(runs) as pool:
        done = [pool.submit(table_share, folder, share, tunes, f"tank_table{index}") for index, share in enumerate(shares)]
        measured = {key: value for job in done for key, value in job.result().items()}
    for code in codes:
        print(f"tank code {code:2d}: " + " ".join(f"{measured[(code, tune)] / 1e9:.4f}" for tune in tunes) + " GHz",
              flush=True)
    return spread_table(measured, codes, tunes)


# Pump currents against tune, each trim
PUMP = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vclampoff clamp 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vtune tune 0 0.6
xbias vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
xcp up upb dn dnb en clamp trim1 trim0 icp vclamp tune vdd 0 cp
xtail itail itail 0 0 sg13_lv_nmos w=2u l=1u
xcml icml icml 0 0 sg13_lv_nmos w=2u l=1u
xldo1 ildo_osc ildo_osc 0 0 sg13_lv_nmos w=2u l=1u
xldo2 ildo_clk ildo_clk 0 0 sg13_lv_nmos w=2u l=1u
.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set high = "$&supply"
destroy all
{sweeps}
quit
.endc
"""


def pump_sweeps():
    lines = []
    for trim in TRIMS:
        lines += [f"alter vtrim1 dc = {'$high' if trim & 2 else 0}", f"alter vtrim0 dc = {'$high' if trim & 1 else 0}"]
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += [f"alter vup dc = {'$high' if up else 0}", f"alter vupb dc = {0 if up else '$high'}",
                      f"alter vdn dc = {'$high' if dn else 0}", f"alter vdnb dc = {0 if dn else '$high'}",
                      "dc vtune 0 1.2 0.1", f"wrdata pump_{side}_trim{trim}.txt i(vtune)", "destroy all"]
    return "\n".join(lines)


def pump_table(folder):
    """Up and down current magnitudes (A) against trim and tune step."""
    folder = Path(folder)
    for old in folder.glob("pump_*_trim*.txt"):
        old.unlink()
    spice.run(spice.deck("menflat model: pump currents", PUMP.format(sweeps=pump_sweeps())), folder, "pump")
    up, down = {}, {}
    for trim in TRIMS:
        for side, target in (("up", up), ("dn", down)):
            data = read_sweep(folder / f"pump_{side}_trim{trim}.txt", "i(vtune)")
            # Current into the tune source is positive when the pump sources.
            current = data if side == "up" else -data
            for step, value in enumerate(current):
                target[(trim, step)] = float(value)
        print(f"pump trim {trim}: up {up[(trim, 6)] * 1e6:.1f} uA, dn {down[(trim, 6)] * 1e6:.1f} uA at 0.6 V", flush=True)
    return up, down


def read_sweep(path, name):
    """One column of a DC sweep written by wrdata, checked to hold one value per tune step."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = [word.lower() for word in lines[0].split()] if lines else []
    if name not in header:
        raise FitError(f"{path} has no column {name}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if len(rows) != len(TUNES) or any(len(row) != len(header) for row in rows):
        raise FitError(f"{path} holds {len(rows)} rows, not {len(TUNES)}")
    sweep = np.array([row[0] for row in rows])
    if not np.allclose(sweep, TUNES, atol=1e-6):
        raise FitError(f"{path} is not a sweep of tune from 0 to 1.2 V")
    return np.array([row[header.index(name)] for row in rows])


# Supplies, trim code 1 and tune for a PFD driving the pump
PFD_SUPPLIES = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vclampoff clamp 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 {{vdd}}
vtune tune 0 0.6
"""

# PFD pulse widths and the wide flag, one cycle for each fb offset
PFD = PFD_SUPPLIES + """vrefsource refsource 0 pwl({ref_pwl})
rref refsource ref 50
vfbsource fbsource 0 pwl({fb_pwl})
rfb fbsource fb 50
xrefload ref 0 cparasitic C=5f
xfbload fb 0 cparasitic C=5f
xbias vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
xpfd ref fb up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb en clamp trim1 trim0 icp vclamp tune vdd 0 cp
xwideload wide 0 cparasitic C=5f
.ic v(xpfd.qbu)={{vdd}} v(xpfd.qbd)={{vdd}}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(up) v(dn) v(wide)
tran 5p {stop} 0 20p
wrdata pfd.txt v(ref) v(fb) v(up) v(dn) v(wide)
quit
.endc
"""
# Time steps of at most 20 ps: the edges take smaller ones of their own accord. Against 5 ps, the reset delay read
# 0.43 ps and the wide threshold 1.4 ps longer at typical, a third of the CPU time (model note, section Second cut).
PFD_PERIOD = 6.4e-9
PFD_FIRST = 5e-9
PFD_EDGE = 40e-12
PFD_OFFSETS = tuple(round(0.1 * step, 1) for step in range(-10, 11))


def pulse_pwl(edges, high, period, edge=PFD_EDGE):
    """Square wave with one rising edge at each given time, high for half a period."""
    pairs = [(0.0, 0.0)]
    for time in edges:
        pairs += [(time, 0.0), (time + edge, high), (time + period / 2, high), (time + period / 2 + edge, 0.0)]
    return " ".join(f"{time:.6g} {volts}" for time, volts in pairs)


def pfd_fit(folder):
    """Reset delay, wide threshold and the pulse widths they come from."""
    folder = Path(folder)
    volts = float(spice.corner()["vdd"])
    references = [PFD_FIRST + (index + 2) * PFD_PERIOD for index in range(len(PFD_OFFSETS))]
    # Two aligned cycles first, so the PFD starts from its steady state.
    references = [PFD_FIRST, PFD_FIRST + PFD_PERIOD] + references
    offsets = (0.0, 0.0) + PFD_OFFSETS
    feedback = [time + offset * 1e-9 for time, offset in zip(references, offsets)]
    stop = references[-1] + PFD_PERIOD
    (folder / "pfd.txt").unlink(missing_ok=True)
    body = PFD.format(ref_pwl=pulse_pwl(references, volts, PFD_PERIOD), fb_pwl=pulse_pwl(feedback, volts, PFD_PERIOD),
                      stop=f"{stop:.6g}")
    spice.run(spice.deck("menflat model: pfd pulses and wide flag", body), folder, "pfd")
    data = measure.read_table(folder / "pfd.txt", ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(wide)"])
    rows = []
    for reference, offset in zip(references[2:], PFD_OFFSETS):
        start, stop = reference - 1.2e-9, reference + PFD_PERIOD - 1.2e-9
        up = pulse_width(data, "v(up)", volts / 2, start, stop)
        down = pulse_width(data, "v(dn)", volts / 2, start, stop)
        flag = float(np.interp(reference + PFD_PERIOD - 1.5e-9, data["time"], data["v(wide)"])) > volts / 2
        rows.append((offset, up, down, flag))
    return pfd_figures(rows)


def pulse_width(data, name, level, start, stop):
    """Width of the first high pulse of a signal that rises between start and stop."""
    rises = measure.crossings(data["time"], data[name], level, "rise")
    falls = measure.crossings(data["time"], data[name], level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    if len(rises) == 0:
        raise FitError(f"{name} gives no pulse between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    after = falls[falls > rises[0]]
    if len(after) == 0:
        raise FitError(f"{name} does not fall after {rises[0] * 1e9:.2f} ns")
    return float(after[0] - rises[0])


def pfd_figures(rows):
    """rows: (fb offset in ns, up width, dn width, wide flag). The reset delay is the mean width at zero offset.

    The wide threshold is the width midway between the widest unflagged pulse and the narrowest flagged one, taken on
    each side (up for a late fb, dn for an early one); the smaller of the two is returned."""
    aligned = [row for row in rows if abs(row[0]) < 1e-9]
    if not aligned:
        raise FitError("no aligned cycle among the PFD rows")
    reset = float(np.mean([(row[1] + row[2]) / 2 for row in aligned]))
    thresholds = {}
    for side, sign, index in (("up", 1, 1), ("dn", -1, 2)):
        cases = sorted((row[index], row[3]) for row in rows if sign * row[0] > 0)
        flagged = [width for width, flag in cases if flag]
        quiet = [width for width, flag in cases if not flag]
        if not flagged or not quiet:
            raise FitError(f"the {side} side never {'sets' if not flagged else 'clears'} wide over the offsets run")
        if max(quiet) > min(flagged):
            raise FitError(f"wide on the {side} side is not monotonic in pulse width")
        thresholds[side] = (max(quiet) + min(flagged)) / 2
    return {"pfd_reset": reset, "wide_threshold": min(thresholds.values()),
            "wide_up": thresholds["up"], "wide_dn": thresholds["dn"]}


# Filter and tune-node loads by AC
FILTER = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
voff off 0 0
vupb upb 0 {{vdd}}
vdnb dnb 0 {{vdd}}
vtune tune 0 dc {tune} ac 1
xbias vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
xldo_osc vdd en vref ildo_osc vreg 0 ldo
iload vreg 0 5m
xlpf tune vreg lpf
xcp off upb off dnb en off off en icp vclamp tune vdd 0 cp
xcoil outp outn vreg coil
xbank outp outn tune off off off off vreg vdd 0 bank
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10g
let admittance = -i(vtune)
wrdata filter.txt real(admittance) imag(admittance)
quit
.endc
"""


def filter_fit(folder, tune=0.6):
    """R, C1 and C2 of the filter with the pump and bank loads on tune, from the tune node's admittance."""
    folder = Path(folder)
    (folder / "filter.txt").unlink(missing_ok=True)
    spice.run(spice.deck("menflat model: filter by AC", FILTER.format(tune=tune)), folder, "filter")
    path = folder / "filter.txt"
    if not path.exists():
        raise FitError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 20:
        raise FitError(f"{path} holds too few points")
    if data.shape[1] != 3:
        raise FitError(f"{path} is not a table of frequency, real and imaginary parts")
    # Fit up to 1 GHz only: above it the resistor's own substrate capacitance makes it a line, not a lump.
    inside = data[:, 0] <= 1e9
    return fit_filter(data[inside, 0], data[inside, 1] + 1j * data[inside, 2])


def filter_admittance(frequency, r, c1, c2):
    omega = 2j * np.pi * np.asarray(frequency)
    return omega * c2 + 1 / (r + 1 / (omega * c1))


def fit_filter(frequency, admittance):
    """R, C1 and C2 that best give the measured admittance, fitted on a log scale."""
    frequency, admittance = np.asarray(frequency, float), np.asarray(admittance, complex)
    if len(frequency) < 5 or not np.all(np.isfinite(admittance)):
        raise FitError("the filter admittance is short or not finite")
    low = admittance.imag[0] / (2 * np.pi * frequency[0])
    high = admittance.imag[-1] / (2 * np.pi * frequency[-1])
    if low <= 0 or high <= 0:
        raise FitError("the tune node does not look capacitive")
    start = np.log([1e4, max(low - high, low / 2), high])

    def residual(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        return np.concatenate([np.log(np.abs(model) / np.abs(admittance)), np.angle(model / admittance)])

    result = least_squares(residual, start, x_scale=1.0)
    r, c1, c2 = np.exp(result.x)
    print(f"filter fit: R {r:.4g} ohm, C1 {c1:.4g} F, C2 {c2:.4g} F, worst residual {np.max(np.abs(result.fun)):.3f}",
          flush=True)
    if np.max(np.abs(result.fun)) > 0.08:
        raise FitError(f"the filter does not fit R, C1 and C2 (worst residual {np.max(np.abs(result.fun)):.3f})")
    return {"filter_r": float(r), "filter_c1": float(c1), "filter_c2": float(c2)}


# Regulators: rejection by AC, levels and start times
REGULATORS = """
vsupply vdd 0 dc {{vdd}} ac 1
ven en 0 pwl(0 0 {enable} 0 {enable_end} {{vdd}})
xbias vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
xldo_osc vdd en vref ildo_osc vreg 0 ldo
xldo_clk vdd en vref ildo_clk vclk 0 ldo
iosc vreg 0 5m
iclk vclk 0 2m
vicp icp icpd 0
xicp icpd icpd 0 0 sg13_lv_nmos w=10u l=1u ng=2
xtail itail itail 0 0 sg13_lv_nmos w=10u l=1u ng=2
xcml icml icml 0 0 sg13_lv_nmos w=10u l=1u ng=2
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1n {stop}
wrdata start.txt v(en) v(vreg) v(vclk) v(vref) v(vclamp) i(vicp)
destroy all
alter @ven[pwl] = [ 0 {volts} 1 {volts} ]
op
echo "level vreg $&v(vreg) vclk $&v(vclk) vref $&v(vref) vclamp $&v(vclamp)"
ac dec 20 0.5meg 100meg
wrdata rejection.txt mag(v(vreg)) mag(v(vclk))
quit
.endc
"""
ENABLE_AT = 100e-9
START_STOP = 4e-6


def regulator_fit(folder):
    folder = Path(folder)
    for name in ("start.txt", "levels.txt", "rejection.txt"):
        (folder / name).unlink(missing_ok=True)
    volts = float(spice.corner()["vdd"])
    body = REGULATORS.format(enable=f"{ENABLE_AT:g}", enable_end=f"{ENABLE_AT + 30e-12:g}", stop=f"{START_STOP:g}",
                             volts=volts)
    log = spice.run(spice.deck("menflat model: regulators and bias", body), folder, "regulators")
    start = measure.read_table(folder / "start.txt", ["v(en)", "v(vreg)", "v(vclk)", "v(vref)", "v(vclamp)", "i(vicp)"])
    levels = read_levels(log)
    rejection = read_columns(folder / "rejection.txt", 3)
    result = {"vreg": levels["vreg"], "vclk": levels["vclk"], "vclamp": levels["vclamp"], "vref": levels["vref"],
              "rejection_hz": rejection[:, 0], "rejection_osc": rejection[:, 1], "rejection_clk": rejection[:, 2]}
    time = start["time"]
    result["bias_start"] = max(settle_time(time, start["v(vref)"], 0.02, ENABLE_AT),
                               settle_time(time, start["i(vicp)"], 0.05, ENABLE_AT))
    result["ldo_start"] = max(settle_time(time, start["v(vreg)"], 0.02, ENABLE_AT),
                              settle_time(time, start["v(vclk)"], 0.02, ENABLE_AT))
    return result


def read_levels(log):
    """The regulated levels that the regulator deck echoes."""
    found = re.findall(r"^level vreg (\S+) vclk (\S+) vref (\S+) vclamp (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise FitError("the regulator deck printed no levels line")
    try:
        values = [float(word) for word in found[0]]
    except ValueError:
        raise FitError(f"the levels line is garbled: {found[0]}") from None
    return dict(zip(("vreg", "vclk", "vref", "vclamp"), values))


def read_columns(path, count):
    """A wrdata table of numbers with count columns after its header."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.ndim != 2 or len(data) == 0 or data.shape[1] != count:
        raise FitError(f"{path} is not a table of {count} columns")
    return data


def settle_time(time, value, tolerance, enable):
    """Time after enable at which value enters, for good, the band of tolerance (a fraction) around its final value."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    final = value[-1]
    if final == 0:
        raise FitError("a start waveform ends at zero")
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(value) - 1 or time[outside[-1] + 1] > time[-1] - 0.2 * (time[-1] - enable):
        raise FitError("a start waveform has not settled by the end of the run")
    return max(float(time[outside[-1] + 1]) - enable, 0.0)


def rejection_at(frequency, table_hz, table_gain):
    """Supply-to-output gain (V/V) at frequency, log-interpolated."""
    if frequency < table_hz[0] or frequency > table_hz[-1]:
        raise FitError(f"{frequency:g} Hz is outside the rejection table")
    return float(np.exp(np.interp(np.log(frequency), np.log(table_hz), np.log(table_gain))))


# Pump recovery after en rises
ENABLE = """
vsupply vdd 0 {{vdd}}
vbiasen biasen 0 {{vdd}}
ven en 0 pwl(0 0 {enable} 0 {enable_end} {{vdd}})
vclampoff clamp 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0
vtuneup tuneup 0 0.6
vtunedn tunedn 0 0.6
xbiasup vdd biasen icpu itailu icmlu ildo1u ildo2u vrefu vclampu 0 bias
xbiasdn vdd biasen icpd itaild icmld ildo1d ildo2d vrefd vclampd 0 bias
xcpup high low low high en clamp trim1 trim0 icpu vclampu tuneup vdd 0 cp
xcpdn low high high low en clamp trim1 trim0 icpd vclampd tunedn vdd 0 cp
* Use gear: with trap the two source currents ring from one time point to the next by 7%.
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 50p {stop} 0 200p
wrdata enable.txt i(vtuneup) i(vtunedn)
quit
.endc
"""


def enable_fit(folder):
    """Time from en rising to the up and down currents within 5% of their final values, the later of the two."""
    folder = Path(folder)
    (folder / "enable.txt").unlink(missing_ok=True)
    enable = 1.5e-6
    body = ENABLE.format(enable=f"{enable:g}", enable_end=f"{enable + 30e-12:g}", stop=f"{enable + 400e-9:g}")
    spice.run(spice.deck("menflat model: pump recovery after en", body), folder, "enable")
    data = measure.read_table(folder / "enable.txt", ["i(vtuneup)", "i(vtunedn)"])
    after = data["time"] >= enable
    times = [settle_time(data["time"][after], data[name][after], 0.05, enable) for name in ("i(vtuneup)", "i(vtunedn)")]
    return {"cp_enable": max(times)}


# Divider chain: delays, supply sensitivities and the fabric period pattern
DIVIDERS = """
vreg vreg 0 pwl({vreg_pwl})
vclk vclk 0 pwl({vclk_pwl})
vsupply vdd 0 pwl({vdd_pwl})
vcore vcore 0 {{vdd}}
ven en 0 {{vdd}}
xbias vcore en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
xicp icp icp 0 0 sg13_lv_nmos w=2u l=1u
vsp sp 0 sin({vreg_dc} {swing} {frequency})
vsn sn 0 sin({vreg_dc} -{swing} {frequency})
rsp sp outp 100
rsn sn outn 100
{chain}
xfabric clk_fab 0 cap_cmim w=11.4u l=11.4u
xfbload fb 0 cparasitic C=5f
xtapload tap 0 cparasitic C=5f
.option method=trap
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step} {stop} 0 {step}
wrdata dividers.txt {saved}
quit
.endc
"""
DIVIDER_FREQUENCY = 5.0e9
DIVIDER_SWING = 0.3
DIVIDER_STEP = 4e-12
DIVIDER_START = 14e-9
DIVIDER_INTERVAL = 12.8e-9
SUPPLY_STEP = 0.01
CASES = (("nominal", 0, 0, 0), ("vclk_up", 0, 1, 0), ("vclk_down", 0, -1, 0), ("vdd_up", 0, 0, 1),
         ("vdd_down", 0, 0, -1), ("vreg_up", 1, 0, 0), ("vreg_down", -1, 0, 0))
PORTS = {"cmldiv": (("inp", "inn"), ("outp", "outn")), "fabbuf": (("inp", "inn"), ("ck",)), "tspc": (("ck",), ("q", "qb")),
         "fabdrv": (("in",), ("out",))}
PORT_ORDER = {"cmldiv": ("inp", "inn", "outp", "outn", "ibias", "vreg", "vss"), "fabbuf": ("inp", "inn", "ck", "ibias", "vclk", "vss"),
              "tspc": ("ck", "rst", "q", "qb", "vdd", "vss"), "fabdrv": ("in", "out", "vclk", "vdd", "vss")}


def chain_lines(top=None):
    """The divider-path instances of the analog top, with the hold line tied low and vss to ground.

    Instances clocked from the reference are left out, because the bench drives no reference."""
    text = Path(top or spice.ROOT / "spice" / "menflat.spice").read_text()
    lines, instances = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1]
        if cell not in DIVIDER_CELLS and not cell.startswith(("div", "tspc", "fab")):
            continue
        if cell not in PORT_ORDER:
            raise FitError(f"the analog top has a divider-path cell {cell} whose ports the model does not know")
        nets = ["0" if net in ("vss", "hold") else net for net in words[1:-1]]
        if "ref" in nets:
            continue
        lines.append(" ".join([words[0], *nets, cell]))
        instances.append((words[0], cell, dict(zip(PORT_ORDER[cell], nets))))
    if not instances:
        raise FitError("no divider-path instance in the analog top")
    return lines, instances


def drivers(instances):
    """For each output net, the input nets of the instance that drives it."""
    found = {}
    for name, cell, ports in instances:
        inputs, outputs = PORTS[cell]
        for port in outputs:
            found[ports[port]] = tuple(ports[port_name] for port_name in inputs)
    return found


def supply_pwl(dc, shifts):
    """A supply that sits at dc, then at dc plus each shift in turn, one interval each."""
    pairs, time = [(0.0, dc)], DIVIDER_START
    for shift in shifts:
        level = dc + shift * SUPPLY_STEP
        pairs += [(time, pairs[-1][1]), (time + 100e-12, level)]
        time += DIVIDER_INTERVAL
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in pairs)


def divider_fit(folder, vreg, vclk):
    """Delays from the oscillator to fb and to the tap, and delay per mV of each supply on the fabric and fb paths."""
    folder = Path(folder)
    (folder / "dividers.txt").unlink(missing_ok=True)
    lines, instances = chain_lines()
    volts = float(spice.corner()["vdd"])
    path_nets = sorted({net for _, _, ports in instances for net in ports.values()} - {"0", "vdd", "vclk", "vreg", "icml", "ibias"})
    saved = " ".join(dict.fromkeys(f"v({net})" for net in ["outp", "outn", *path_nets, "clk_fab", "fb", "tap"]))
    stop = DIVIDER_START + len(CASES) * DIVIDER_INTERVAL
    body = DIVIDERS.format(vreg_pwl=supply_pwl(vreg, [case[1] for case in CASES]),
                           vclk_pwl=supply_pwl(vclk, [case[2] for case in CASES]),
                           vdd_pwl=supply_pwl(volts, [case[3] for case in CASES]),
                           vreg_dc=f"{vreg:.5g}", swing=DIVIDER_SWING, frequency=f"{DIVIDER_FREQUENCY:g}",
                           chain="\n".join(lines),
                           saved=saved, step=f"{DIVIDER_STEP:g}", stop=f"{stop:.6g}")
    spice.run(spice.deck("menflat model: divider delays and supply sensitivity", body), folder, "dividers", minutes=40)
    data = measure.read_table(folder / "dividers.txt", saved.split())
    return divider_figures(data, drivers(instances), volts, clock_nets(instances), inverted_nets(instances))


def clock_nets(instances):
    """Nets on a tspc clock input, whose falling edges launch nothing."""
    return frozenset(ports["ck"] for _, cell, ports in instances if cell == "tspc")


def edge_times(data, net):
    """Crossings of a net at the middle of its swing (differential pairs at zero), as (times, rising flags)."""
    time = data["time"]
    if isinstance(net, tuple):
        value = data[f"v({net[0]})"] - data[f"v({net[1]})"]
        level = 0.0
    else:
        value = data[f"v({net})"]
        settled = value[time > DIVIDER_START / 2]
        level = (np.max(settled) + np.min(settled)) / 2
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    times = np.concatenate([rises, falls])
    flags = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(times)
    return times[order], flags[order]


def inverted_nets(instances):
    """Differential inputs of fabbuf, whose rising crossings launch nothing, because fabbuf inverts."""
    return frozenset((ports["inp"], ports["inn"]) for _, cell, ports in instances if cell == "fabbuf")


def walk_back(edge, net, sources, edges, oscillator, clocked=frozenset(), inverted=frozenset()):
    """Follow an output edge back through the chain to the oscillator's rising crossing that launched it."""
    while net != oscillator:
        output = net[0] if isinstance(net, tuple) else net
        if output not in sources:
            raise FitError(f"net {output} has no driver in the divider chain")
        inputs = sources[output]
        net = inputs if len(inputs) == 2 else inputs[0]
        times, rising = edges[net]
        before = np.nonzero(times < edge)[0]
        if len(before) == 0:
            raise FitError(f"no edge on {net} before {edge * 1e9:.3f} ns")
        edge = times[before[-1]]

        # Take a tspc clock's rising edge, since its clock-to-q delay can pass half a clock period at slow.
        if net in clocked and not rising[before[-1]]:
            earlier = before[rising[before]]
            if len(earlier) == 0:
                raise FitError(f"no rising edge on {net} before {edge * 1e9:.3f} ns")
            edge = times[earlier[-1]]

        # Take the falling crossing at fabbuf's input, since fabbuf's delay passes half a period at slow.
        if net in inverted and rising[before[-1]]:
            earlier = before[~rising[before]]
            if len(earlier) == 0:
                raise FitError(f"no falling crossing on {net} before {edge * 1e9:.3f} ns")
            edge = times[earlier[-1]]
        if net == oscillator and not rising[before[-1]]:
            earlier = before[rising[before]]
            if len(earlier) == 0:
                raise FitError("no rising oscillator crossing before the chain's first edge")
            edge = times[earlier[-1]]
    return edge


def time_interval_error(edges, period):
    """Peak-to-peak deviation of edges from an ideal clock of the given period, its phase fitted."""
    edges = np.asarray(edges, float)
    if len(edges) < 8:
        raise FitError("too few fabric edges for the period pattern")
    count = np.round((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise FitError("the fabric clock skips or doubles an edge")
    error = edges - edges[0] - count * period
    return float(np.max(error) - np.min(error))


def divider_figures(data, sources, volts, clocked=frozenset(), inverted=frozenset()):
    oscillator = ("outp", "outn")
    edges = {oscillator: edge_times(data, oscillator)}
    for inputs in sources.values():
        key = inputs if len(inputs) == 2 else inputs[0]
        if key not in edges:
            edges[key] = edge_times(data, key)
    fabric_level = volts / 2
    fabric = measure.crossings(data["time"], data["v(clk_fab)"], fabric_level, "rise")
    feedback, rising = edge_times(data, "fb")
    feedback = feedback[rising]
    tap, tap_rising = edge_times(data, "tap")
    period = 1 / DIVIDER_FREQUENCY
    results, delays = {}, {}
    for index, (name, *_) in enumerate(CASES):
        start = DIVIDER_START + index * DIVIDER_INTERVAL
        window = (start + DIVIDER_INTERVAL / 3, start + DIVIDER_INTERVAL)
        delays[name] = {}
        for label, times in (("fabric", fabric), ("fb", feedback)):
            inside = times[(times > window[0]) & (times <= window[1])]
            if len(inside) == 0:
                raise FitError(f"no {label} edge in the {name} interval")
            delays[name][label] = float(np.mean([time - walk_back(time, "clk_fab" if label == "fabric" else "fb", sources,
                                                                   edges, oscillator, clocked, inverted)
                                                 for time in inside]))
        if name == "nominal":
            inside = tap[(tap > window[0]) & (tap <= window[1])]
            results["tap_delay"] = float(np.mean([time - walk_back(time, "tap", sources, edges, oscillator, clocked, inverted)
                                                  for time in inside]))
            results["fabric_pattern"] = time_interval_error(fabric[(fabric > window[0]) & (fabric <= window[1])],
                                                            4 / DIVIDER_FREQUENCY)
    results["fb_delay"] = delays["nominal"]["fb"]
    results["fabric_delay"] = delays["nominal"]["fabric"]
    span = 2 * SUPPLY_STEP * 1e3
    for supply in ("vclk", "vdd", "vreg"):
        for label in ("fabric", "fb"):
            results[f"{label}_per_mv_{supply}"] = (delays[f"{supply}_up"][label] - delays[f"{supply}_down"][label]) / span
    for name, value in results.items():
        print(f"divider {name}: {value * 1e12:.3f} ps{'/mV' if 'per_mv' in name else ''}", flush=True)
    return results


# Oscillator pushing from vreg, tune moving with vreg as the filter makes it
PUSHING = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
{bands}
vreg vreg 0 pwl(0 {low} {step_at} {low} {step_end} {high})
vtune tune_drive vreg {offset}
""" + tank.TUNE_LOAD + """xbias vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
xcoil outp outn vreg coil
xvco outp outn itail 0 vdd 0 vco
xbank outp outn tune band3 band2 band1 band0 vreg vdd 0 bank
xwells outp outn 0 wells
xcmldiv outp outn div2p div2n icml vreg 0 cmldiv
xdivload1 div2p 0 cparasitic C=10f
xdivload2 div2n 0 cparasitic C=10f
.ic v(outp)={ic_high} v(outn)={ic_low}
.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 4p {stop} 0 4p
wrdata pushing.txt v(outp) v(outn)
quit
.endc
"""


PUSHING_START = 8e-9
PUSHING_SETTLE = 0.4e-9
PUSHING_WINDOW = 2.0e-9


def pushing_fit(folder, code, tune, vreg):
    """Frequency change per volt of vreg (Hz/V) on one band, with tune held at its offset from vreg."""
    folder = Path(folder)
    (folder / "pushing.txt").unlink(missing_ok=True)
    step_at = PUSHING_START + PUSHING_WINDOW
    bands = tank.band_sources(code)
    body = PUSHING.format(bands=bands, low=f"{vreg - SUPPLY_STEP:.5g}", high=f"{vreg + SUPPLY_STEP:.5g}",
                          step_at=f"{step_at:g}", step_end=f"{step_at + 100e-12:g}", offset=f"{tune - vreg:.5g}",
                          ic_high=f"{vreg + 0.1:.4g}", ic_low=f"{vreg - 0.1:.4g}",
                          stop=f"{step_at + 2 * PUSHING_SETTLE + PUSHING_WINDOW:g}")
    spice.run(spice.deck(f"menflat model: pushing on band {code}", body), folder, "pushing")
    data = measure.read_table(folder / "pushing.txt", ["v(outp)", "v(outn)"])
    differential = data["v(outp)"] - data["v(outn)"]
    low = measure.frequency(data["time"], differential, 0.0, PUSHING_START, step_at)
    after = step_at + 2 * PUSHING_SETTLE
    high = measure.frequency(data["time"], differential, 0.0, after, after + PUSHING_WINDOW)
    pushing = (high - low) / (2 * SUPPLY_STEP)
    print(f"pushing on band {code}: {pushing / 1e6:.1f} MHz/V", flush=True)
    return pushing


# Tail current's start through the mirror's gate filter, with the drains held at 1.0 V: the bias cell starts from
# en with clamp, which shorts the filter while tune is clamped, as the sequencer starts them, and the tail current is
# read against its settled value with the filter in, from the operating point. A second run with clamp low gives the
# filter's own time constant, with which the tail settles once the clamp is released.
TAIL_START = """
vsupply vdd 0 {{vdd}}
ven en 0 dc {{vdd}} pwl(0 0 {enable} 0 {enable_end} {{vdd}})
vclampin clamp 0 dc 0 pwl(0 0 {enable} 0 {enable_end} {{vdd}})
xbias vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
vdrainp drainp 0 1.0
vdrainn drainn 0 1.0
vsensep drainp outp 0
vsensen drainn outn 0
xvco outp outn itail clamp vdd 0 vco
.option method=trap
.control
set wr_singlescale
set wr_vecnames
op
echo "settled tail $&i(vsensep) $&i(vsensen) nbias $&v(xvco.nbias)"
tran 2n {stop} 0 5n
let tail = i(vsensep) + i(vsensen)
wrdata tail_start.txt tail v(xvco.nbias)
destroy all
alter @vclampin[pwl] = [ 0 0 1 0 ]
tran 2n {stop} 0 5n
let tail = i(vsensep) + i(vsensen)
wrdata tail_filter.txt tail v(xvco.nbias)
quit
.endc
"""
TAIL_ENABLE_AT = 200e-9
TAIL_EDGE = 30e-9
TAIL_STOP = 16.4e-6
# Table of the tail's share against time from en for the model, and the shares at which the held-tail run reads the
# oscillator. Below the lowest share the model holds the shift of that share.
TAIL_TABLE_STEP = 100e-9
TAIL_TABLE_POINTS = 161
TAIL_SHARES = (0.25, 0.40, 0.55, 0.70, 0.85, 0.95, 1.00)
# Oscillator with its gate held at the levels of the start run, one share at a time: the settled share first, then
# down. A smaller tail changes the swing, which settles in about 2 ns (settling check in tail_shifts).
TAIL_HELD = tank.TANK_HEAD + """xldo_osc vdd en vref ildo_osc vreg 0 ldo
xldo_clk vdd en vref ildo_clk vclk 0 ldo
""" + tank.TANK_CORE + """xdiv2load div2 0 cparasitic C=5f
vhold xvco.nbias 0 pwl({hold_pwl})
""" + tank.KICK + """.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(tune)
tran {step} {stop} 0 {step}
wrdata tail_held.txt v(outp) v(outn) v(tune)
quit
.endc
"""
TAIL_HELD_CODE = 8
TAIL_HELD_SETTLE = 2.0e-9
TAIL_HELD_WINDOW = 1.6e-9
# Largest change of frequency between the halves of a window, as a share of the window's distance from the settled
# point (0.5 MHz at least)
TAIL_HELD_SETTLED = 0.1


def tail_start(folder):
    """The tail current's start from en, as the sequencer starts it and with the filter alone: for each, the time
    after en's mid-edge (s), the tail current over its settled value and the mirror gate's voltage, with the
    settled current (A) and gate voltage from the operating point."""
    folder = Path(folder)
    tables = [folder / "tail_start.txt", folder / "tail_filter.txt"]
    for table in tables:
        table.unlink(missing_ok=True)
    body = TAIL_START.format(enable=f"{TAIL_ENABLE_AT:g}", enable_end=f"{TAIL_ENABLE_AT + TAIL_EDGE:g}",
                             stop=f"{TAIL_STOP:g}")
    log = spice.run(spice.deck("menflat model: tail start", body), folder, "tail_start")
    found = re.findall(r"^settled tail (\S+) (\S+) nbias (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise FitError("the tail start deck printed no settled line")
    try:
        plus, minus, gate = (float(word) for word in found[0])
    except ValueError:
        raise FitError(f"the settled line is garbled: {found[0]}") from None
    settled = plus + minus
    if not settled > 0:
        raise FitError(f"the settled tail current is {settled:g} A")
    runs = []
    for table in tables:
        data = measure.read_table(table, ["tail", "v(xvco.nbias)"], until=TAIL_STOP)
        runs.append({"time": data["time"] - (TAIL_ENABLE_AT + TAIL_EDGE / 2), "share": data["tail"] / settled,
                     "gate": data["v(xvco.nbias)"], "settled": settled, "settled_gate": gate})
    return runs


def share_table(start, step=TAIL_TABLE_STEP, points=TAIL_TABLE_POINTS):
    """The model's table of the tail's share at step intervals from en, {(0, k): share}."""
    times = step * np.arange(points)
    if start["time"][-1] < times[-1]:
        raise FitError(f"the tail start run ends {start['time'][-1] * 1e6:.2f} us after en, before the table's "
                       f"{times[-1] * 1e6:.2f} us")
    shares = np.interp(times, start["time"], start["share"], left=0.0)
    return {(0, k): float(value) for k, value in enumerate(shares)}


def filter_time_constant(start):
    """Time constant (s) of the tail's last approach to its settled value, from its last rises through 80% and 95%."""
    time, share = start["time"], start["share"]
    moments = []
    for level in (0.80, 0.95):
        below = np.nonzero(share < level)[0]
        if len(below) == 0 or below[-1] == len(share) - 1:
            raise FitError(f"the tail does not stay above {level:.0%} of its settled current by the end of the run")
        index = below[-1]
        moments.append(np.interp(level, share[index:index + 2], time[index:index + 2]))
    if not moments[1] > moments[0]:
        raise FitError("the tail passes 95% before 80%")
    return float((moments[1] - moments[0]) / np.log(4))


def gate_levels(start, shares=TAIL_SHARES):
    """The mirror gate's voltage where the start run first reaches each share, and the settled voltage at 1."""
    levels = []
    for share in shares:
        if share >= 1.0:
            levels.append(start["settled_gate"])
            continue
        above = np.nonzero(start["share"] >= share)[0]
        if len(above) == 0 or above[0] == 0:
            raise FitError(f"the tail start run never rises through a share of {share:g}")
        index = above[0]
        levels.append(float(np.interp(share, start["share"][index - 1:index + 1], start["gate"][index - 1:index + 1])))
    return levels


def tail_schedule(levels):
    """(level, start, stop) windows of the held-tail run: the oscillator's start first, then a settling gap each."""
    rows, time = [], 0.0
    for index, level in enumerate(levels):
        time += tank.START if index == 0 else TAIL_HELD_SETTLE
        rows.append((level, time, time + TAIL_HELD_WINDOW))
        time += TAIL_HELD_WINDOW
    return rows


def tail_shifts(time, differential, rows, shares):
    """The frequency at the first window, the settled share of 1, and the shift (Hz) from it at every share, from
    the windows of tail_schedule in the order of shares. A window whose halves differ by more than
    TAIL_HELD_SETTLED of its shift fails."""
    if len(rows) != len(shares) or shares[0] != 1.0:
        raise FitError("the held-tail windows must match the shares, the settled share first")
    settled, shifts = None, {}
    for (level, start, stop), share in zip(rows, shares):
        middle = (start + stop) / 2
        try:
            whole = measure.frequency(time, differential, 0.0, start, stop)
            first = measure.frequency(time, differential, 0.0, start, middle)
            second = measure.frequency(time, differential, 0.0, middle, stop)
        except measure.MeasureError as error:
            raise FitError(f"held tail at a share of {share:g} ({level:.4f} V): {error}") from None
        settled = whole if settled is None else settled
        shift = whole - settled
        if abs(second - first) > max(TAIL_HELD_SETTLED * abs(shift), 0.5e6):
            raise FitError(f"held tail at a share of {share:g}: the frequency moved by {(second - first) / 1e6:.2f} MHz "
                           f"inside its window")
        shifts[share] = shift
    return settled, shifts


def tail_fit(folder, code=TAIL_HELD_CODE, tune=0.6):
    """The tail's start and the oscillator's shift against the tail's share, for the model, on one band."""
    folder = Path(folder)
    start, alone = tail_start(folder)
    order = sorted(TAIL_SHARES, reverse=True)
    rows = tail_schedule(gate_levels(start, order))
    pairs = []
    for index, (level, _, stop) in enumerate(rows):
        begin = 0.0 if index == 0 else rows[index - 1][2] + 50e-12
        pairs += [(begin, level), (stop, level)]
    table = folder / "tail_held.txt"
    table.unlink(missing_ok=True)
    stop = rows[-1][2] + 50e-12
    body = TAIL_HELD.format(bands=tank.band_sources(code), tune_pwl=f"0 {tune:g}", step=f"{TANK_STEP:g}",
                            stop=f"{stop:.5g}", hold_pwl=" ".join(f"{time:.5g} {volts:.6f}" for time, volts in pairs))
    spice.run(spice.deck(f"menflat model: held tail on band {code}", body), folder, "tail_held")
    data = measure.read_table(table, ["v(outp)", "v(outn)", "v(tune)"], until=stop)
    errors = [tank.tune_error(data["time"], data["v(tune)"], tank.Point(tune, start, stop, False), TANK_TUNE_ERROR)
              for _, start, stop in rows]
    settled, shifts = tail_shifts(data["time"], data["v(outp)"] - data["v(outn)"], rows, order)
    tau = filter_time_constant(alone)
    print(f"tail: settled {start['settled'] * 1e3:.4f} mA, filter time constant {tau * 1e6:.2f} us; band {code} at "
          f"{settled / 1e9:.4f} GHz held settled, tune within {max(errors) * 1e3:.3f} mV", flush=True)
    print("  shift at tail shares " + ", ".join(f"{share:g}: {shifts[share] / 1e6:+.1f} MHz" for share in TAIL_SHARES),
          flush=True)
    return {"tail_share": share_table(start), "tail_shift": {(0, k): shifts[share] for k, share in enumerate(TAIL_SHARES)},
            "tail_tau": tau, "tail_start": start, "tail_code": code, "tail_settled_hz": settled}
