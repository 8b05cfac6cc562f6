# Closed loop

The loop bench (`menflat/loop.py`, bench `loop`) first presets the band at the corner from two stepped runs of the
tank with its regulators (the model's tank deck). The first steps the band code through all 16 bands at tune 0.6 V,
and for each reference the band whose frequency is nearest the target is chosen. The second steps the chosen bands
through tune 0.45, 0.6 and 0.8 V, and the tune that gives the target is interpolated on each band. The same two runs
serve both references. The bench then closes the loop at both references side by side, 155.52 MHz (4.977 GHz) and
156.25 MHz (5.000 GHz), one Python process each with its own run folder (`ref155.52`, `ref156.25`), in one of two
forms:

| Corner | Form | Runs | Figures |
|---|---|---|---|
| typical | whole | 80 reference cycles, every leaf on transistors | `lock_error_pct`, `count_error`, `correction_sign`, `power_mw` |
| | | beside it, a transistor run of 13 cycles with its twin, started in lock | `model_error_pct`, `twin_drift_ps` |
| slow, fast | two-run | settling run, 120 cycles on the oscillator stand-in | `lock_error_pct` |
| | | transistor run, 13 cycles, every leaf on transistors, with its twin, started in lock | `count_error`, `correction_sign`, `power_mw`, `model_error_pct`, `twin_drift_ps` |

The whole form stays at typical and 156.25 MHz because `lock_typical` is a row on transistors. At 155.52 MHz the
bench takes the two-run form at every corner, so that a second whole run does not double CI's longest bench.
Each figure printed is the worse of the two references, with a line under it that names the reference and the run;
the figures of each reference are printed above as `[155.52 MHz] name: value`. A figure that one reference did not
give is not printed. `--reference HZ` runs one reference alone and `--form` overrides the choice when you run the
bench by hand. The bench prints a line before each group of figures that names its run and gives its
wall time, and prints `settling_wall_minutes`, `transistor_wall_minutes` or `whole_wall_minutes`.

The bench never runs more than three ngspice processes at once, and each of them still waits for one of the core
slots that every bench shares. The whole run holds one process. The others are shared between the references: at
typical one each, at slow and fast two for 156.25 MHz and one for 155.52 MHz (`--workers` sets the count of a
reference run by hand). The whole run is started before any other run and asks for its slot as a priority run, so
it never waits behind an ordinary run.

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

## Whole run

The whole run starts from the divider release, 1071 ps from lock at typical in the run of 758f097 (1670 ps at commit
a256a20, section Results), and lasts 80 reference cycles, so
`lock_error_pct` is read over cycles 64 to 80. The earlier whole run of 120 cycles in the clean-clone CI (extracted
bank) read at most 2.7% of its start over cycles 64 to 80 and 1.5% over cycles 84 to 100. The 80-cycle run below read
2.89% over cycles 64 to 80, after an undershoot to −102 ps near cycle 42 that decays slowly. The same run read 5.5%
over cycles 48 to 64 and 4.1% over cycles 56 to 72, so 80 cycles is about the shortest run that leaves the last 16
under 5% with a useful margin (1.7). It took 21.2 minutes on a slot of its own, about 0.26 CPU-minutes a cycle. The
clean-clone CI ran at 0.3 to 0.4 CPU-minutes a cycle, so 100 cycles could take 43 minutes with the preset before it,
over the 35 minutes that the longest chain of sign-off may take, while 80 cycles stay just under 35 at the slower rate
(32 minutes, with about 3 minutes of preset). A shorter start would not buy cycles back, because the PFD and pump hold
about 16 ps of static error in lock, 5.5% of a 300 ps start.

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
| Divider delay | the start run at the preset tune: the time from the divider release to the first fb edge on transistors |

The delay sets both the first fb edge after the release and the lag of fb behind the integrated phase. Taking the
frequency against tune − vreg keeps the varactor's bias right when vreg moves. The tank's capacitance on tune is
left out, because the filter's C2 is sized with the tune node's parasitics.

## Transistor run

Every leaf is on transistors. A start run first holds the pump off and the reference low at the preset tune. It gives
the oscillator frequency of the whole top from the divider release to its end (about 8 ns). The whole top runs a
nearly fixed share off the tank deck of the fit sweep (0.05 to 0.8% in the runs below, 0.04% once the tank decks held
the filter, the disabled pump and the well junctions; see Failures met), while its gain and the gain's
curvature follow the tank's, so the bench scales the fit sweep's curve of the band through the start run and takes
the tune at which the scaled curve reaches the target (the lock tune, `loop.scaled_lock_tune`). A second start run at
the lock tune gives the time at which the first fb edge follows the release there. Where that run is more than
0.02% off the target (1.3 ps a reference cycle), the curve is scaled again by a ratio that runs as a line through the
two start runs, and one more start run goes to the new lock tune. The transistor run starts tune at the lock tune and places its
first reference edge on that fb edge, so it starts in lock. The start run at the preset tune also gives the stand-in's
divider delay. A lock tune more than 0.3 V from the preset tune fails the bench. After the third reference cycle the
reference steps 150 ps late, so fb is early and the oscillator must slow down. The run lasts 13 reference cycles.

| Figure | Measurement |
|---|---|
| `count_error` | fb edges less reference edges over the last 10 reference cycles, which leaves out the oscillator's start and the first fb edge after the release |
| `correction_sign` | 1 when tune − vreg, averaged over the ninth cycle after the step, has moved by 1 mV or more against a twin run without the step, in the direction that slows the oscillator for the sign of Kvco |
| `power_mw` | mean 1.2 V supply power over the same 10 cycles |
| `twin_drift_ps` | the largest change of the twin run's phase error over one of the same 10 cycles, with its sign (positive is fb falling behind) |

The twin run is the same deck without the step, run beside it. It is needed because the PFD's start state
moves tune by up to 0.2 V before the first reference edge (see below), and that transient would otherwise hide the
step's correction. The bench prints the twin's drift for each of the 10 counted cycles on a line of its own, then
`twin_drift_ps`. A run started in lock drifts less than 5 ps a cycle. The figure is printed at every corner and is
no row of the specification.

## Model against transistors

`model_error_pct` compares the real-number model's answer to the same 150 ps phase step with the transistor run's.
The transistor response is the stepped run's phase error less its twin's, edge by edge from the stepped edge on, so
the start's own transient cancels. Every reference edge of both runs must have its fb edge. The model is fitted at
the corner for this comparison (`model_params.txt` in the run folder): the band's row of the tank table is a cubic
spline of the loop's own fit sweep (9 tunes), and the pump currents for every trim and the filter come from the
model's block runs (`pump_table`, `filter_fit`), with vreg from the start run at the lock tune. The PFD reset, the divider delays and
the start times keep their nominal design values from `model/params_nominal.txt`, because a ten-cycle step response
hardly depends on them. The model's `phase_step` scenario locks on the same band with trim code 1, steps the
reference by the same amount and returns its errors less the error before the step. The figure is the largest
difference over the ten edges from the step on, as a percentage of the step. Both responses are written to
`step_responses.txt`.

At typical the whole run has no step, so the start runs, the fit sweep and the transistor run with its twin are run
beside it, started in lock as at the other corners. Only `model_error_pct` and `twin_drift_ps` are printed from
them, because the count, correction and power at typical are the whole run's.

## make loop

`make loop` runs the two-run form at `CORNER` (typical unless you set it) with a transistor run of 40 reference
cycles, step included, and draws tune and the phase error of the settling run into `lock_transient.png` in its run folder, on the extracted bank (`BANK=schematic` for the schematic bank). `make plots` copies the typical plot into `doc/`. A
settling run that fails draws no plot. The plot in the repository comes from `make plots CORNER=typical` at commit
ebba5fa (`build/run/loop-typical`, extracted bank, behavioural oscillator and dividers in the settling run). Band 8
was preset at 0.691 V for 156.25 MHz and 0.578 V for 155.52 MHz. The settling runs gave lock_error_pct 0.5204 from
1600 ps and 0.4565 from 1643 ps, and the 40 transistor cycles count_error 0, correction_sign 1, power_mw 13.21,
model_error_pct 3.698 and 2.768 and twin_drift_ps −0.7555 and −0.7244. The whole top's start runs at the lock tunes
(0.7009 and 0.5878 V) were within 0.001% of the target, and at the preset tunes the whole top ran 0.044% and
0.040% below the tank deck. `make loop` took 13.7 minutes of wall time and 27.3
CPU-minutes there, with two other work trees running benches on the same 8 cores. Its lock figure comes from the
settling run on the behavioural oscillator and dividers, so it differs from the whole transistor run that sign-off
takes at typical (section Results).

## Results

From the clean-clone CI run of commit 758f097 (`bash .ci/run`, run folders `build/signoff/menflat/spec/loop/CORNER`,
extracted bank, every bench of both configurations sharing the 8 cores):

| Corner | Reference | Run | Band, start tune | Figures | Wall time |
|---|---|---|---|---|---|
| typical | 156.25 MHz | whole, 80 cycles | 8, 0.681 V | lock_error_pct 5.232 from 1071 ps, count_error 0, correction_sign 1, power_mw 13.70 | 17.5 min |
| typical | 156.25 MHz | transistor and twin, beside the whole run | 8, 0.6919 V | model_error_pct 3.283, twin_drift_ps 2.345 | |
| typical | 155.52 MHz | settling | 8, 0.568 V | lock_error_pct 1.089 from 1131 ps (final error 12.3 ps) | 1.4 min |
| typical | 155.52 MHz | transistor and twin | 8, 0.5792 V | count_error 0, correction_sign 1 (−45.8 mV against the twin), power_mw 13.67, model_error_pct 1.641, twin_drift_ps 2.801 | 7.8 min |
| slow | 156.25 MHz | settling | 10, 0.590 V | lock_error_pct 0.494 from 1794 ps (final error 8.9 ps) | 1.6 min |
| slow | 156.25 MHz | transistor and twin | 10, 0.5920 V | count_error 0, correction_sign 1 (−42.8 mV), power_mw 11.56, model_error_pct 4.58, twin_drift_ps 3.169 | 6.0 min |
| slow | 155.52 MHz | settling | 11, 0.619 V | lock_error_pct 0.3077 from 1842 ps (final error 4.9 ps) | 1.5 min |
| slow | 155.52 MHz | transistor and twin | 11, 0.6203 V | count_error 0, correction_sign 1 (−41.3 mV), power_mw 11.55, model_error_pct 3.66, twin_drift_ps 3.248 | 6.7 min |
| fast | 156.25 MHz | settling | 4, 0.697 V | lock_error_pct 0.4382 from 1214 ps (final error 4.4 ps) | 1.5 min |
| fast | 156.25 MHz | transistor and twin | 4, 0.7171 V | count_error 0, correction_sign 1 (−49.3 mV), power_mw 16.26, model_error_pct 3.323, twin_drift_ps 1.833 | 4.4 min |
| fast | 155.52 MHz | settling | 4, 0.567 V | lock_error_pct 0.9642 from 1272 ps (final error 11.7 ps) | 1.5 min |
| fast | 155.52 MHz | transistor and twin | 4, 0.5876 V | count_error 0, correction_sign 1 (−51.7 mV), power_mw 16.23, model_error_pct 2.355, twin_drift_ps 2.494 | 7.2 min |

The bench took 18.8, 12.5 and 12.5 minutes of wall time and 39.1, 21.5 and 23.7 CPU-minutes at typical, slow and fast.
The whole run's error is still settling at its end, from −56 to −27 ps over its last 16 cycles, so it reads 5.23% of
its first error. That first error fell from 1669 ps at commit a256a20 to 1071 ps, because the first fb edge now comes
6495 ps after the release against 7012 ps, while the slow part of the settling did not change (design review R39).

The whole top's start runs at the preset tune ran this far from the tank deck at the same tune, which shows that the
tank decks hold tune as the loop does (design review R58):

| Corner | Reference | Whole top at the preset tune | Tank deck | Difference | Start run at the lock tune, off the target |
|---|---|---|---|---|---|
| typical | 156.25 MHz | 4.99778 GHz at 0.6814 V | 5.00007 GHz | −0.046% | −0.0007% |
| typical | 155.52 MHz | 4.97438 GHz at 0.5679 V | 4.97664 GHz | −0.045% | +0.0009% |
| slow | 156.25 MHz | 4.99961 GHz at 0.5904 V | 5.00082 GHz | −0.024% | −0.0001% |
| slow | 155.52 MHz | 4.97643 GHz at 0.6194 V | 4.97742 GHz | −0.020% | +0.0002% |
| fast | 156.25 MHz | 4.99615 GHz at 0.6965 V | 4.99966 GHz | −0.070% | −0.0020% |
| fast | 155.52 MHz | 4.97303 GHz at 0.5666 V | 4.97648 GHz | −0.069% | +0.0009% |

The twins drifted as follows over their counted cycles (ps):

| Corner | 156.25 MHz | 155.52 MHz |
|---|---|---|
| typical | 1.23, 2.34, 1.13, 1.46, 0.32, 0.95, −0.09, 0.56, −0.40, 0.12 | 2.12, 2.80, 1.26, 1.64, 0.41, 0.84, −0.15, 0.39, −0.49, 0.13 |
| slow | 0.28, 1.85, 2.17, 3.17, 2.13, 2.44, 1.37, 1.80, 0.83, 1.06 | −0.32, 1.62, 2.24, 3.25, 2.39, 2.55, 1.60, 1.92, 1.03, 1.35 |
| fast | 1.37, 1.83, 0.45, 1.13, −0.15, 0.61, −0.51, 0.37, −0.68, 0.26 | 2.05, 2.49, 0.90, 1.61, 0.34, 0.96, −0.11, 0.62, −0.38, 0.29 |

The drift that is left comes from the static phase error settling, because the first reference edge is placed on
the first fb edge, with the phase still moving by about 1 ps a cycle at the end.

## Failures met

- The transistor runs started about 0.45% off frequency. At typical the twin run fell behind the reference by 38 ps
  in its first cycle and by 225 to 231 ps over 13 cycles at both references, while tune − vreg climbed 72 mV. The
  start tune came from the tank deck, which drives tune through 100 Ω from an ideal source. With the loop filter
  on tune the same tank runs about 23 MHz slower at the same tune. On band 8 at 0.6 V the tank deck gave 5.0000 GHz,
  the same deck with `lpf` on tune 4.9767 GHz, with the disabled pump added as well 4.9758 GHz, and the whole top
  4.9774 GHz at 0.5997 V (typical, extracted bank, runs by hand outside the bench). The mechanism inside the tank
  was not traced further. The settling run's stand-in is fitted to the same deck, so the 155.52 MHz transistor run
  started off by the same amount. vreg's recovery after the oscillator starts is small beside this: vreg dips to
  0.9865 V at 15 ns and settles near 0.987 V by 25 ns, and tune follows it through the filter. With the pump off,
  tune − vreg also sags by about 15 mV over 50 ns (about 3 MHz). The transistor runs now start at the lock tune that
  start runs of the whole top find (see Transistor run), about 0.1 V above the preset tune at typical. The offset
  depends on the corner: the whole top ran 0.06 to 0.07% below the target at the preset tune at slow, 0.42 to 0.44%
  at typical and 0.75 to 0.79% at fast. The twins now drift at most 3.2 ps a cycle over the counted cycles at any
  corner (see Results). Every tank deck, the presets' and the fit sweep's included, now holds the filter and the
  pump with `en` low on tune and the well junctions on the tank (bank note, section Tank decks with the loop filter
  and the well junctions). With them the start run at typical ran 0.044% (156.25 MHz) and 0.039% (155.52 MHz) below
  the tank deck at the preset tune, and the bench printed lock_error_pct 7.852, model_error_pct 3.718 and
  twin_drift_ps 2.554 (bank note, section Re-centred bank). Slow and fast were not run with them.
- The first fb edge after the release can come one div4 period (about 0.8 ns) earlier at one tune than at a nearby
  one, because the release falls on either side of a div4 edge. At typical and 155.52 MHz the start runs on band 9
  gave 6362 ps at 0.6027 V and 7092 ps at 0.7027 V. Interpolating the first fb edge between two start runs would then
  misplace the transistor run's first reference edge, so a third start run at the lock tune times it.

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
  Holding both sides of the tank at the sweep's vreg through the operating point converged at some corners and tunes
  and not at others. Where it failed, the decks ran again with the tank's sides at 1.1 and 0.9 V, and ngspice found
  that operating point only by its own fallback, a transient operating point that runs the oscillator: the fast
  start run of the clean-clone CI run of commit 2159640 took over 35 minutes, and the loop bench ran out of time.
  Runs of the start deck at tune 0.35, 0.6 and 0.85 V at each corner (pump off, tank held at 1.0 V, 20 ps
  transients under `/tmp`, outside the project) showed how fragile it was: two of the nine operating points failed
  outright (typical at 0.35 and 0.6 V), two converged with tune at its `.ic` (typical at 0.85 V, slow at 0.6 V), and
  in five ngspice had fallen back on its transient operating point, so tune started at 0.55 to 0.95 V instead of its
  `.ic` and vreg 6 to 14 mV low. With the pump off and the dividers held, several nodes behind off switches, and
  tune apart from its `.ic`, have no DC path but device leakage; that is the likely cause, and it was not traced
  further. The loop decks now set `rshunt=1e9`, 1 GΩ from every node to ground (1 nA/V, against a pump current of
  about 400 µA): all nine operating points then converge by dynamic gmin stepping, with no transient fallback and with tune at its `.ic`, and vreg
  is 0.99908 V at typical at 0.85 V against 0.99903 V without it. `rshunt=1e12` and `gmin=1e-10` alone failed at fast, `rshunt=1e10`
  converged at fast and failed at slow, and `rshunt=1e10` with `gmin=1e-11`, 500 iterations, 50 gmin and source
  steps or `noopiter` failed at slow. The second start with unequal sides stays in the decks for a corner
  where the operating point still fails, and the bench's output says when it is taken.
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
- With the frequency points cut to 1.7 ns, the first run of the bench at fast stopped on "window 2.44e-08 to
  2.61e-08 s is outside the samples". The fit sweep's schedule ends on a frequency point, its end summed to
  2.6100000000000004e-08 s, and the deck's stop was that time rounded to 2.61e-08 s, one hair before the window's end.
  Every tank run now ends one step past its last window (`tank.run_stop`, with a unit test on both schedules).
- The first start-run search from one run stopped at fast with "the scaled tank curve does not move one way with
  tune": the fit sweep of band 5 is flat near 0 V (4.9068 GHz at 0 V, 4.9095 at 0.15 V), and its spline dips there.
  The search now keeps within 0.3 V of the preset tune, the bench's reach, where the curve moves one way.
- The next run put the 155.52 MHz lock tune 0.12 V too high at slow, 0.43% fast: the target of the scaled curve was a
  default argument, bound to 156.25 MHz × 32 when the module was read, while `use_reference` sets the target for each
  reference at run time. The target is now read at each call, with a unit test at both references.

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
| A twin run whose drift changes sign from cycle to cycle | each cycle keeps its sign, and `twin_drift_ps` is the largest by size |
| A twin run with an fb edge missing | the drift fails |
| Start runs whose lock tune lies more than 0.3 V from the preset tune, or that give one frequency | the bench fails |
| A gain that bends between the start runs | the secant step brings the lock tune within 0.02% |
| A preset run whose table ends early | the preset fails |

## Time step of the transistor runs

Every transistor run of the bench (start, stepped, twin and whole runs) takes steps of at most 5 ps, where it took
4 ps; the TSPC edges take smaller steps of their own accord. Trap integration reads an LC oscillator's frequency low
by about (ωh)²/12: 0.13% at 4 ps and 0.21% at 5 ps at 5 GHz. The start runs measure the whole top at the same step,
so the lock tune moves with it (at slow the whole top read 0.132% below the target at the preset tune, against
0.060% at 4 ps), and the loop's dynamics do not change. `signoff sim signoff/menflat.toml loop --corner slow` on the
extracted bank, beside other simulations in the eight slots, in a copy of the tree that differed only in the step
(both runs with one start run at the preset tune, section Transistor run), against the run at 4 ps before that
change (two start runs and 3.4 ns fit points):

| Step | lock_error_pct | count_error | correction_sign | power_mw | model_error_pct | twin_drift_ps | CPU (min) |
|---|---|---|---|---|---|---|---|
| 4 ps | 1.727 | 0 | 1 | 11.04 | 5.022 | 3.17 | 32.6 |
| 5 ps | 1.703 | 0 | 1 | 11.04 | 4.317 | 3.44 | 24.0 |

The stepped and twin runs took 229 to 235 CPU-seconds each against 288 to 318, and the start runs 42 to 45 against
48 to 72. The same bench at fast with 4 ps steps and the new start gave lock_error_pct 0.519, model_error_pct 4.166
and twin_drift_ps 2.32 (clean-clone run of 6c18720: 0.49, 4.42 and 2.31).

## Divider release on transistors

`make relock` runs the whole analog top, every leaf on transistors, through a reference loss and the divider release
that ends it. You run it by hand at `CORNER` (typical unless you set it). It is not part of CI and is not a sign-off
bench. `RELOCK_REFERENCES` sets the references (156.25 MHz by default) and `RELOCK_SHIFTS` the return phases. The
results go to `build/run/relock-CORNER`, with a folder for each reference (`ref156.25`) and each return phase
(`shift0.25`).

The bench (`menflat/relock.py`) takes the loop bench's deck from `loop_deck` and replaces its pump enable and hold
sources by the waveforms of the loss detector in `rtl/`. The detector itself is not simulated. Each of its outputs
follows its clock edge by 0.3 ns, about the kit's reset flip-flop at typical with one gate after it.

| Event | Time |
|---|---|
| First reference edge, with the pump enabled 0.5 ns before it | on the first fb edge after the start release |
| Locked cycles | 8 reference cycles |
| Loss flag: pump off, tspc2 to tspc4 held | 2.5 reference periods after the last edge, plus 0.3 ns |
| First returning edge | 3 reference periods after the flag, plus the return shift |
| Divider release (hold falls) | 0.3 ns after the first returning edge |
| Pump enabled | 0.3 ns after the second returning edge |
| End of the run | half a period after the 12th returning edge |

The return shift delays the reference's return by a share of a ÷4 period (0, 0.25, 0.5 and 0.75 by default), so
that the runs release the dividers at different phases of the ÷4 clock. The reference returns at a random phase
in use, and the first fb edge depends on that phase.

### Start tune and phase sweep

The bench takes the band and preset tune from the loop bench's preset sweep. At typical, the whole top ran about
0.5% slower than the tank sweep at the same tune (free-running fb period 6.431 ns at 0.610 V on band 11), and the
first relock runs from the preset tune drifted 40 ps in their first cycle and ended their locked cycles 182 ps
from lock. A period run now releases the dividers once with the pump off and no reference, times the free-running fb
period, and corrects the tune by the preset sweep's Kvco. The relock runs start from the corrected tune.

The phase sweep then releases the dividers eight times in one run, with the pump off and no reference. The releases
are 25⅛ ÷4 periods apart, so they step through the ÷4 clock in eighths, and the hold is asserted again 15 ns
after each release while fb is high. Each release is timed to its first rising fb edge. The first error that a
relock would see at that phase is the release delay plus the 0.3 ns logic delay, less one reference period. The
sweep runs at a steady tune, so it leaves out the slow oscillator after the loss pulse (see below).

| Figure | Measurement |
|---|---|
| Release to first fb edge | first rising fb edge after the releasing reference edge, less that edge |
| First error | that fb edge less the second returning edge (positive is fb late) |
| Following errors | each later fb edge less the next returning edge, paired by order, every returning edge with its fb edge |
| Error before the loss | the last locked reference edge's error, every locked edge with its fb edge |

The limit for the first error is one ÷4 period, 800 ps at 156.25 MHz and 804 ps at 155.52 MHz. The bench exits
with an error when a relock run misses it, when the phase sweep expects a miss at any phase, or when an fb edge
is missing.

### Results

`make relock CORNER=typical RELOCK_REFERENCES="156.25e6 155.52e6"`, typical corner, schematic netlists from
`make netlist` (the extracted bank was not used), run folder `build/run/relock-typical`.

| Reference | Band, start tune | Free-running fb period | Release to first fb edge, eight phases | First error expected |
|---|---|---|---|---|
| 156.25 MHz | 11, 0.709 V (preset 0.610 V) | 6.4008 ns | 6.316 to 7.011 ns | 216 to 911 ps |
| 155.52 MHz | 12, 0.764 V (preset 0.667 V) | 6.4288 ns | 6.341 to 7.085 ns | 211 to 955 ps |

| Reference | Return shift (÷4 periods) | Release to first fb edge | First error | Largest error after it | Last error | Error before the loss |
|---|---|---|---|---|---|---|
| 156.25 MHz | 0 | 6.656 ns | 256 ps | 386 ps | 258 ps | 13 ps |
| 156.25 MHz | 0.25 | 7.265 ns | 865 ps | 970 ps | 447 ps | 13 ps |
| 156.25 MHz | 0.5 | 7.065 ns | 665 ps | 770 ps | 373 ps | 13 ps |
| 156.25 MHz | 0.75 | 6.866 ns | 465 ps | 561 ps | 299 ps | 13 ps |
| 155.52 MHz | 0 | 6.747 ns | 318 ps | 442 ps | 266 ps | 1 ps |
| 155.52 MHz | 0.25 | 7.360 ns | 931 ps | 1038 ps | 488 ps | 1 ps |
| 155.52 MHz | 0.5 | 7.160 ns | 730 ps | 841 ps | 404 ps | 1 ps |
| 155.52 MHz | 0.75 | 6.959 ns | 529 ps | 634 ps | 325 ps | 1 ps |

The last error is the 11th after the release. Every returning edge had its fb edge, and no run slipped a cycle.
The free-running fb period at the preset tune was 6.4306 ns at 156.25 MHz and 6.4602 ns at 155.52 MHz. The bench
took 54.6 minutes of wall time and 53.5 CPU-minutes of ngspice, one ngspice process at a time: about 6 minutes for
the preset sweep, 0.7 to 0.8 minutes for each period run, 4.3 to 4.4 minutes for each phase sweep and 4.5 to 5.4
minutes for each relock run.

The first fb edge comes one reference period and 0.26 to 0.93 ns after the releasing edge, so fb answers the
second returning edge as planned. The first error misses one ÷4 period at some return phases, and the bench fails
at both references. Over the following cycles the error first grows by 100 to 130 ps and then falls by 25 to 80 ps
a cycle. In the worst run (155.52 MHz, shift 0.25) it peaks at 1.04 ns in the third cycle after the release and is
down to 0.49 ns at the 11th.

### Failures met

- The first error reaches 0.87 and 0.93 ns in the 0.25 runs, and the phase sweeps expect up to 0.91 and 0.96 ns,
  against one ÷4 period (0.80 ns). After the release, tspc2 counts the next rising edge of div4b, so fb rises
  seven ÷4 periods after that edge plus the chain's own delay from div4b to fb. The first error is therefore the
  logic delay plus the chain delay plus the wait for the first div4b edge (0 to 0.8 ns), less one ÷4 period. The
  phase sweep puts the chain delay at about 0.7 ns at typical, because each feedback stage is clocked through the
  two inverters of `qb` (divider note, section Chain), and the logic's 0.3 ns comes on top. The errors therefore
  span about 0.2 to 1.0 ns instead of lying within one ÷4 period of zero. The model's dividers have the same
  shape (their fb comes 754 ps after the ÷4 edge), but its logic adds no delay to the release, so the model's
  relock starts up to 0.3 ns closer to lock than the transistors do. The fix is to hold the chain one count later,
  with `q` of tspc2 high and tspc3 and tspc4 reset, so that fb rises seven ÷4 edges after the release. This moves
  the range to about −0.6 to +0.2 ns. It needs a set input on tspc2, which the `tspc` cell does not have, and the
  model's held count must follow. This is open.
- The loss pulse pulls tune to the rail (156.25 MHz, shift 0). The last fb edge before the loss sets dn, and the
  pump sinks current for 1.5 reference periods until the flag opens it. tune falls from 0.70 V to about 0.02 V,
  where the sink runs out of headroom, while C1 loses only 22 mV. tune then recovers through R far more slowly
  than R·C2 suggests. At the release, 19.5 ns after the flag, tune is still at 0.33 V and C1 at 0.64 V. C1 gave up
  1.1 pC (41 mV of 28 pF) while tune rose by 0.31 V, which puts about 3.7 pF on tune against 1.4 pF at lock and
  points at the varactors near 0 V. The pump's current with `en` low was not probed. The oscillator therefore runs
  about 70 MHz slow during the first feedback period after the release, which adds about 0.1 ns to the first
  error, and the error grows by another 100 to 130 ps over the next four cycles before the loop turns it around.
  This is the loss pulse of design review R10. The model's relock is meant to include it, but the slow recovery
  of tune was not compared with the model.
- Asserting the hold raises fb once when fb is low at the flag, 0.23 ns after the flag. The pump is off by then and
  the PFD already holds dn, so the edge does nothing. The measurement takes the first fb edge after the releasing
  reference edge, so it never counts this edge.

### Measurement checks

| Case | Check |
|---|---|
| No fb edge after the release, or one missing later | the release figures fail |
| fb released from the plain reset state, rising within a ÷4 period of the release | one fb edge too many, so the release figures fail |
| fb early after the release | the first error keeps its negative sign |
| The largest following error in either order and of either sign | the figure keeps its sign |
| No gap or two gaps in the reference | the loss is not found, and the run fails |
| A release with fewer than two fb edges in its window | the phase sweep fails |
