# menflat

menflat is a 5.0 GHz integer-N charge-pump PLL with its own oscillator regulators, built as clock IP for the fabric
of a network-switch chip on IHP SG13G2 at 1.2 V ±5% and −40 to 125 °C. It multiplies a 155.52 or 156.25 MHz
reference by 32 and gives the fabric the oscillator divided by 4, 1.244 or 1.25 GHz, as a CMOS clock into 200 fF.
Its LC oscillator tunes through a Kvco-flattened switched bank, so the loop bandwidth stays nearly constant across
its 16 bands, and fast lock and relock are the point of the design.

```
 ref ─┬────────────────────────────────────────► pfd ──up/dn──► cp ──tune──┬── lpf (returns to vreg)
      └─► tspc_ref ─► ref2 (logic clock)          ▲ fb   └─ wide          │
 1.2 V ─► ldo_osc ─► vreg 1.0 V ─► vco + bank + coil ─► cmldiv ─► fabbuf ─► tspc1 ─┬─► fabdrv (1.2 V) ─► clk_fab, 200 fF
 1.2 V ─► ldo_clk ─► vclk 1.0 V (fabbuf, tspc1 to tspc4)                           └─► tspc2 ─► tspc3 (tap) ─► tspc4 (fb)
 bias ─► icp, itail, icml, ildo_osc, ildo_clk, vref 1.0 V, vclamp 0.6 V                                ─► tspc5 (fb2)
```

## Results

Every figure below is from the schematics (no layout is drawn yet), simulated in ngspice with the kit's models. The
tuning and loop figures come from one `signoff run signoff/menflat.toml` in a clean clone (benches `tuning` and
`loop`, run folders `build/signoff/menflat/spec/BENCH/CORNER`). The model, logic and flow are not built, so their
rows are pending, and `signoff/pending` lists every open item with its reason.

| Figure | Specification | Typical | Slow | Fast |
|---|---|---|---|---|
| Lowest frequency reached, tune 0.3 to 0.9 V (GHz) | ≤ 4.85 | 4.623 | 4.502 | 4.689 |
| Highest frequency reached (GHz) | ≥ 5.10 | 5.366 | 5.253 | 5.420 |
| Smallest overlap of adjacent bands (MHz) | ≥ 0 | 55.7 | 46.7 | 52.6 |
| Kvco ratio across the 16 bands at 0.6 V | ≤ 1.25 | 1.038 | 1.073 | 1.039 |
| Divider errors over 16 bands at 0.3, 0.6 and 0.9 V | 0 | 0 | 28 (pending) | 0 |
| Largest phase error over the last 16 of 120 cycles, % of the initial error | ≤ 10 | 1.09 | 210.7 (pending) | 1.18 |
| Count error over the last 10 cycles | 0 | 0 | −4 (pending) | 0 |
| Correction sign | 1 | 1 | 1 | 1 |
| Power at 5.0 GHz in lock, fabric load included (mW) | ≤ 35 | 10.2 | | |
| Loop run wall time | | 50 min | 47 min | 52 min |
| Loop bandwidth, peaking, cold start, relock, loss detection, jitter | see the specification | pending | pending | pending |
| Pump mismatch; reference spur (stretch) | ≤ 5%; ≤ −45 dBc | pending | pending | pending |
| Logic bench, reset test, flow slack and routing | see the specification | pending | | |

At the slow corner the CML divider stops above about 4.8 GHz with the regulator's 0.94 V and the tank's slow-corner
swing, so the divider row and the slow loop are open. The loop started 1215 ps (typical), 1309 ps (slow) and 971 ps
(fast) from lock.

The tuning curves at typical (`make bench`) and the lock transient at typical (`make loop`) are in
`doc/tuning_typical.png` and `doc/lock_transient.png`. The loop is a single transistor run of about 195,000 time
points, which takes more than the 30 minutes a corner that the specification allows for it, so its two-run form is
planned (`doc/notes/loop.md`). Block results, with the run that made each, are in `doc/notes/`, and the design review
with the test for each finding is `doc/design_review.rst`.

## Getting started

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Python 3.11, and the sign-off command `signoff`.
`signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

Two commands do all the set-up on a fresh clone:

```
make loop     # netlists, the tank sweep, then the closed loop at typical; writes doc/lock_transient.png
make test     # unit tests of the measurement code, then signoff run on every configuration in signoff/
```

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf cell from xschem into build/netlist |
| `make bench` | frequency and Kvco per band code at typical (CORNER=slow or fast for the others) |
| `make unit` | the unit tests alone |
| `make review` | the design-review runs outside CI at typical and slow: delay against supply of the divider paths, regulator dropout and rejection, pump currents against tune |

A block bench runs by hand at one corner with `python3 -m menflat.run --corner slow bench/blocks/FILE.spice`. While
you design, `signoff sim signoff/menflat.toml loop --corner typical` runs one sign-off bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | one schematic a leaf cell, with the reason for each size beside its device |
| `spice/` | the coil's pi model and the analog top `menflat.spice` |
| `menflat/` | the sign-off benches `tuning` and `loop`, the tank sweep, and the measurement code |
| `bench/blocks/` | block benches run by hand |
| `bench/standins/` | behavioural stand-ins of the leaves, for loop debugging only |
| `signoff/` | the sign-off configuration, the specification's locked limits, and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | design review, design notes and plots |

## Leaf cells

| Cell | Ports | Supply | Function |
|---|---|---|---|
| `vco` | outp outn ibias vss | coil centre tap at vreg | NMOS cross-coupled pair and tail |
| `bank` | outp outn tune band3 band2 band1 band0 vreg vdd vss | vreg, gates at 1.2 V | base varactor and four binary bits of cap_cmim and tuned varactor |
| `cmldiv` | inp inn outp outn ibias vreg vss | vreg | CML ÷2 |
| `fabbuf` | inp inn ck vclk vss | vclk | CML to CMOS |
| `tspc` | ck rst q qb vdd vss | vclk or 1.2 V | TSPC ÷2 with reset, used six times |
| `fabdrv` | in out vclk vdd vss | 1.2 V | level-up and fabric driver |
| `pfd` | ref fb up upb dn dnb wide vdd vss | 1.2 V | tristate PFD with reset delay and wide-pulse flag |
| `cp` | up upb dn dnb en clamp trim1 trim0 ibias vclamp tune vdd vss | 1.2 V | replica-biased current-steering pump |
| `lpf` | tune vreg | none | second-order passive filter returned to vreg |
| `ldo` | vdd en vref ibias vreg vss | 1.2 V in, 1.0 V out | PMOS-pass regulator, used twice |
| `bias` | vdd en icp itail icml ildo_osc ildo_clk vref vclamp vss | 1.2 V | bias currents and references |

The coil (1.0 nH differential, Q from the corner parameter `coil_q`) is a pi model in `spice/coil.spice`, outside
every cell, because the kit has no inductor model. The bias cell has two regulator outputs, `ildo_osc` and
`ildo_clk`, where the plan names one, because each regulator takes its own reference current.

Junction areas: the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute source and drain areas and perimeters
from w and ng when the schematic leaves them at zero, so every schematic simulation includes junction capacitance.
