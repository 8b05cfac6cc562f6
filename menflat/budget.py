"""Random-jitter budget"""

import argparse
import math
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from menflat import fit, model, spice
from menflat import timing as bench_time

FABRIC_DIVIDE = 4
BAND = (10e3, 40e6)
GRID = np.geomspace(BAND[0], BAND[1], 1201)
NOISE_START, NOISE_STOP = 1e3, 10e9
NOISE_POINTS = 20
EDGE_STOP = 1e11
DIVIDER_SOURCES = ["cmldiv", "cmldiv_master", "tspc_fabric", "tspc_fabric_dynamic", "tspc_feedback",
                   "tspc_feedback_dynamic", "tspc_feedback_qb"]
# The pump's noise is folded from up to 40 / tau, where sinc^2 has fallen below 1e-4 of its peak.
FOLD_LIMIT = 40
PLAN_FS = {"oscillator": 100, "pump": 200, "filter": 60, "dividers_pfd_reference": 150, "bias_ldo": 100,
           "fabric": 50}


class BudgetError(ValueError):
    pass


class MissingOscillator(BudgetError):
    pass


# Integrals
def phase_variance(frequency, density, tones=()):
    """Phase variance (rad^2) of a one-sided density over BAND, plus single-sideband tones of (offset, dBc)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BudgetError("a density needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise BudgetError("a density holds a negative or non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise BudgetError("the frequency grid must rise")
    inside = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2 or frequency[inside][0] > BAND[0] * 1.001 or frequency[inside][-1] < BAND[1] * 0.999:
        raise BudgetError("the density does not span 10 kHz to 40 MHz")
    variance = float(np.trapezoid(density[inside], frequency[inside]))

    # A tone of L dBc in one sideband adds 2·10^(L/10) rad^2 of phase variance.
    for offset, level in tones:
        if BAND[0] <= offset <= BAND[1]:
            variance += 2 * 10 ** (level / 10)
    return variance


def rms_jitter(frequency, density, carrier, tones=()):
    """Integrated jitter (s rms) of a phase density at a carrier."""
    if not carrier > 0:
        raise BudgetError(f"no carrier {carrier!r}")
    return math.sqrt(phase_variance(frequency, density, tones)) / (2 * math.pi * carrier)


def ssb_dbc(density):
    """L(f) in dBc/Hz of a one-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(density, float), 1e-300) / 2)


def worst(results, key="rj_s"):
    """The result with the largest key, whatever the order given."""
    if not results:
        raise BudgetError("no lock case to take the worst of")
    return max(results, key=lambda result: result[key])


# Pump noise through the reset pulse
def sampled_pump(table, width, reference, frequency=GRID):
    """One-sided density (A^2/Hz) of the mean pump current that the loop sees, from the on-state density table.

    Both switches pass the pump's noise for the reset pulse of the given width once a reference period, so the
    charge of each pulse is the noise averaged over a window of that width. Sampled at fref, the density seen at
    f is d^2 times the sum over m of S(|f - m fref|) sinc^2((f - m fref) width), with the duty d = width fref:
    noise below fref scales by d^2 and the rest folds down. For noise that stays white to far beyond 1 / width
    the sum gives d times the density. Folding stops at FOLD_LIMIT / width, and the table's last value is held
    beyond its end."""
    known, density = (np.asarray(value, float) for value in table)
    frequency = np.asarray(frequency, float)
    if known.ndim != 1 or known.shape != density.shape or len(known) < 2:
        raise BudgetError("the pump table needs one density at each of two or more frequencies")
    if np.any(known <= 0) or np.any(np.diff(known) <= 0):
        raise BudgetError("the pump table's frequencies do not rise from above zero")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise BudgetError("the pump table holds a negative or non-finite density")
    if not (math.isfinite(width) and math.isfinite(reference) and width > 0 and reference > 0):
        raise BudgetError(f"no pulse width {width!r} or reference {reference!r}")
    duty = width * reference
    if duty >= 1:
        raise BudgetError(f"a reset pulse of {width * 1e12:.0f} ps fills the reference period")
    if frequency[0] < known[0] * (1 - 1e-9):
        raise BudgetError(f"the pump table starts at {known[0]:g} Hz, above {frequency[0]:g} Hz")
    count = math.ceil(FOLD_LIMIT / duty)
    offsets = frequency[None, :] - reference * np.arange(-count, count + 1)[:, None]
    distance = np.abs(offsets)
    logs = np.interp(np.log(np.clip(distance, known[0], known[-1])), np.log(known), np.log(np.maximum(density, 1e-300)))
    weights = np.sinc(offsets * width) ** 2
    return duty ** 2 * np.sum(np.exp(logs) * weights, axis=0)


def free_running(oscillator, frequency):
    """The oscillator's ISF terms and its slow path, each a phase density (rad^2/Hz) on frequency."""
    terms = sum(white / frequency ** 2 + flicker / frequency ** 3 for white, flicker in oscillator["sources"].values())
    slow = sum(on_grid(table, frequency) for table in oscillator["slow"].values())
    return terms, slow


# Linear loop
def loop_shapes(frequency, case, fits):
    """Open loop G, closed loop H and error 1/(1+G) at one lock case."""
    gain = model.open_loop(frequency, case["kvco"], case["icp"], fits["filter_r"], fits["filter_c1"], fits["filter_c2"])
    return {"G": gain, "H": gain / (1 + gain), "E": 1 / (1 + gain)}


def fabric_densities(frequency, case, fits, noise, oscillator):
    """Phase density (rad^2/Hz) at the fabric clock by source, for one lock case.

    noise holds the loop-side sources: pump current (A^2/Hz), filter, vreg and vclk (V^2/Hz) on frequency, and
    the timing noise (s^2/Hz tables) of the reference, feedback and fabric edges. The dividers' timing noise is
    grouped by where it lands: the CML divider's two latches and tspc1's path to q on the fabric edge, and the
    feedback-only stages of tspc1 to tspc4, added in power, on the feedback edge."""
    frequency = np.asarray(frequency, float)
    shapes = loop_shapes(frequency, case, fits)
    h, e = np.abs(shapes["H"]) ** 2, np.abs(shapes["E"]) ** 2
    reference = case["reference"]
    fabric = case["frequency"] / FABRIC_DIVIDE
    at_fabric = 1 / FABRIC_DIVIDE ** 2

    # Referred to the PFD input, through N·H
    pump = sampled_pump(noise["pump"], fits["pfd_reset"], reference, frequency) * (2 * math.pi / case["icp"]) ** 2
    edges = {name: edge_phase(noise[name], reference, reference, frequency) for name in ("reference", "feedback")}
    closed = model.DIVIDE ** 2 * h * at_fabric

    # Tune and vreg move the oscillator, through the loop's high-pass
    per_volt = 1 / frequency ** 2
    free, slow = free_running(oscillator, frequency)
    vclk_per_volt = np.abs(fits["fabric_per_mv_vclk"] - shapes["H"] * fits["fb_per_mv_vclk"]) * 1e3

    return {
        "oscillator": free * e * at_fabric,
        "oscillator_slow": slow * e * at_fabric,
        "pump": pump * closed,
        "filter": case["kvco"] ** 2 * per_volt * noise["filter"] * e * at_fabric,
        "vreg": fits["pushing"] ** 2 * per_volt * noise["vreg"] * e * at_fabric,
        "vclk": (2 * math.pi * fabric) ** 2 * vclk_per_volt ** 2 * noise["vclk"],
        "reference": edges["reference"] * closed,
        "feedback": edges["feedback"] * closed,
        "fabric": edge_phase(noise["fabric"], fabric, fabric, frequency),
        "cmldiv": edge_phase(noise["cmldiv"], fabric, fabric, frequency),
        "cmldiv_master": edge_phase(noise["cmldiv_master"], fabric, fabric, frequency),
        "tspc_fabric": edge_phase(noise["tspc_fabric"], fabric, fabric, frequency),
        "tspc_fabric_dynamic": edge_phase(noise["tspc_fabric_dynamic"], fabric, fabric, frequency),
        "tspc_feedback": edge_phase(noise["tspc_feedback"], reference, reference, frequency) * closed,
        "tspc_feedback_dynamic": edge_phase(noise["tspc_feedback_dynamic"], reference, reference, frequency) * closed,
        "tspc_feedback_qb": edge_phase(noise["tspc_feedback_qb"], reference, reference, frequency) * closed,
    }


def case_budget(case, fits, noise, oscillator, frequency=GRID):
    densities = fabric_densities(frequency, case, fits, noise, oscillator)
    fabric = case["frequency"] / FABRIC_DIVIDE
    by_source = {name: rms_jitter(frequency, density, fabric) for name, density in densities.items()}
    total = sum(densities.values())
    return {"case": case["case"], "rj_s": rms_jitter(frequency, total, fabric), "by_source_s": by_source,
            "densities": densities, "total": total, "fabric_hz": fabric}


# Tables from ngspice
def read_noise(path, column="onoise_spectrum"):
    """Frequency and density (squared, per Hz) of a .noise spectrum written by wrdata."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = [word.lower() for word in lines[0].split()] if lines else []
    if header[:1] != ["frequency"] or column not in header:
        raise BudgetError(f"{path} has no frequency and {column} columns")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise BudgetError(f"{path}:{number}: not numbers: {line!r}") from None
        if len(rows[-1]) != len(header):
            raise BudgetError(f"{path}:{number}: {len(rows[-1])} columns, not {len(header)}")
    data = np.array(rows)
    if len(data) < 20:
        raise BudgetError(f"{path} holds {len(data)} points, too few for a spectrum")
    frequency, value = data[:, 0], data[:, header.index(column)]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{path}: the frequencies do not rise from above zero")
    if not (np.all(np.isfinite(value)) and np.all(value >= 0)):
        raise BudgetError(f"{path} holds a negative or non-finite density")
    return frequency, value ** 2


def on_grid(table, frequency=GRID):
    """A density table interpolated log-log onto frequency, which it must span."""
    known, density = table
    frequency = np.asarray(frequency, float)
    if frequency[0] < known[0] * (1 - 1e-9) or frequency[-1] > known[-1] * (1 + 1e-9):
        raise BudgetError(f"a noise table from {known[0]:g} to {known[-1]:g} Hz does not span the band")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(known), np.log(floor)))


def read_value(log, name):
    """The one 'NAME VALUE' line that a deck echoes."""
    found = re.findall(rf"^{name}\s+(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BudgetError(f"the deck printed {len(found)} '{name}' lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"the '{name}' line is garbled: {found[0]!r}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{name} is {value}")
    return value


def edge_timing(table, slew):
    """Timing noise (s^2/Hz) of an edge: the node's noise voltage at its switching point over its slew rate."""
    frequency, density = table
    if not slew > 0:
        raise BudgetError(f"no slew rate {slew!r}")
    return frequency, density / slew ** 2


def edge_sigma(timing):
    """Edge jitter (s rms) of a timing-noise table, integrated over all of it."""
    frequency, density = timing
    return math.sqrt(float(np.trapezoid(density, frequency)))


def edge_phase(timing, rate, carrier, frequency=GRID):
    """Phase density (rad^2/Hz) at a carrier of an edge sampled rate times a second.

    Timing noise below rate/2 keeps its spectrum, and what lies above folds down flat over 0 to rate/2."""
    known, density = timing
    frequency = np.asarray(frequency, float)
    if frequency[-1] > rate / 2:
        raise BudgetError(f"an edge at {rate:g} per second cannot be seen up to {frequency[-1]:g} Hz")
    above = known >= rate / 2
    if np.count_nonzero(above) < 2:
        raise BudgetError("the timing table ends below half the edge rate")
    folded = float(np.trapezoid(density[above], known[above])) * 2 / rate
    return (2 * math.pi * carrier) ** 2 * (on_grid(timing, frequency) + folded)


# Noise decks
BIAS_LOADS = """xbias vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
xtail itail itail 0 0 sg13_lv_nmos w=2u l=1u
xcml icml icml 0 0 sg13_lv_nmos w=2u l=1u
xldo1 ildo_osc ildo_osc 0 0 sg13_lv_nmos w=2u l=1u
xldo2 ildo_clk ildo_clk 0 0 sg13_lv_nmos w=2u l=1u
"""

# Both switches on, as through the PFD's reset pulse; the CCVS turns the tune source's current into a voltage.
PUMP_NOISE = """
vsupply vdd 0 dc {{vdd}} ac 1
ven en 0 {{vdd}}
vclampoff clamp 0 0
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
vtune tune 0 {tune}
hsense sense 0 vtune 1
xcp up upb dn dnb en clamp trim1 trim0 icp vclamp tune vdd 0 cp
""" + BIAS_LOADS

# The filter on tune with the bank and coil; a noiseless 1 Gohm sets tune's DC level.
FILTER_NOISE = """
vsupply vdd 0 dc {{vdd}} ac 1
voff off 0 0
vreg vreg 0 {vreg}
vhold hold 0 {tune}
rhold hold tune 1e9 noisy=0
xlpf tune vreg lpf
xcoil outp outn vreg coil
xbank outp outn tune off off off off vreg vdd 0 bank
"""

REGULATOR_NOISE = """
vsupply vdd 0 dc {{vdd}} ac 1
ven en 0 {{vdd}}
xbias vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias
xldo_osc vdd en vref ildo_osc vreg 0 ldo
xldo_clk vdd en vref ildo_clk vclk 0 ldo
iosc vreg 0 5m
iclk vclk 0 2m
xicp icp icp 0 0 sg13_lv_nmos w=10u l=1u ng=2
xtail itail itail 0 0 sg13_lv_nmos w=10u l=1u ng=2
xcml icml icml 0 0 sg13_lv_nmos w=10u l=1u ng=2
"""

# Edge decks: the source drives the cell through 50 ohm with 40 ps edges; its DC level is set to the node's
# switching point for the noise.
PFD_EDGE = fit.PFD_SUPPLIES + """vin drive 0 dc 0 ac 1 pulse(0 {{vdd}} 1n 40p 40p 2n 4n)
rin drive {input} 50
vother otherdrive 0 0
rother otherdrive {other} 50
xrefload ref 0 cparasitic C=5f
xfbload fb 0 cparasitic C=5f
xpfd ref fb up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb en clamp trim1 trim0 icp vclamp tune vdd 0 cp
xwideload wide 0 cparasitic C=5f
""" + BIAS_LOADS

FABDRV_EDGE = """
vsupply vdd 0 {{vdd}}
vclk vclk 0 {vclk}
vin drive 0 dc 0 ac 1 pulse(0 {vclk} 1n 40p 40p 2n 4n)
rin drive div4 50
xfabdrv div4 clk_fab vclk vdd 0 fabdrv
xload clk_fab 0 cap_cmim w=11.4u l=11.4u
"""

# Supplies of the divider chain, with vreg and vclk at their fitted levels
CHAIN_SUPPLIES = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vreg vreg 0 {vreg}
vclk vclk 0 {vclk}
"""

# The CML divider from a 5 GHz sine drives fabbuf. Its AC-coupled inverters sit at their own switching point at
# DC, so the noise is taken on the NMOS gate, where the CML edge arrives: the inverter output is no sharp edge at
# 2.5 GHz, and its DC gain would count the gate noise many times over. The divider's outputs are held at their DC
# level through noiseless 1 mohm resistors, because its own noise is counted in the cmldiv deck.
FABBUF_EDGE = CHAIN_SUPPLIES + """vin sp 0 dc {vreg} ac 1 sin({vreg} 0.3 5g)
vinn sn 0 sin({vreg} -0.3 5g)
rsp sp outp 100
rsn sn outn 100
vhold hold 0 dc {vreg}
rholdp hold div2p 1e12 noisy=0
rholdn hold div2n 1e12 noisy=0
xcmldiv outp outn div2p div2n icml vreg 0 cmldiv
xfabbuf div2p div2n div2 icml vclk 0 fabbuf
xtspc1 div2 0 div4 div4b vclk 0 tspc
""" + BIAS_LOADS

FABBUF_HOLD = """op
let middle = (v(div2p) + v(div2n)) / 2
echo "middle $&middle"
alter vhold dc = $&middle
alter rholdp = 1e-3
alter rholdn = 1e-3"""

FABBUF_RELEASE = "alter rholdp = 1e12\nalter rholdn = 1e12\n"

# The same chain for the CML divider, whose latches are taken in turn. With the clock held with inn high the slave
# tracks through its data pair while the master is held at the middle of its swing, and with inp high the master
# tracks while the slave's outputs are held. Either latch is then a differential pair at its crossing with static
# gain. All holds are open for the transient.
CMLDIV_EDGE = CHAIN_SUPPLIES + """vin sp 0 dc {vreg} ac 1 sin({vreg} 0.3 5g)
vinn sn 0 dc {vreg} sin({vreg} -0.3 5g)
rsp sp outp 100
rsn sn outn 100
vhold_master hold_master 0 dc {vreg}
rhold_mp hold_master xcmldiv.mp 1e12 noisy=0
rhold_mn hold_master xcmldiv.mn 1e12 noisy=0
vhold_slave hold_slave 0 dc {vreg}
rhold_sp hold_slave div2p 1e12 noisy=0
rhold_sn hold_slave div2n 1e12 noisy=0
xcmldiv outp outn div2p div2n icml vreg 0 cmldiv
xfabbuf div2p div2n div2 icml vclk 0 fabbuf
xtspc1 div2 0 div4 div4b vclk 0 tspc
""" + BIAS_LOADS

# Run the transient first for the slews of the rising pairs and the middle of each latch's swing. Set both hold
# levels before the first noise run, while the transient's plot still holds them.
CMLDIV_TRANSIENT = """tran 1p 3.5n
let master = v(xcmldiv.mp)
meas tran master_highest max master from=2.6n to=3.4n
meas tran master_lowest min master from=2.6n to=3.4n
let slave = v(div2p)
meas tran slave_highest max slave from=2.6n to=3.4n
meas tran slave_lowest min slave from=2.6n to=3.4n
let master_slope = deriv(v(xcmldiv.mp) - v(xcmldiv.mn))
meas tran master_slew max master_slope from=2.6n to=3.4n
let slave_slope = deriv(v(div2p) - v(div2n))
meas tran slave_slew max slave_slope from=2.6n to=3.4n
let pair = v(div2p) - v(div2n)
meas tran period trig pair val=0 td=2.6n rise=1 targ pair val=0 td=2.6n rise=2
let master_middle = (master_highest + master_lowest) / 2
let slave_middle = (slave_highest + slave_lowest) / 2
echo "master_middle $&master_middle"
echo "slave_middle $&slave_middle"
echo "master_slew $&master_slew"
echo "slave_slew $&slave_slew"
echo "period $&period"
alter vhold_master dc = $&master_middle
alter vhold_slave dc = $&slave_middle"""

# A TSPC stage clocked at its own rate and loaded as in the chain. Its internal nodes have no DC switching point of
# their own, so each stage on the active edge is taken with the node ahead of it held through a noiseless 1 mohm,
# by naming the top-level node after the instance's own. Every hold is open for the dividing transient.
TSPC_EDGE = """
vsupply vdd 0 {{vdd}}
vclk vclk 0 {vclk}
vin drive 0 dc 0 ac 1 pulse(0 {vclk} 0.1n 40p 40p {high:g} {period:g})
rin drive ck 50
{holds}{stage} ck 0 q qb vclk 0 tspc
{loads}"""

TSPC_HOLD = "vhold_{node} hold_{node} 0 dc 0\nrhold_{node} hold_{node} {stage}.{node} 1e12 noisy=0\n"

TSPC_LOADS = {
    "xtspc1": """xfabdrv q clk_fab vclk vdd 0 fabdrv
xload clk_fab 0 cap_cmim w=11.4u l=11.4u
xnext qb 0 nextq nextqb vclk 0 tspc
""",
    "xtspc2": "xnext qb 0 nextq nextqb vclk 0 tspc\n",
    "xtspc3": "xnext qb 0 nextq nextqb vclk 0 tspc\n",
    "xtspc4": """xtspc5 q 0 nextq nextqb vclk 0 tspc
vref ref 0 0
xpfd ref qb up upb dn dnb wide vdd 0 pfd
xfbload qb 0 cparasitic C=5f
""",
}

# The loading cell's keeper closes a ring through its three stages, which has no DC solution while a sweep holds
# its clock near the trip point, so its x is held high until the dividing transient.
TSPC_NEXT = {"xtspc1": "xnext", "xtspc2": "xnext", "xtspc3": "xnext", "xtspc4": "xtspc5"}
TSPC_NEXT_HOLD = "vhold_next hold_next 0 dc {vclk}\nrhold_next hold_next {next}.x 1e-3 noisy=0\n"

# Stages on the edge that a rising clock launches when x rises: node held, clock level during the noise (None
# where the clock itself is swept) and whether the taken node falls. For n2, x is held low, so n1 is high and
# stage 2 is an inverter from the clock. Stage 3 runs with the clock high and n2 held.
TSPC_STAGES = {
    "n2": ("x", None, True),
    "x": ("n2", "high", False),
    "q": ("x", "low", True),
    "xn": ("x", "low", True),
    "qb": ("xn", "low", False),
}

# Nodes taken in each stage of the chain: tspc1's q goes to fabdrv and its qb to tspc2
TSPC_NODES = {1: ("n2", "x", "q", "xn", "qb"), 2: ("n2", "x", "xn", "qb"), 3: ("n2", "x", "xn", "qb"),
              4: ("n2", "x", "xn", "qb")}

CONTROL = """.control
set wr_singlescale
set wr_vecnames
{before}
noise v({node}) {source} dec {points} {start:g} {stop:g}
setplot noise1
wrdata {table} onoise_spectrum
{after}
quit
.endc
"""

THRESHOLD = """dc {source} 0 {level2} 1m
meas dc {name} when v({node})={level}
echo "{name} $&{name}"
alter {source} dc = $&{name}"""

PERIOD = """meas tran period trig v({node}) val={level} fall=2 targ v({node}) val={level} fall=3
echo "period $&period"
"""

SLEW = """{release}tran 1p {length:g}
let slope = {slope}
meas tran slew max slope from={start} to={stop}
echo "slew $&slew"
"""


def noise_run(folder, name, body, node, source, before="", after="", stop=NOISE_STOP):
    """One .noise deck; returns its spectrum table and its log."""
    table = f"{name}.txt"
    control = CONTROL.format(before=before, node=node, source=source, points=NOISE_POINTS, start=NOISE_START,
                             stop=stop, table=table, after=after)
    log = spice.run(spice.deck(f"menflat budget: {name}", body + control), folder, name)
    return read_noise(Path(folder) / table), log


def pump_noise(folder, trim, tune):
    body = PUMP_NOISE.format(trim1="{vdd}" if trim & 2 else 0, trim0="{vdd}" if trim & 1 else 0, tune=f"{tune:.4g}")
    table, _ = noise_run(folder, "cp_noise", body, "sense", "vsupply")
    return table


def filter_noise(folder, vreg, tune):
    table, _ = noise_run(folder, "lpf_noise", FILTER_NOISE.format(vreg=f"{vreg:.5g}", tune=f"{tune:.4g}"), "tune",
                         "vsupply")
    return table


def regulator_noise(folder, node):
    table, _ = noise_run(folder, f"ldo_noise_{node}", REGULATOR_NOISE, node, "vsupply")
    return table


def phase_run(folder, name, body, phases, before="", after="", stop=EDGE_STOP):
    """One deck of several .noise runs, each between its own lines; returns the spectra by phase and the log.

    phases maps a phase to (lines before its noise run, node taken, lines after it)."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", before]
    for phase, (ahead, node, behind) in phases.items():
        control += [*ahead, f"noise v({node}) vin dec {NOISE_POINTS} {NOISE_START:g} {stop:g}",
                    "setplot previous", f"wrdata {name}_{phase}.txt onoise_spectrum", *behind]
    control += [after, "quit", ".endc", ""]
    log = spice.run(spice.deck(f"menflat budget: {name}", body + "\n".join(control)), folder, name)
    return {phase: read_noise(Path(folder) / f"{name}_{phase}.txt") for phase in phases}, log


def edge_run(folder, name, body, node, level, threshold=True, window=(0.9e-9, 2.0e-9), source="vin",
             before="", release="", falling=False, period=None, keep_log=False):
    """Timing noise of one node's edge: noise at its switching point over its slew.

    source is the one swept to find the switching point, before the lines that set the point where no sweep is
    made, release the lines that free the node for the transient, falling takes the slew of falling edges alone, and
    period is the one that the node must show in the transient. keep_log returns the log as well."""
    if threshold:
        before = THRESHOLD.format(name="threshold", source=source, node=node, level=f"{level:.5g}",
                                  level2=f"{2 * level:.5g}")
    length = 3.5e-9 if window[1] <= 3.5e-9 else window[1] + 0.1e-9
    slope = f"-deriv(v({node}))" if falling else f"abs(deriv(v({node})))"
    after = SLEW.format(release=release, length=length, slope=slope, start=f"{window[0]:g}", stop=f"{window[1]:g}")
    if period:
        after += PERIOD.format(node=node, level=f"{level:.5g}")
    table, log = noise_run(folder, name, body, node, "vin", before, after, stop=EDGE_STOP)
    if threshold:
        found = read_value(log, "threshold")
        if not 0 < found < 2 * level:
            raise BudgetError(f"{name}: switching point {found:g} V lies outside the supply")
    if period:
        found = read_value(log, "period")
        if abs(found / period - 1) > 0.05:
            raise BudgetError(f"{name}: the output period is {found * 1e9:.4g} ns, not {period * 1e9:.4g} ns")
    timing = edge_timing(table, read_value(log, "slew"))
    return (timing, log) if keep_log else timing


def fabbuf_edge(folder, vreg, vclk):
    """Timing noise of fabbuf's NMOS gate, with the CML divider's outputs held at their DC level."""
    body = FABBUF_EDGE.format(vreg=f"{vreg:.5g}", vclk=f"{vclk:.5g}")
    timing, log = edge_run(folder, "fabbuf_noise", body, "xfabbuf.gn", vclk / 2, threshold=False,
                           window=(2.6e-9, 3.4e-9), before=FABBUF_HOLD, release=FABBUF_RELEASE, keep_log=True)
    middle = read_value(log, "middle")
    if not vreg - 0.6 < middle < vreg:
        raise BudgetError(f"fabbuf_noise: the divider's outputs sit at {middle:g} V, outside their swing")
    return timing


def tspc_node(instance, node):
    return node if node in ("q", "qb") else f"{instance}.{node}"


def tspc_edge(folder, stage, vclk):
    """Timing noise of every stage on one TSPC cell's active edge, by node, clocked at its own rate in the chain.

    The edge is the one on which x rises: n2 falls, then x rises, q and xn fall and qb rises. tspc1's q drives
    fabdrv, and the qb of every stage clocks the next one."""
    instance = f"xtspc{stage}"
    rate = model.DIVIDE * model.REFERENCES[-1] / 2 ** stage
    period = 1 / rate
    half = vclk / 2
    nodes = TSPC_NODES[stage]
    held = dict.fromkeys(TSPC_STAGES[node][0] for node in nodes)
    holds = "".join(TSPC_HOLD.format(node=node, stage=instance) for node in held)
    loads = TSPC_LOADS[instance] + TSPC_NEXT_HOLD.format(vclk=f"{vclk:.5g}", next=TSPC_NEXT[instance])
    body = TSPC_EDGE.format(vclk=f"{vclk:.5g}", high=period / 2 - 40e-12, period=period, stage=instance,
                            holds=holds, loads=loads)

    # Hold the node ahead, then sweep it, or the clock, to the taken node's switching point
    phases = {}
    for node in nodes:
        hold, clock, _ = TSPC_STAGES[node]
        taken = tspc_node(instance, node)
        if clock is None:
            ahead = [f"alter vhold_{hold} dc = 0", f"alter rhold_{hold} = 1e-3"]
            source = "vin"
        else:
            ahead = [f"alter vin dc = {vclk if clock == 'high' else 0:.5g}", f"alter rhold_{hold} = 1e-3"]
            source = f"vhold_{hold}"
        ahead.append(THRESHOLD.format(name=f"threshold_{node}", source=source, node=taken, level=f"{half:.5g}",
                                      level2=f"{vclk:.5g}"))
        phases[node] = (ahead, taken, [f"alter rhold_{hold} = 1e12"])

    # Take every slew from one dividing transient with the holds open
    start, stop = 0.1e-9 + 2 * period, 0.1e-9 + 6 * period
    output = "q" if stage == 1 else f"{instance}.xn"
    after = ["alter rhold_next = 1e12", f"tran 1p {stop + 0.1e-9:g}"]
    for node in nodes:
        sign = "-" if TSPC_STAGES[node][2] else ""
        after += [f"let slope_{node} = {sign}deriv(v({tspc_node(instance, node)}))",
                  f"meas tran slew_{node} max slope_{node} from={start:g} to={stop:g}",
                  f'echo "slew_{node} $&slew_{node}"']
    after.append(PERIOD.format(node=output, level=f"{half:.5g}"))
    tables, log = phase_run(folder, f"tspc{stage}_noise", body, phases, after="\n".join(after))

    timing = {}
    for node in nodes:
        found = read_value(log, f"threshold_{node}")
        if not 0 < found < vclk:
            raise BudgetError(f"tspc{stage}_noise: switching point {found:g} V for {node} lies outside the supply")
        timing[node] = edge_timing(tables[node], read_value(log, f"slew_{node}"))
    found = read_value(log, "period")
    if abs(found / (2 * period) - 1) > 0.05:
        raise BudgetError(f"tspc{stage}_noise: the output period is {found * 1e9:.4g} ns, not "
                          f"{2 * period * 1e9:.4g} ns")
    return timing


def cmldiv_edge(folder, vreg, vclk):
    """Timing noise of the CML divider's rising output pair, by latch, each taken transparent at its crossing."""
    body = CMLDIV_EDGE.format(vreg=f"{vreg:.5g}", vclk=f"{vclk:.5g}")
    low, high = f"{vreg - 0.3:.5g}", f"{vreg + 0.3:.5g}"
    phases = {
        "slave": ([f"alter vin dc = {low}", f"alter vinn dc = {high}", "alter rhold_mp = 1e-3",
                   "alter rhold_mn = 1e-3"], "div2p,div2n", ["alter rhold_mp = 1e12", "alter rhold_mn = 1e12"]),
        "master": ([f"alter vin dc = {high}", f"alter vinn dc = {low}", "alter rhold_sp = 1e-3",
                    "alter rhold_sn = 1e-3"], "xcmldiv.mp,xcmldiv.mn", ["alter rhold_sp = 1e12",
                                                                         "alter rhold_sn = 1e12"]),
    }
    tables, log = phase_run(folder, "cmldiv_noise", body, phases, before=CMLDIV_TRANSIENT)
    for latch in phases:
        middle = read_value(log, f"{latch}_middle")
        if not vreg - 0.6 < middle < vreg:
            raise BudgetError(f"cmldiv_noise: the {latch}'s middle level {middle:g} V lies outside its swing")
    period = read_value(log, "period")
    if abs(period / 0.4e-9 - 1) > 0.05:
        raise BudgetError(f"cmldiv_noise: the output period is {period * 1e9:.4g} ns, not 0.4 ns")
    return {latch: edge_timing(tables[latch], read_value(log, f"{latch}_slew")) for latch in phases}


def edge_noise(folder, fits):
    """Timing noise of the PFD's reference and feedback inputs, the fabric path and the dividers."""
    volts = float(spice.corner()["vdd"])
    vclk, vreg = fits["vclk"], fits["vreg"]
    runs = {
        "reference": lambda: edge_run(folder, "pfd_noise_ref", PFD_EDGE.format(input="ref", other="fb"), "xpfd.refb",
                                      volts / 2),
        "feedback": lambda: edge_run(folder, "pfd_noise_fb", PFD_EDGE.format(input="fb", other="ref"), "xpfd.fbb",
                                     volts / 2),
        "fabdrv": lambda: edge_run(folder, "fabdrv_noise", FABDRV_EDGE.format(vclk=f"{vclk:.5g}"), "xfabdrv.a",
                                   vclk / 2),
        "fabbuf": lambda: fabbuf_edge(folder, vreg, vclk),
    }
    edges = {name: run() for name, run in runs.items()}
    for latch, timing in cmldiv_edge(folder, vreg, vclk).items():
        edges[f"cmldiv_{latch}"] = timing
    for stage in range(1, 5):
        for node, timing in tspc_edge(folder, stage, vclk).items():
            edges[f"tspc{stage}_{node}"] = timing
    return edges


def loop_noise(folder, fits, trim, tune, workers=2):
    """Every loop-side source at the corner: the .noise spectra on GRID and the edge jitters."""
    jobs = {
        "pump": lambda: pump_noise(folder, trim, tune),
        "filter": lambda: filter_noise(folder, fits["vreg"], tune),
        "vreg": lambda: regulator_noise(folder, "vreg"),
        "vclk": lambda: regulator_noise(folder, "vclk"),
        "edges": lambda: edge_noise(folder, fits),
    }
    with ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        done = {name: future.result() for name, future in futures.items()}
    noise = {name: on_grid(done[name]) for name in ("filter", "vreg", "vclk")}
    noise["pump"] = done["pump"]
    noise["tables"] = {name: done[name] for name in ("pump", "filter", "vreg", "vclk")}
    edges = done["edges"]
    noise["edges"] = edges
    noise["reference"], noise["feedback"] = edges["reference"], edges["feedback"]
    if not np.array_equal(edges["fabdrv"][0], edges["fabbuf"][0]):
        raise BudgetError("the fabric path's noise tables do not share their frequencies")
    noise["fabric"] = (edges["fabdrv"][0], edges["fabdrv"][1] + edges["fabbuf"][1])
    noise.update(divider_timing(edges))
    return noise


def divider_timing(edges):
    """The dividers' edge tables grouped as the budget's sources, added in power within a source."""
    groups = {
        "cmldiv": ["cmldiv_slave"],
        "cmldiv_master": ["cmldiv_master"],
        "tspc_fabric": ["tspc1_q"],
        "tspc_fabric_dynamic": ["tspc1_n2", "tspc1_x"],
        "tspc_feedback": [f"tspc{stage}_xn" for stage in (2, 3, 4)],
        "tspc_feedback_dynamic": [f"tspc{stage}_{node}" for stage in (2, 3, 4) for node in ("n2", "x")],
        "tspc_feedback_qb": ["tspc1_xn", "tspc1_qb"] + [f"tspc{stage}_qb" for stage in (2, 3, 4)],
    }
    missing = sorted({name for names in groups.values() for name in names} - set(edges))
    if missing:
        raise BudgetError(f"no edge table for {', '.join(missing)}")
    return {source: summed_timing([edges[name] for name in names]) for source, names in groups.items()}


def summed_timing(tables):
    """Timing noise of edges in series, added in power on the frequencies that they share."""
    if not tables:
        raise BudgetError("no timing table to add")
    frequency = tables[0][0]
    if any(not np.array_equal(table[0], frequency) for table in tables[1:]):
        raise BudgetError("timing tables in series do not share their frequencies")
    return frequency, sum(table[1] for table in tables)


# Oscillator
def oscillator_runner():
    try:
        from menflat import isf
    except ImportError:
        raise MissingOscillator("menflat.isf is missing, so the oscillator's phase noise is not known") from None
    if not hasattr(isf, "oscillator_noise"):
        raise MissingOscillator("menflat.isf has no oscillator_noise")
    return isf.oscillator_noise


def checked_oscillator(result):
    if not isinstance(result, dict) or not isinstance(result.get("sources"), dict) or not result["sources"]:
        raise BudgetError("the oscillator noise gives no sources")
    carrier = result.get("carrier_hz")
    if isinstance(carrier, bool) or not isinstance(carrier, (int, float)) or not carrier > 0:
        raise BudgetError(f"the oscillator noise gives carrier_hz = {carrier!r}")
    for name, pair in result["sources"].items():
        try:
            white, flicker = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise BudgetError(f"oscillator source {name} is not (white, flicker)") from None
        if not (math.isfinite(white) and math.isfinite(flicker) and white >= 0 and flicker >= 0):
            raise BudgetError(f"oscillator source {name} = {pair!r}")
    if not isinstance(result.get("slow"), dict):
        raise BudgetError("the oscillator noise gives no slow path (df/dI)")
    for name, table in result["slow"].items():
        try:
            frequency, density = (np.asarray(value, float) for value in table)
        except (TypeError, ValueError):
            raise BudgetError(f"oscillator slow path {name} is not (frequency, density)") from None
        if frequency.shape != density.shape or not (np.all(np.isfinite(density)) and np.all(density >= 0)):
            raise BudgetError(f"oscillator slow path {name} holds a bad density")
    return result


# Budget over the lock cases
def estimate(folder, fits, lock_cases, workers=2, oscillator=None, noise=None, shared_oscillator=False):
    """Random jitter at the fabric clock, worst over the lock cases, estimated from .noise and impulse sensitivity.

    With shared_oscillator the oscillator's noise is run once, at the last lock case, and used for every case."""
    if not lock_cases:
        raise BudgetError("no lock case")
    folder = Path(folder)
    oscillator = oscillator or oscillator_runner()
    if noise is None:
        noise = loop_noise(folder, fits, lock_cases[0]["trim"], 0.6, workers)
    results, free = [], {}
    for case in lock_cases:
        source = lock_cases[-1] if shared_oscillator else case
        key = (source["code"], round(source["tune"], 4))
        if key not in free:
            free[key] = checked_oscillator(oscillator(folder, source["code"], source["tune"], workers=workers))
        case = dict(case)
        case.setdefault("frequency", free[key]["carrier_hz"])
        results.append(dict(case_budget(case, fits, noise, free[key]), oscillator=free[key]))
    top = worst(results)
    return {"rj_ps": top["rj_s"] * 1e12, "case": top["case"],
            "by_source_fs": {name: value * 1e15 for name, value in top["by_source_s"].items()},
            "frequency": GRID, "densities": top["densities"], "total": top["total"], "fabric_hz": top["fabric_hz"],
            "cases": [(result["case"], result["rj_s"] * 1e12) for result in results], "noise": noise,
            "oscillator": top["oscillator"]}


def plan_rows(by_source_fs):
    """The estimate grouped as the plan's random-jitter table, root sum square within a row."""
    groups = {"oscillator": ["oscillator", "oscillator_slow"], "pump": ["pump"], "filter": ["filter"],
              "dividers_pfd_reference": ["reference", "feedback", *DIVIDER_SOURCES],
              "bias_ldo": ["vreg", "vclk"], "fabric": ["fabric"]}
    return {row: math.sqrt(sum(by_source_fs[name] ** 2 for name in names)) for row, names in groups.items()}


def report(result):
    """Lines that the model bench and the budget print."""
    lines = ["random jitter: an estimate from .noise runs and the oscillator's impulse sensitivity, through the "
             "linear loop (ngspice has no periodic noise analysis)",
             f"rj_ps = {result['rj_ps']:.4g}",
             f"  worst case {result['case']}, fabric {result['fabric_hz'] / 1e9:.4f} GHz, 10 kHz to 40 MHz",
             "  by source (fs rms): " + ", ".join(f"{name} {value:.1f}" for name, value in result["by_source_fs"].items())]
    for case, value in result["cases"]:
        lines.append(f"  {case}: {value * 1e3:.1f} fs rms")
    oscillator = result.get("oscillator")
    if oscillator and "tail_hz_per_a" in oscillator:
        offsets = np.array([1e5, 1e6])
        terms, slow = free_running(oscillator, offsets)
        level = lambda density: 10 * math.log10(density / 2)
        lines.append(f"  free-running oscillator, estimate: L(100 kHz) {level(terms[0] + slow[0]):.1f} dBc/Hz "
                     f"(ISF terms {level(terms[0]):.1f}), L(1 MHz) {level(terms[1] + slow[1]):.1f} dBc/Hz "
                     f"(ISF terms {level(terms[1]):.1f}), tail {oscillator['tail_hz_per_a'] / 1e9:.1f} GHz/A "
                     f"({oscillator['tail_hz_per_a_falling'] / 1e9:.1f} and {oscillator['tail_hz_per_a_rising'] / 1e9:.1f})")
    return lines


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Give every source its own colour: the default cycle has ten
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    colours = pyplot.get_cmap("tab20").colors
    for index, (name, density) in enumerate(result["densities"].items()):
        axes.semilogx(result["frequency"], ssb_dbc(density), color=colours[index % len(colours)],
                      label=f"{name} ({result['by_source_fs'][name]:.0f} fs)")
    axes.semilogx(result["frequency"], ssb_dbc(result["total"]), "k", linewidth=2,
                  label=f"total ({result['rj_ps'] * 1e3:.0f} fs)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the fabric clock (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


# Stand-alone fits
def lock_fits(folder, workers=2):
    """The fits that the budget needs, from block runs at the corner, and the lock cases of both references."""
    fits = {}
    print("regulators, filter, pump and pfd", flush=True)
    def blocks():
        fits.update(fit.regulator_fit(folder))
        fits.update(fit.filter_fit(folder))
        fits["icp_up"], fits["icp_dn"] = fit.pump_table(folder)
        fits.update(fit.pfd_fit(folder))
        print(f"  pfd reset pulse {fits['pfd_reset'] * 1e12:.0f} ps", flush=True)

    # Run the 0.6 V sweep beside the block runs, so that one worker means one ngspice process.
    if workers > 1:
        with ThreadPoolExecutor(1) as pool:
            search = pool.submit(fit.tank_codes_at, model.SEARCH_TUNE, folder)
            blocks()
            at_search = search.result()
    else:
        blocks()
        at_search = fit.tank_codes_at(model.SEARCH_TUNE, folder)

    print("band search on the 0.6 V sweep", flush=True)
    codes = {reference: model.calibrate(None, reference, search=lambda code: at_search[code])
             for reference in model.REFERENCES}
    bands = sorted({code for code, _ in codes.values()})

    print(f"tank sweeps of bands {bands}, and the divider chain", flush=True)
    with ThreadPoolExecutor(workers) as pool:
        dividers = pool.submit(fit.divider_fit, folder, fits["vreg"], fits["vclk"])
        rows = dict(zip(bands, pool.map(lambda code: fit.tank_code(code, folder), bands)))
        fits.update(dividers.result())
    fits["tank_hz"] = {(code, step): value for code, values in rows.items() for step, value in enumerate(values)}

    lock_cases = []
    for reference in model.REFERENCES:
        code, final = codes[reference]
        trim = model.trim_for_band(code)
        tune = model.lock_tune(fits, code, model.DIVIDE * reference)
        label = f"{reference / 1e6:.2f} MHz, band {code} (count {final}), trim {trim} at its lock point"
        if tune is None:
            raise BudgetError(f"{label}: the band does not reach {model.DIVIDE * reference / 1e9:.4f} GHz")
        lock_cases.append({"case": label, "code": code, "tune": tune, "reference": reference, "trim": trim,
                           "kvco": model.kvco_at(fits, code, tune), "icp": model.icp_at(fits, trim, tune),
                           "frequency": model.frequency_at(fits, code, tune)})
    band, tune = lock_cases[-1]["code"], lock_cases[-1]["tune"]
    print(f"pushing: band {band} at tune {tune:.3f} V", flush=True)
    fits["pushing"] = fit.pushing_fit(folder, band, tune, fits["vreg"])
    return fits, lock_cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--plot", help="PNG of phase noise by source at the fabric clock")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("MENFLAT_WORKERS", "2")))
    parser.add_argument("--shared-oscillator", action="store_true",
                        help="run the oscillator's noise at the 156.25 MHz lock point only, and use it for both cases")
    arguments = parser.parse_args()
    corner = spice.corner()
    folder = Path(arguments.out or spice.ROOT / "build" / "run" / f"budget-{corner['name']}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench_time.report("budget")
    started = clock.time()
    commit = revision()
    try:
        fits, lock_cases = lock_fits(folder, arguments.workers)
        for case in lock_cases:
            print(f"  {case['case']}: tune {case['tune']:.3f} V, Kvco {case['kvco'] / 1e6:.1f} MHz/V, "
                  f"Icp {case['icp'] * 1e6:.1f} uA", flush=True)
        print("noise runs", flush=True)
        missing = None
        try:
            result = estimate(folder, fits, lock_cases, arguments.workers,
                              shared_oscillator=arguments.shared_oscillator)
        except MissingOscillator as error:
            # Show the loop-side sources alone, then fail: no rj_ps is printed without the oscillator.
            missing = error
            result = estimate(folder, fits, lock_cases, arguments.workers, oscillator=silent_oscillator)
            for name in ("oscillator", "oscillator_slow"):
                del result["densities"][name], result["by_source_fs"][name]
    except (spice.SimulationError, fit.FitError, model.ModelError, BudgetError) as error:
        sys.exit(f"budget: {error}")

    if missing:
        print(f"rj_ps not printed: {missing}")
        print("  loop-side sources alone, an estimate from .noise (fs rms): "
              + ", ".join(f"{name} {value:.1f}" for name, value in result["by_source_fs"].items()))
    else:
        for line in report(result):
            print(line)
        print("  plan's rows (fs rms, estimate against plan): "
              + ", ".join(f"{name} {value:.1f} against {PLAN_FS[name]}"
                          for name, value in plan_rows(result["by_source_fs"]).items()))
    for name, timing in result["noise"]["edges"].items():
        print(f"  {name} edge: {edge_sigma(timing) * 1e15:.1f} fs rms per edge over 1 kHz to 100 GHz")

    if arguments.plot:
        source = spice.netlist_source()
        bank = "extracted bank" if "bank" in source and "extracted" in source else "schematic bank"
        scope = ("loop-side sources only, oscillator missing" if missing
                 else "estimate from sensitivities and device noise")
        try:
            run = folder.relative_to(spice.ROOT)
        except ValueError:
            run = folder.name
        plot(result, arguments.plot, f"Phase noise at the fabric clock, {scope}\n{corner['name']}, {bank}, "
                                     f"make budget at {commit}, run folder {run}")
        print(f"wrote {arguments.plot}")
    print(f"wall_minutes = {(clock.time() - started) / 60:.2f}")
    if missing:
        sys.exit(f"budget: {missing}")


def revision():
    """The work tree's commit, marked when it holds changes, for the plot's title."""
    import subprocess
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"{commit} with changes" if changed else commit


def silent_oscillator(folder, code, tune, workers=2):
    """Stands in for the oscillator when its noise is missing, so the loop-side sources can still be shown."""
    return {"carrier_hz": 5.0e9, "sources": {"none": (0.0, 0.0)}, "slow": {}}


if __name__ == "__main__":
    main()
