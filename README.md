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
| Lowest frequency reached, tune 0.3 to 0.9 V (GHz) | ≤ 4.85 | 4.771 | 4.810 | 4.707 | extracted bank, bench `tuning` |
| Highest frequency reached (GHz) | ≥ 5.10 | 5.288 | 5.402 | 5.154 | extracted bank, bench `tuning` |
| Smallest overlap of adjacent bands (MHz) | ≥ 0 | 75.5 | 78.4 | 72.5 | extracted bank, bench `tuning` |
| Kvco ratio across the 16 bands at 0.6 V | ≤ 1.25 | 1.068 | 1.082 | 1.060 | extracted bank, bench `tuning` |
| Divider errors over 16 bands at 0.3, 0.6 and 0.9 V | 0 | 0 | 0 | 0 | extracted bank, bench `tuning` |
| Largest phase error over the last 16 cycles, % of the initial error, worse of both references | ≤ 10 | 2.76 | 1.66 | 0.49 | typical: whole transistor run of 80 cycles at 156.25 MHz; slow and fast: settling run of 120 cycles (behavioural oscillator and dividers); extracted bank |
| Count error over the last 10 cycles | 0 | 0 | 0 | 0 | typical: whole transistor run; slow and fast: transistor run, both references; extracted bank |
| Correction sign | 1 | 1 | 1 | 1 | as the count error |
| Power at 5.0 GHz in lock, fabric load included (mW) | ≤ 35 | 13.21 | 11.04 | 15.75 | typical: whole transistor run; slow and fast: transistor run; extracted bank |
| Model against transistors after a 150 ps phase step, largest difference (% of the step) | ≤ 20 | 5.81 | 4.28 | 4.06 | transistor run and its twin, both references, started in lock, extracted bank, model fitted at the corner |
| Twin run's drift per cycle over the counted cycles, largest (ps) | < 5 (plan) | 2.80 | 3.46 | 2.51 | twin transistor run without the step, both references, extracted bank |
| Pump mismatch, worst of 10 mismatch samples (%) | ≤ 5 | 1.31 | | | schematic, bench `pump`, worst over the corners |
| Loop bandwidth, smallest and largest (MHz) | 3.5 to 6.5 | 5.11 to 5.39 | 5.54 to 5.87 | 4.86 to 5.05 | model, bench `model` |
| Peaking (dB) | ≤ 2.0 | 1.30 | 1.08 | 1.58 | model, bench `model` |
| Cold start at 155.52 MHz (µs) | ≤ 10 | 7.14 | 7.14 | 7.14 | model, bench `model` |
| Relock after a 2 µs loss, worst of 16 phases (µs) | ≤ 1.5 | 0.96 | 1.08 | 0.96 | model, bench `model` |
| Loss detection (reference periods) | ≤ 2 | 1.52 | 1.52 | 1.52 | model, bench `model` |
| Random jitter, 10 kHz to 40 MHz at the fabric output (ps rms), estimate | ≤ 1.5 | 0.563 | 0.807 | 0.399 | estimate from `.noise`, the oscillator's impulse sensitivity and its measured df/dI of the tail current, and the pump's noise sampled by its reset pulse, through the model's loop, every divider stage included, extracted bank, bench `model` |
| Supply jitter, 10 mV pk-pk on 1.2 V, worst of 1 to 50 MHz (ps pk-pk) | ≤ 3.0 | 1.34 | 1.91 | 0.98 | model, bench `model` |
| Reference spur at the oscillator (dBc), stretch | ≤ −45 | −89.1 | −81.4 | −94.9 | settling form (behavioural oscillator and dividers, the rest transistors), extracted bank, bench `spur` |
| Logic bench failures, cases, unknown outputs after reset | 0, ≥ 6, 0 | 0, 29, 0 | | | Icarus, bench `logic` |
| Setup and hold slack at slow and fast with a 5% derate (ns), routing violations | ≥ 0, ≥ 0, 0 | 0.712 (slow), 0.096 (fast), 0 | | | routed and extracted logic, OpenROAD, bench `flow` |
| Logic core area (µm²), recorded | | 30714 | | | OpenROAD floorplan, bench `flow` |

The figures above come from one run of `bash .ci/run` in a clean clone of commit 51f616a with an empty HOME, run
folders `build/signoff/menflat/spec/BENCH/CORNER`. It took 41 minutes on this machine's 8 cores, and both
`signoff/menflat.toml` and `signoff/bank.toml` ended in SIGNOFF PASS. `doc/datasheet.md` is generated from that run.

The transistor loop at typical is the whole analog top on transistors from the divider release (1669 ps of initial
error) for 80 reference cycles, long enough to leave the last 16 under 5% of the start (loop note, section Whole
run). At slow and fast the settling run and the 13-cycle transistor run take its place, each at both references, and
the transistor runs start at the whole top's lock tune with the twin's drift printed. The model's figures use pump
trim code 1 at every process (model note, section Trim rule). Four faults are planted: `pump_replica_finger` (pump
mismatch), `filter_c1_unit` (C1 of the loop filter drawn with one of its four units, peaking of the model),
`logic_keep_threshold` (logic bench) and `bank_switch_half` (LVS of the drawn bank). The run of 51f616a caught all
four: 14 logic failures, pump mismatch up to 7.86% at slow, peaking from 3.98 to 5.29 dB against 2.0, and an LVS
mismatch.

### Sign-off time

Every ngspice and Icarus run of every bench waits for one of a fixed pool of core slots (`menflat/slots.py`, one slot a
core, shared by both configurations and by the planted faults' copies through `MENFLAT_SLOTS`), so the simulators never
outnumber the cores, whatever `-j` signoff is given. `make test` starts `signoff/menflat.toml` first and
`signoff/bank.toml` beside it, each with `-j 64`, so that every bench-corner starts at once and the slots decide which
simulator runs next. The slots have levels: the typical whole transistor run, the longest chain, goes first, then every
other run of the loop bench, then the model bench (whose tank table and ISF runs form a chain of several minutes), the
flow, the pump samples and the logic cases, and last the tuning, spur and bank benches, whose many short runs fill the
cores to the end. Every bench prints its wall time and the CPU time of its simulators on its last lines
(`bench_wall_minutes`, `bench_cpu_minutes`), every ngspice run writes its own CPU time at the end of its log, and
`.ci/run` prints its own wall time.

The benches of the clean-clone run of 51f616a printed these times. Benches ran side by side on 8 cores with every
slot busy until the faults' reruns, so a bench's wall time includes its waits for slots. The times of the clean-clone
run of 6c18720, before the cuts below, stand beside them.

| Bench | Wall time a corner (min), typical, slow, fast | CPU time, all corners (min) | 6c18720: CPU time (min) |
|---|---|---|---|
| `loop` | 20.6, 12.6, 18.1 | 88.8 | 109.6 |
| `tuning` | 32.0, 27.4, 31.2 | 66.4 | 88.1 |
| `model` | 17.6, 16.2, 19.2 | 43.5 | 54.4 |
| `bank` (`signoff/bank.toml`) | 29.5, 29.6, 32.6 | 31.0 | 38.6 |
| `spur` | 29.2, 27.6, 34.3 | 13.1 | 13.6 |
| `flow` | 7.2 | 6.9 | 7.1 |
| `logic` | 15.0 | 0.8 | 0.7 |
| `pump`, 10 samples a corner | up to 12.7 | 0.7 | 0.7 |
| fault `filter_c1_unit`: `model` | 5.4, 5.7, 6.6 | 45.4 | about 55 |
| faults `pump_replica_finger` and `logic_keep_threshold` | up to 0.9 | 1.9 | |

The spec benches used 251 CPU-minutes and the faults' reruns 47, 299 in all against the sign-off time budget's 300.
CI took 41 minutes on 8 cores against 45: the menflat spec check 34 minutes, its faults 7 minutes (the model bench
took at most 6.6 minutes a corner under its fault, against 10), and the build, unit tests and bank checks the rest.
The longest chain, the typical loop bench with its whole transistor run, took 20.6 minutes against 35. The changes
since 6c18720 are below; each one that changes what a bench measures was first run at one corner against the figures
before it, in its bench's note:

- every simulator run writes its own CPU time in its log, and the slots give every bench-corner a level, so that the
  loop bench's chains start first and the short runs of the tuning, spur and bank benches fill the cores to the end;
- tuning reads the divider in fb half periods over 10.5 ns windows and its frequency points over 1.7 ns, 47.9 ns a
  deck against 68.2 (bank note, section Divider points in half periods);
- the loop finds its lock tune from one start run and the fit sweep scaled through it, and steps its transistor runs
  at up to 5 ps (loop note, sections Transistor run and Time step of the transistor runs);
- the model's divider deck runs at 2 ps steps, its PFD deck at up to 20 ps, its tank table as two runs side by side
  and its ISF at 50 steps a cycle (model note, sections Run order and time and Oscillator noise at 20 kicks);
- the bank bench's runs last 4 ns instead of 5 (bank note, section The drawn bank in the tank).

A second clean-clone run, of d13a85b (the commits after 51f616a change docs, tests and the datasheet generator), ended in SIGNOFF PASS for both configurations in 39 minutes, with 260 CPU-minutes of spec runs and 39 of fault reruns, 299 in all.

The CPU time of one deck varied by up to a third from run to run on this machine, with the load of the other
simulators, so the margin under 300 CPU-minutes is smaller than that spread.

### Drawn bank

The switched bank is drawn in Magic by `layout/bank.tcl` (`make layout`), mirror-symmetric about the tank's
differential axis, with the bits' unit capacitors in a common-centroid column and the band switches in 4 µm fingers,
which extract to 191 devices where 2.4 µm fingers gave 251 (bank note, section Switch fingers). It is 105.1 × 184.6 µm
(`bank.area_um2` = 19381) and is checked alone by `signoff/bank.toml`:

| Figure | Specification | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| DRC errors, LVS | 0, matched | 0, matched | | | extracted layout, `signoff run signoff/bank.toml` |
| Kvco at tune 0.6 V, largest over smallest across the 16 codes | ≤ 1.25 | 1.074 | 1.117 | 1.029 | extracted layout, bench `bank` |

These figures come from `signoff run signoff/bank.toml` in the clean-clone run of commit 51f616a (run folders
`build/signoff/bank/spec/bank/CORNER`), which ended in SIGNOFF PASS with the layout fault `bank_switch_half` caught.
Its bank bench took 29.5, 29.6 and 32.6 minutes (typical, slow, fast) beside the menflat benches, waits for slots
included, and 9.0, 13.1 and 8.9 CPU-minutes. The bench drives the extracted bank in the 1.0 nH tank at the corner's swing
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
the extracted bank, are in `doc/tuning_typical.png`, `doc/lock_transient.png` and `doc/phase_noise_typical.png`, from
`make plots` at commit ebba5fa. Block results, with the run that made each, are in `doc/notes/`, and the design review
with the test for each finding is `doc/design_review.rst`.

## Getting started

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, Icarus Verilog, Magic, KLayout's Python module in
`PYTHON_EXE`, OpenROAD with Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, Python 3.11, and the sign-off
command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh clone:

```
make loop     # netlists and the extracted bank, then 40 transistor cycles and the settling run at typical
make test     # unit tests of the measurement code, then signoff run on every configuration in signoff/
```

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
| `clamp` | input | 1.2 V | ties tune to vclamp (0.6 V) during the band search |
| `band3` to `band0` | input | 1.2 V | band code; a set bit adds capacitance, so frequency falls as the code rises |
| `trim1`, `trim0` | input | 1.2 V | pump current 336, 400, 476 or 566 µA |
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
| `vco` | outp outn ibias vss | coil centre tap at vreg | NMOS cross-coupled pair, 4.25 mA tail from a source-degenerated mirror, two-section gate filter near 64 kHz |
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
