# Closed loop

The loop bench (`menflat/loop.py`, bench `loop`) first sweeps the tank with its regulators and divider chain at the
corner, picks the band whose 0.6 V frequency is nearest 5.000 GHz and interpolates the tune that gives 5.000 GHz on
it. It then closes the loop at 156.25 MHz in one of two forms:

| Corner | Form | Runs | Figures |
|---|---|---|---|
| typical | whole | 120 reference cycles, every leaf on transistors | `lock_error_pct`, `count_error`, `correction_sign`, `power_mw` |
| slow, fast | two-run | settling run, 120 cycles on the oscillator stand-in | `lock_error_pct` |
| | | transistor run, 13 cycles, every leaf on transistors | `count_error`, `correction_sign`, `power_mw` |

The whole form stays at typical because `lock_typical` is a row on transistors. `--form` overrides the choice when
you run the bench by hand. The bench prints a line before each group of figures that names its run and gives its
wall time, and prints `settling_wall_minutes`, `transistor_wall_minutes` or `whole_wall_minutes`.

Every run drives the reference through 50 Ω with 50 ps edges, loads the fabric output with a 200 fF cap_cmim and
holds the logic inputs at their locked values (clamp off, trim code 1). The dividers tspc2 to tspc4 are held in
reset and released 1.0 ns after the first reference edge at 10 ns, as the loss-of-reference logic releases them on a
returning edge. They are held in the state just after a rising fb edge (design review S1), so the first fb edge
comes one feedback period after the release and answers the second reference edge, about 1 ns late. The pump is
enabled 0.1 ns after that second edge, as the logic enables it on the second returning edge, so the first edge's
pending up pulse does not reach the filter. No deck sets `.ic` on the PFD. Only tune and, on transistors, the
tank's two sides are given initial values.

## Phase errors

The first fb edge after the release answers the second reference edge, and each later fb edge the next one, so
the errors are paired by order, not by the nearest edge, and keep their sign at any size. Every reference edge must have
its fb edge and no fb edge may be left over, or the lock figure fails. `lock_error_pct` is the largest error over
the last 16 reference cycles as a share of the first error, which must be 300 ps or more.

Each run writes its errors per reference cycle (`settling_errors.txt`, `transistor_errors.txt` or
`whole_errors.txt`, time and error in seconds) and its conditions (`*_conditions.json`: corner, band, preset tune,
trim code, initial error, reference frequency, phase step) to the run folder, so that the model's step response can
be compared with the same case.

## Settling run

The oscillator, tank and dividers are replaced by one phase-domain stand-in, `oscdiv` in
`bench/standins/oscdiv.spice`. It has no 5 GHz waveform. It integrates the oscillator's frequency, less 5 GHz, into
a phase in feedback cycles, and raises fb (swinging to vclk, edges of about 40 ps through 500 Ω) each time the phase
passes a whole cycle. The PFD, pump, filter, both regulators and the bias cell stay on transistors, so the time
step is set by the PFD and pump edges (50 ps at most).

The bench writes the settling top (`menflat_settling.spice` in the run folder) from `spice/menflat.spice`. It keeps
the instances of bias, ldo, pfd, cp and lpf, drops every other instance, adds the stand-in on the nets tune, vreg,
vclk, itail, icml and fb, and ties each port left open to vss through 1 MΩ. Any cell added on the divider path is
dropped with the others. The stand-in is never part of the IP, and under sign-off the leaves still come from the
sign-off netlist.

The stand-in is fitted at the corner, for the chosen band:

| Quantity | Source |
|---|---|
| Frequency against tune − vreg, 9 points | tank sweep of the band at tune 0 to 1.2 V in 0.15 V steps, with the sweep's own vreg at each point |
| vreg and vclk load currents | the sweep's mean regulator output currents over the 9 points |
| itail and icml loads | diode-connected NMOS of the oscillator's and CML divider's mirror sizes |
| Divider delay | the start run: the time from the divider release to the first fb edge on transistors |

The delay sets both the first fb edge after the release and the lag of fb behind the integrated phase. Taking the
frequency against tune − vreg keeps the varactor's bias right when vreg moves. The tank's capacitance on tune is
left out, because the filter's C2 is sized with the tune node's parasitics.

## Transistor run

Every leaf is on transistors. A start run first holds the pump off and the reference low, and finds when the first
fb edge follows the release. The transistor run then places its first reference edge on that fb edge and starts
tune from the settling run's final tune − vreg, so it starts near lock. After the third reference cycle the
reference steps 150 ps late, so fb is early and the oscillator must slow down. The run lasts 13 reference cycles.

| Figure | Measurement |
|---|---|
| `count_error` | fb edges less reference edges over the last 10 reference cycles, which leaves out the oscillator's start and the first fb edge after the release |
| `correction_sign` | 1 when tune − vreg, averaged over the ninth cycle after the step, has moved by 1 mV or more against a twin run without the step, in the direction that slows the oscillator for the sign of Kvco |
| `power_mw` | mean 1.2 V supply power over the same 10 cycles |

The twin run is the same deck without the step, run beside it. It is needed because the PFD's start state
moves tune by up to 0.2 V before the first reference edge (see below), and that transient would otherwise hide the
step's correction.

## make loop

`make loop` runs the two-run form at `CORNER` (typical unless you set it) with a transistor run of 40 reference
cycles, step included, and draws tune and the phase error of the settling run into `doc/lock_transient.png`. A
settling run that fails draws no plot. The plot in the repository is from fast (`build/run/loop-fast`, run as
`python3 -m menflat.loop --form two-run --transistor-cycles 40 --preset 8,0.594`, the same as `make loop CORNER=fast`
without its preset sweep), because the settling run at typical fails on the PFD's start state (below).

## Results

The fast figures come from `signoff sim signoff/menflat.toml loop --corner fast` (run folder
`build/signoff/menflat.sim.loop/spec/loop/fast`, one ngspice process at a time). The typical figures come from a hand run
of the same code (`python3 -m menflat.loop --form whole`), and the slow ones from `python3 -m menflat.loop --preset
4,0.568`, which skips the 16-band preset sweep and takes the band and tune that the sweep chose before. The lock figures of a settling run come from the behavioural oscillator and
dividers with the rest of the schematic. The transistor figures are schematic.

| Corner | Run | Band, start tune | Initial error | Figures | Wall time | Run folder |
|---|---|---|---|---|---|---|
| fast | settling | 8, 0.594 V | 982 ps | lock_error_pct 1.497 (final error 14.7 ps) | 2.0 min | `build/signoff/menflat.sim.loop/spec/loop/fast` |
| fast | transistor | 8, 0.586 V | 48 ps | count_error 0, correction_sign 1 (−49.0 mV against the twin), power_mw 12.5 | 14.6 min for both runs in turn | the same |
| slow | settling | 4, 0.568 V | 1298 ps | fails: tune falls to 0.02 V, one reference edge unmatched | 1.6 min | `build/run/slow-two` |
| slow | transistor | 4, 0.568 V (preset, the settling run failed) | 0 ps | count_error −4, correction_sign 0 (+22.5 mV against the twin), power_mw 7.42 | 9.1 min for both runs in turn | `build/run/slow-two` |
| typical | whole | 7, 0.656 V | 1214 ps | fails: one reference edge unmatched; count_error 0, correction_sign 0 (−513 mV), power_mw 10.23 | 39.0 min | `build/run/loop-whole-typical` |

A hand run at fast (`build/run/fast-twin`, preset 0.597 V) gave lock_error_pct 1.515 and the same transistor
figures. The 40-cycle run of `make loop` at fast (`build/run/loop-fast`, 2.2 min settling, 21.3 min for both
transistor runs in turn) gave lock_error_pct 1.521, count_error 0 and power_mw 12.47. It printed correction_sign 0,
because the correction was then taken over the run's last cycle, 36 cycles after the step, when the loop's
integrator had brought tune back past the twin (+3.6 mV). The correction is now taken nine cycles after the step
in every run, and the same tables give −49.1 mV and correction_sign 1. Under `signoff run` each tank sweep takes two processes, so a two-run corner takes about 20 minutes with the
preset sweep, against 47 to 52 minutes for the whole transistor run.

At slow and typical the committed decks do not lock, because of the PFD's start state (below): dn stays set after
the first reference edges and tune falls to the ground rail while fb drifts 7 ns late. At slow the transistor run
also shows the slow divider miss: fb falls 4 to 5 ns further behind each cycle, 8 fb edges in 13 cycles. That is
the miss that the tuning bench reports (`divider_range`). To test the rest, the slow run was repeated from a
scratch copy of the bench with the old `.ic` on the PFD's flop nodes (`build/run/slow-pfdic`, never committed):
the settling run then gives lock_error_pct 1.108 from 1319 ps (final 14.6 ps, 1.1 min), and the
transistor run count_error −5, correction_sign 0 and power_mw 7.41 (6.0 min), from the same divider miss. The
typical whole run from the same scratch copy (`build/run/typical-pfdic`, band 7, 0.656 V) gives lock_error_pct 1.091
from 1215 ps, count_error 0, correction_sign 1 and power_mw 10.23 in 30.9 min, as the earlier whole run did.

The stand-in was checked against that whole run. The settling run at typical from the same scratch copy
(`build/run/typical-two-pfdic`, divider delay 941 ps) starts from 1219 ps against 1215 ps, and its error stays
within 44 ps (3.6% of the initial error, at cycle 4) of the whole run's over all 120 cycles. It ends at +5.9 ps
where the transistors end at −7.0 ps, so its lock_error_pct is 0.49 against 1.09. The difference at the end is the
static offset of the fb edge, which the stand-in does not model. Its transistor run gives count_error 0,
correction_sign 1 (−44.9 mV against the twin) and power_mw 10.24, in 5.0 min with the two runs side by side.

## Failures met

- With the divider chain held in the state after a rising fb edge (design review S1), the first fb edge came one
  feedback period after the release, and the bench still paired it with the releasing reference edge. The settling
  run at slow then read a steady 6.43 ns error in a loop that was locked one edge later
  (`build/signoff/menflat.sim.loop/spec/loop/slow`, divider delay 6476 ps). The bench now pairs the first fb edge
  with the second reference edge, enables the pump just after that edge as the logic does, and releases the
  dividers 1.0 ns after the first edge, so the start stays near 1 ns from lock.
- At fast the operating point of the tank sweep deck fails gmin and source stepping, and ngspice falls back on a
  transient operating point. With `.ic` on the tank, the oscillator ran through that whole transient, and one band
  code took over 10 minutes. The sweep decks now start the tank with a 2 mA, 100 ps current pulse after the operating
  point instead (one band code of the fast tuning deck then takes under a minute for 15 ns). The loop decks, which
  hold the whole top, found no operating point at all with the pulse alone (trouble at node `hold` at typical).
  Holding both sides of the tank at 1.0 V through the operating point converged at typical once, and failed at slow,
  where vreg is 0.986 V; held at the sweep's vreg it converged at slow once and failed in later runs at every corner
  (hand runs under `build/run/two-CORNER` and `build/run/typ-check` of the integration tree). The decks therefore
  try the tank held at the sweep's vreg with the pulse first, and where ngspice finds no operating point they run
  again with the tank's sides at 1.1 and 0.9 V, which converges at every corner but runs the oscillator through the
  transient operating point and adds minutes to each run.
- Without `.ic`, the operating point leaves the PFD's dynamic flops set. At fast dn alone is set: tune falls from
  0.60 to 0.39 V before the first reference edge at 10 ns, which clears it. At slow both up and dn are set, so tune
  holds until the first reference edge, which clears up alone. dn then stays on for 90 to 95% of each cycle over the
  first 50 ns and 40% near 300 ns, tune sits near 0.02 V, fb falls 7 ns behind and slips a cycle, and the
  settling run ends with its last reference edge unmatched (`build/run/slow-two`, with up and dn in the table). The
  loop decks used to hide this with `.ic` on `xpfd.qbu` and `xpfd.qbd`. They no longer do, and the fix belongs in the
  PFD, which must reach its steady pulses from any start state.
- The stand-in oscillator's phase integrator (a current into a capacitor) made the operating point singular.
  Its current is zero until the release and a 1 TΩ resistor holds the node. The phase integrates only the
  frequency less 5 GHz, so the node stays within a few cycles and its tolerance does not grow with time.
- Three sweep runs sharing one folder rewrote its `.spiceinit` at once, and one ngspice read it half written and
  lost the kit's OSDI models. The file is now written under another name and renamed into place.
- The loop deck named the analog top without including it. The deck now includes `spice/menflat.spice`, as the
  levels above the leaves must be included rather than listed as cells.
- The first point of the tank sweep counted 31 oscillator cycles in one feedback period on codes 3 to 5 at tune
  0.3 V (bench `tuning`, typical). The dividers had started less than one feedback period before the window. The
  first point now waits 10 ns before it is measured.

## Measurement checks

The measurement code fails rather than passing these cases, each with a unit test in `tests/`:

| Case | Check |
|---|---|
| A divider that stops at cycle 100 of 130 | every reference edge needs its fb edge |
| An initial error past half a period | errors paired by order keep their sign |
| A start under 300 ps | the lock figure fails |
| A tune drift of 100 nV | the correction needs 1 mV |
| A tank ringing down from its initial condition | each sweep window needs 0.2 V of differential swing, and its last quarter 0.8 of its first |
| Bands with Kvco of both signs | the spread ratio fails |
| `.ic` on a node that does not exist (ngspice only warns) | the warning is an ngspice error |
| A table that ends before the run's stop, or one left from an earlier run | the table is checked against the stop time, and the deck's tables are deleted before it runs |
| Ringing whose last error is the largest | the lock figure takes the largest of all 16 |

## Earlier whole runs

Before the two-run form, `signoff run signoff/menflat.toml` ran the whole transistor loop at every corner (schematic,
run folders `build/signoff/menflat/spec/loop/CORNER`, with `.ic` on the PFD):

| Corner | Band, preset tune | Initial error | lock_error_pct | count_error | correction_sign | power_mw | Wall time |
|---|---|---|---|---|---|---|---|
| typical | 7, 0.656 V | 1215 ps | 1.09 | 0 | 1 | 10.23 | 50.3 min |
| slow | 4, 0.568 V | 1309 ps | 210.7 | −4 | 1 | 7.33 | 46.8 min |
| fast | 8, 0.594 V | 971 ps | 1.18 | 0 | 1 | 12.47 | 51.7 min |

With every leaf on transistors the deck has 338 MOS devices and takes about 14.6 ms a time point at 4 ps steps, so
120 cycles (about 195,000 points) take about 48 minutes.
