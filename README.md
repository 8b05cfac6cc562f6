# menflat

menflat is a 5.0 GHz integer-N charge-pump PLL with its own oscillator regulators, built as clock IP for the fabric
of a network-switch chip on IHP SG13G2 at 1.2 V ±5% and −40 to 125 °C. It multiplies a 155.52 or 156.25 MHz
reference by 32 and gives the fabric the oscillator divided by 4, 1.244 or 1.25 GHz, as a CMOS clock into 200 fF.
Its LC oscillator tunes through a Kvco-flattened switched bank, so the loop bandwidth stays nearly constant across
its 16 bands. A SystemVerilog sequencer starts the regulators, finds the band by counting, closes the loop and flags
lock, and a loss-of-reference detector holds the loop through reference outages. Fast lock and relock are the point
of the design.

```
 ref ─┬────────────────────────────────────────► pfd ──up/dn──► cp ──tune──┬── lpf (returns to vreg)
      ├─► tspc_ref ─► ref2 (logic clock)          ▲ fb   └─ wide ─► logic   │      ▲ en_cp, clamp, trim
      └─► logic (release flops, loss detector)    │                          │
 1.2 V ─► ldo_osc ─► vreg 1.0 V ─► vco + bank + coil ─► cmldiv ─► fabbuf ─► tspc1 ─┬─► fabdrv (1.2 V) ─► clk_fab, 200 fF
 1.2 V ─► ldo_clk ─► vclk 1.0 V (fabbuf, tspc1 to tspc5)                          └─► tspc2 ─► tspc3 (tap) ─► tspc4 (fb)
 bias (bandgap) ─► icp, itail, icml, ildo_osc, ildo_clk, vref 0.6 V, vclamp 0.6 V                       ─► tspc5 (fb2)
```

## Results

The analog figures come from ngspice with the kit's models, on the schematics of every cell but the switched bank,
which is simulated as Magic extracts it from its layout (capacitance only, see Drawn bank below).
The model figures come from the real-number model, fitted at each corner from transistor block runs. Each figure
below names its run. `signoff/pending` lists every open item with its reason, and CI prints it.

| Figure | Specification | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| Lowest frequency reached, tune 0.3 to 0.9 V (GHz) | ≤ 4.85 | 4.726 | 4.781 | 4.651 | extracted bank, bench `tuning` |
| Highest frequency reached (GHz) | ≥ 5.10 | 5.325 | 5.481 | 5.157 | extracted bank, bench `tuning` |
| Smallest overlap of adjacent bands (MHz) | ≥ 0 | 64.7 | 66.7 | 60.0 | extracted bank, bench `tuning` |
| Kvco ratio across the 16 bands at 0.6 V | ≤ 1.25 | 1.070 | 1.089 | 1.051 | extracted bank, bench `tuning` |
| Divider errors over 16 bands at 0.3, 0.6 and 0.9 V | 0 | 0 | 0 | 0 | extracted bank, bench `tuning` |
| Largest phase error over the last 16 cycles, % of the initial error, worse of both references | ≤ 10 | 5.58 | 0.42 | 1.42 | typical: whole transistor run of 80 cycles at 156.25 MHz; slow and fast: settling run of 120 cycles (behavioural oscillator and dividers); extracted bank |
| Count error over the last 10 cycles | 0 | 0 | 0 | 0 | typical: whole transistor run; slow and fast: transistor run, both references; extracted bank |
| Correction sign | 1 | 1 | 1 | 1 | as the count error |
| Power at 5.0 GHz in lock, fabric load included (mW) | ≤ 35 | 13.76 | 11.58 | 16.36 | typical: whole transistor run; slow and fast: transistor run; extracted bank |
| Model against transistors after a 150 ps phase step, largest difference (% of the step) | ≤ 20 | 4.17 | 4.66 | 3.90 | transistor run and its twin, both references, started in lock, extracted bank, model fitted at the corner |
| Twin run's drift per cycle over the counted cycles, largest (ps) | < 5 (plan) | 2.73 | 3.41 | 2.85 | twin transistor run without the step, both references, extracted bank |
| Pump mismatch, worst of 10 mismatch samples (%) | ≤ 5 | 1.31 | | | schematic, bench `pump`, worst over the corners (slow, sample 8) |
| Loop bandwidth, smallest and largest (MHz) | 3.5 to 6.5 | 4.52 to 4.89 | 5.14 to 5.51 | 4.12 to 4.48 | model, bench `model` |
| Peaking (dB) | ≤ 2.0 | 1.41 | 1.12 | 1.76 | model, bench `model` |
| Cold start at 155.52 MHz (µs) | ≤ 10 | 7.56 | 7.67 | 7.55 | model, bench `model` |
| Oscillator's largest mean distance from its settled frequency in a band-search window (MHz), the project's row `search_tail` | ≤ 4 | 0.23 | 1.84 | 0.41 | tail start and held-tail transistor runs, windows of the model's cold start, bench `model` |
| Relock after a 2 µs loss, worst of 16 phases (µs) | ≤ 1.5 | 1.08 | 1.08 | 0.96 | model, bench `model` |
| Loss detection (reference periods) | ≤ 2 | 1.52 | 1.52 | 1.52 | model, bench `model` |
| Random jitter, 10 kHz to 40 MHz at the fabric output (ps rms), estimate | ≤ 1.5 | 0.504 | 0.824 | 0.372 | estimate from `.noise`, the oscillator's impulse sensitivity and its measured df/dI of the tail current, and the pump's noise sampled by its reset pulse, through the model's loop, every divider stage included, extracted bank, bench `model` |
| Supply jitter, 10 mV pk-pk on 1.2 V, worst of 1 to 50 MHz (ps pk-pk) | ≤ 3.0 | 1.26 | 1.86 | 0.92 | model, bench `model` |
| Reference spur at the oscillator (dBc), stretch | ≤ −45 | −81.2 | −84.5 | −83.7 | settling form (behavioural oscillator and dividers, the rest transistors), extracted bank, bench `spur` |
| Logic bench failures, cases, unknown outputs after reset | 0, ≥ 6, 0 | 0, 83, 0 | | | Icarus, bench `logic` |
| Setup and hold slack at slow and fast with a 5% derate (ns), routing violations | ≥ 0, ≥ 0, 0 | 0.735 (slow), 0.097 (fast), 0 | | | routed and extracted logic, OpenROAD, bench `flow` |
| Logic core area (µm²), recorded | | 36107 | | | OpenROAD floorplan, bench `flow` |

The figures above come from one run of `bash .ci/run` in a clean clone of commit 6f6add4 with an empty HOME, run
folders `build/signoff/menflat/spec/BENCH/CORNER`. It took 87 minutes on this machine's 8 cores, and both
`signoff/menflat.toml` and `signoff/bank.toml` ended in SIGNOFF PASS. `doc/datasheet.md` is generated from that run.
The analog and model figures of the clean-clone run of 13bcad5 before it were the same to the last digit.

The transistor loop at typical is the whole analog top on transistors from the divider release (1071 ps of initial
error) for 80 reference cycles (loop note, section Whole run). At slow and fast the settling run and the 13-cycle
transistor run take its place, each at both references, and the transistor runs start at the whole top's lock tune
with the twin's drift printed. The model's figures use pump trim code 1 at every process (model note, section Trim
rule). Four faults are planted: `pump_replica_finger` (pump mismatch), `filter_c1_unit` (C1 of the loop filter drawn
with one of its four units, peaking of the model), `logic_keep_threshold` (logic bench) and `bank_switch_half` (LVS
of the drawn bank). The run of 6f6add4 caught all four: 68 logic failures, pump mismatch up to 7.86% at slow, peaking
from 4.11 to 5.70 dB against 2.0, and an LVS mismatch.

### Sign-off time

Every ngspice and Icarus run waits for one of a fixed pool of core slots, so the simulators never outnumber the
cores, and the slots' levels start the longest chains first (sign-off time note). Before the sign-off runs, `make
test` runs three copies of a frozen tank deck side by side and takes their median CPU time as the machine's speed.
After them it prints every bench's wall and CPU time, also in units of that deck, and `.ci/run` prints the deck's
figure beside its own wall time. A run on another machine compares with the table below through the ratio of the two
deck times.

The clean-clone run of 6f6add4 printed these times, with the calibration deck at 112.5 CPU-seconds (copies of 110.1,
112.7 and 112.6), on a machine of this kind that ran the deck 1.87 times as long as the one of the run before, of
758f097 (60.2 CPU-seconds). Benches ran side by side with every slot busy until the faults' reruns, so a bench's wall
time includes its waits for slots.

| Bench | Wall time a corner (min), typical, slow, fast | CPU time, all corners (min) | In calibration decks |
|---|---|---|---|
| `loop` | 39.9, 31.3, 35.2 | 183.0 | 97.5 |
| `tuning` | 65.8, 65.8, 65.6 | 171.3 | 91.3 |
| `model` | 39.4, 36.6, 36.2 | 92.4 | 49.3 |
| `spur` | 54.2, 59.0, 71.5 | 29.2 | 15.5 |
| `bank` (`signoff/bank.toml`) | 45.2, 59.4, 49.0 | 28.4 | 15.2 |
| `flow` | 29.1 | 6.3 | 3.3 |
| `logic` | 36.3 | 6.1 | 3.3 |
| `pump`, 10 samples a corner | up to 29.2 | 1.3 | 0.6 |
| fault `filter_c1_unit`: `model` | 12.7, 11.4, 11.1 | 87.4 | 46.6 |
| faults `logic_keep_threshold` and `pump_replica_finger` | up to 7.2 | 6.6 | 3.6 |

The spec runs used 518 CPU-minutes and the faults' reruns 94, 612 in all, 326 calibration decks against the budget's
254. CI took 87 minutes on 8 cores, which the deck's ratio puts at about 55 minutes on the budget's machine against
45, and the longest chain, the typical loop bench, 39.9 minutes. The model bench took at most 12.7 minutes a corner
under its fault, against 10. Against the run of 758f097 the model bench's tail runs add about 3 decks a run, 6 with
the fault's rerun, while the benches that did not change used 12 to 33% more decks than there (tuning 91.3 against
68.8), so on this machine the deck ran relatively faster than the benches. The budget in decks stands open in
`signoff/pending`, and the sign-off time note has the comparison.

### Drawn bank

The switched bank is drawn in Magic by `layout/bank.tcl` (`make layout`), mirror-symmetric about the tank's
differential axis, with the bits' unit capacitors in a common-centroid column and the band switches in 4 µm fingers,
which extract to 191 devices where 2.4 µm fingers gave 251 (bank note, section Switch fingers). It is 105.1 × 184.6 µm
(`bank.area_um2` = 19381) and is checked alone by `signoff/bank.toml`:

| Figure | Specification | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| DRC errors, LVS | 0, matched | 0, matched | | | extracted layout, `signoff run signoff/bank.toml` |
| Kvco at tune 0.6 V, largest over smallest across the 16 codes | ≤ 1.25 | 1.161 | 1.222 | 1.098 | extracted layout, bench `bank` |

These figures come from `signoff run signoff/bank.toml` in the clean-clone run of commit 6f6add4 (run folders
`build/signoff/bank/spec/bank/CORNER`), which ended in SIGNOFF PASS with the layout fault `bank_switch_half` caught.
Its bank bench took 45.2, 59.4 and 49.0 minutes (typical, slow, fast) beside the menflat benches, waits for slots
included, and 8.6, 11.8 and 8.0 CPU-minutes on the slower machine of that run. The bench drives the extracted bank in the 1.0 nH tank at the corner's swing
(bank note, section The drawn bank in the tank). `doc/bank_layout.png` is drawn from the GDS by `layout/plot.py`.
`signoff/menflat.toml` gives the bank the same layout, so the benches `tuning`, `model` and `loop` simulate the
extracted bank. Every deck that holds the tank, the bank bench's included, carries the loop filter and the disabled
pump on tune as the analog top does, and the varactors' n-well junctions on both tank nodes (`spice/wells.spice`, the
kit's well diode at each well's drawn size), which neither the kit's MOS model nor the extraction holds. Together they
lowered the top of the range at fast from 5.154 to 5.046 GHz, so the switched units grew from 5.19 to 5.7 µm square
(40 to 50 fF) and the fixed capacitor was cut from 6.9 to 1.6 µm square, which keeps at least 1% of margin at both ends
of the range at every corner (bank note, section Re-centred bank). The benches run by hand (`make bench`, `make model`, `make loop`, `make budget`,
`make isf`, `make relock`, `make trim`) simulate the same extracted bank, which `signoff extract` writes into
`build/extracted/bank.spice` in seconds, so their bands are the ones that sign-off judges. `BANK=schematic` runs them on
the schematic bank instead. They write their plots into their run folders under `build/run`; `make plots` copies the
typical ones into `doc/`.

The tuning curves, the lock transient of the 156.25 MHz settling run and the phase noise by source at typical, on
the extracted bank, are in `doc/tuning_typical.png` (`make bench CORNER=typical` at commit b97e159),
`doc/lock_transient.png` (`make plots` at commit ebba5fa) and `doc/phase_noise_typical.png` (`make budget
CORNER=typical` at commit b97e159, an estimate). Block results, with the run that made each, are in `doc/notes/`, and the design review
with the test for each finding is `doc/design_review.rst`.

## Getting started

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Icarus Verilog, Magic, KLayout's Python module in
`PYTHON_EXE`, OpenROAD with Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, Python 3.11, and the sign-off
command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh clone:

```
make loop     # netlists and the extracted bank, then 40 transistor cycles and the settling run at typical
make test     # unit tests, the calibration deck, then signoff run on every configuration in signoff/
```

`make loop` took 13.7 minutes of wall time and 27.3 CPU-minutes at commit ebba5fa on this machine's 8 cores, with two
other benches running beside it (loop note, section make loop). On a second machine of the same kind, shared with
other simulations, it took 39 minutes (design review, R52). Its lock figure comes from the settling run on the behavioural oscillator and
dividers, so it differs from the figure of the whole transistor run that sign-off takes at typical.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf cell from xschem into build/netlist |
| `make layout` | draws the switched bank in Magic into build/layout/bank.gds |
| `make layout-plot` | redraws `doc/bank_layout.png` from that GDS |
| `make extracted` | extracts the drawn bank with `signoff extract` into build/extracted/bank.spice |
| `make bench` | frequency and Kvco per band code at typical (CORNER=slow or fast for the others) |
| `make model` | the model bench at one corner: block fits, bandwidth, supply jitter, cold start and relock |
| `make trim` | bandwidth with one trim code per process at −40, 27 and 125 °C, and band hold across temperature |
| `make logic` | the logic bench and the reset test in Icarus |
| `make unit` | the unit tests alone |
| `make calibrate` | the frozen calibration deck alone, whose CPU time measures the machine (sign-off time note) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make relock` | the whole analog top on transistors through a reference loss and the divider release, at four return phases, after a phase sweep of the release, at typical and 156.25 MHz (`RELOCK_REFERENCES="156.25e6 155.52e6"` for both), into build/run/relock-CORNER; outside CI |
| `make ldo`, `make pfd-start` | the regulator benches and the PFD start-state bench at every corner and crossing |
| `make review` | delay against supply of the divider paths, regulator rejection, pump currents, at typical and slow |
| `make budget` | the random-jitter estimate at one corner, and a plot of phase noise by source in its run folder |
| `make plots` | `make bench`, `make loop` and `make budget`, then their typical plots copied into `doc/` |
| `make isf` | the oscillator's phase-noise estimate alone, from its impulse sensitivity and device noise |
| `make flow` | the logic through the stock OpenROAD flow for ihp-sg13g2 into build/flow (needs `FLOW_HOME`) |
| `make datasheet` | `doc/datasheet.md` from the run files of the last `signoff run` in build/signoff |

A block bench runs by hand at one corner or crossing with
`python3 -m menflat.run --corner slow_cold bench/blocks/FILE.spice`. While you design,
`signoff sim signoff/menflat.toml loop --corner typical` runs one sign-off bench at one corner.

## Analog top

`spice/menflat.spice` wires the leaf cells. The logic in `rtl/` drives its inputs and reads its outputs.

| Port | Direction | Domain | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | | 1.2 V ±5% and ground |
| `ref` | input | 1.2 V | reference clock, 155.52 or 156.25 MHz |
| `en_bias`, `en_ldo` | input | 1.2 V | start the bias cell and both regulators |
| `en_cp` | input | 1.2 V | pump enable; low opens both pump switches |
| `clamp` | input | 1.2 V | ties tune to vclamp (0.6 V) and shorts the oscillator's tail filter during the band search |
| `band3` to `band0` | input | 1.2 V | band code; a set bit adds capacitance, so frequency falls as the code rises |
| `trim1`, `trim0` | input | 1.2 V | pump current code, aimed at 336, 400, 476 or 566 µA (pump note: 332.6, 395.1, 478.1 and 565.9 µA at typical and tune 0.6 V) |
| `hold` | input | 1.2 V | holds tspc2 to tspc4 in the state just after a rising fb edge |
| `clk_fab` | output | 1.2 V | fabric clock, oscillator ÷ 4, into 200 fF |
| `fb` | output | vclk | feedback, oscillator ÷ 32 |
| `tap` | output | vclk | oscillator ÷ 16, counted on both edges by the band search |
| `wide` | output | 1.2 V | an up or dn pulse wider than about 0.5 ns |
| `ref2` | output | 1.2 V | reference ÷ 2, the logic clock |
| `fb2` | output | vclk | fb ÷ 2 on its falling edge, the loss detector's clock |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | one schematic a leaf cell, with the reason for each size beside its device |
| `spice/` | the coil's pi model, the varactor wells' junctions (`wells.spice`) and the analog top `menflat.spice` |
| `layout/` | the Magic script that draws the bank, its EXTBlock step and its plot script |
| `rtl/` | the sequencer, band search, lock and loss-of-reference detectors and register block |
| `model/` | the real-number block models around the RTL, the closed-loop testbench and the nominal parameters |
| `menflat/` | the sign-off benches (`tuning`, `loop`, `pump`, `spur`, `model`, `logic`, `flow`, `bank`), the block fits, the jitter budget, the oscillator's noise estimate, the datasheet script and the measurement code |
| `flow/` | the ORFS configuration, constraints and script that take `rtl/` through OpenROAD |
| `bench/blocks/` | block benches run by hand |
| `bench/standins/` | behavioural stand-ins: the settling run's oscillator and dividers, and leaves for loop debugging |
| `signoff/` | the sign-off configurations (`menflat.toml`, and `bank.toml` for the drawn bank alone), the specification's locked limits, and the pending list |
| `tests/` | unit tests, the logic cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | design review, design notes, the generated datasheet and plots |

## Leaf cells

| Cell | Ports | Supply | Function |
|---|---|---|---|
| `vco` | outp outn ibias clamp vdd vss | coil centre tap at vreg | NMOS cross-coupled pair, 4.3 mA tail from a source-degenerated mirror, two-section gate filter of PMOS gates near 65 kHz, shorted while `clamp` is high |
| `bank` | outp outn tune band3 band2 band1 band0 vreg vdd vss | vreg, gates at 1.2 V | base varactor and four binary bits of cap_cmim and tuned varactor |
| `cmldiv` | inp inn outp outn ibias vreg vss | vreg | CML ÷2 |
| `fabbuf` | inp inn ck ibias vclk vss | vclk | CML to CMOS, biased from the CML divider's mirror |
| `tspc` | ck rst q qb vdd vss | vclk or 1.2 V | TSPC ÷2 with reset, used six times |
| `fabdrv` | in out vclk vdd vss | vclk predriver, 1.2 V output stage | fabric driver |
| `pfd` | ref fb up upb dn dnb wide vdd vss | 1.2 V | tristate PFD with a held reset and the wide-pulse flag |
| `cp` | up upb dn dnb en clamp trim1 trim0 ibias vclamp tune vdd vss | 1.2 V | replica-biased current-steering pump |
| `lpf` | tune vreg | none | second-order passive filter returned to vreg |
| `ldo` | vdd en vref ibias vreg vss | 1.2 V in, 1.0 V out | PMOS-pass regulator with 5 nF of MOS capacitance, used twice |
| `bias` | vdd en icp itail icml ildo_osc ildo_clk vref vclamp vss | 1.2 V | bandgap on pnpMPA, bias currents and the 0.6 V references |

The coil (1.0 nH differential, Q from the corner parameter `coil_q`) is a pi model in `spice/coil.spice`, outside
every cell, because the kit has no inductor model. The bias cell has two regulator outputs, `ildo_osc` and
`ildo_clk`, because each regulator takes its own reference current.

Junction areas: the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute source and drain areas and perimeters
from w and ng when the schematic leaves them at zero, so every schematic simulation includes junction capacitance. The varactors' n-wells on the tank
nodes are the exception: `spice/wells.spice` gives them the kit's `ddnwpsub` diode at each well's drawn area and
perimeter (136.97 µm² and 100.42 µm a side), in the analog top and every deck that holds the tank.
