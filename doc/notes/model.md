# Model

The model bench (`menflat/model.py` with the block runs in `menflat/fit.py`, sign-off bench `model`) measures every
block at its corner on transistors, fits the parameters of the real-number model from those runs, and computes the
loop bandwidth, the peaking and the supply jitter from the fit in the linear phase domain. The time-domain figures
(cold start, relock, codes held, loss detection) come from the real-number SystemVerilog model of the logic, run in
Icarus through `menflat.logic.run_model` with the fitted parameter file. The bench reads no result of another bench
and keeps nothing between runs. Its runs go side by side wherever one needs nothing from another (section Run order
and time).

You run it at one corner with `make model CORNER=slow` (run folder `build/run/model-CORNER`) or under sign-off with
`signoff sim signoff/menflat.toml model --corner slow`. It writes `model_params.txt` in its run folder, in the
format that `model/params_nominal.txt` uses, with a first comment line that names the corner.

## Block runs

Every run includes the corner's models and the leaf netlists through the sign-off header, and feeds each block from
the bias cell and, where the block sits behind one, from a regulator. Stimuli come through 50 or 100 Ω.

| Run | What is in the deck | What it gives |
|---|---|---|
| `regulators` | bias, ldo_osc with 5 mA, ldo_clk with 2 mA, enable at 100 ns | `vreg`, `vclamp`, start times (`bias_start`: vref within 2% and icp within 5%; `ldo_start`: vreg and vclk within 2%), rejection from the 1.2 V rail to vreg and vclk by AC from 0.5 to 100 MHz |
| `filter` | lpf, pump (idle), bank (code 0) and coil on tune, ldo_osc on vreg | R, C1 and C2 fitted to the tune node's admittance from 1 kHz to 1 GHz, so C2 includes the pump and bank loads |
| `pump` | bias and pump, tune held by a source | up and down current against tune from 0 to 1.2 V for trim 0 to 3 |
| `enable` | two bias cells and pumps, one sourcing and one sinking | `cp_enable`, en rising to both currents within 5% |
| `pfd` | bias, PFD and pump, ref and fb through 50 Ω with 40 ps edges, fb offset by −1.0 to 1.0 ns in 0.1 ns steps | `pfd_reset` (width of the up and dn pulses with aligned edges), `wide_threshold` (the smaller of the up and dn thresholds, to ±50 ps) |
| `dividers` | the divider-path instances of the analog top, driven by a 5.0 GHz sine of 0.3 V a side through 100 Ω; vclk, the 1.2 V rail and vreg each stepped by ±10 mV in turn | `fb_delay`, `tap_delay`, delay per mV of each supply on the fabric and feedback paths, the fabric clock's edge pattern |
| `tank_table` | bias, both regulators, coil, oscillator, bank, CML divider and fabbuf, band code and tune stepped in one run | `tank_hz`: 16 codes at 8 tunes from 0 to 1.2 V, spread to the 0.1 V table by a spline (section Tank table) |
| `pushing` | bias, coil, oscillator, bank and CML divider, vreg stepped by ±10 mV with tune moving with it | frequency per volt of vreg on the band calibrated at 156.25 MHz, at its lock tune |

The divider deck takes its instances from the analog top (`spice/menflat.spice`), so it follows any change of the
divider wiring. A delay is found by walking an output edge back through the chain, stage by stage, to the rising
oscillator crossing that launched it.

## Loop equations

The loop is type II and third order. With Kvco in Hz/V, the filter impedance and the loop gain are

    Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·R·C1·C2/(C1 + C2)))
    G(s) = Icp·Kvco·Z(s) / (N·s),   N = 32
    H(s) = G(s) / (1 + G(s))

H is the transfer from reference phase to output phase over N, and also from a feedback-path delay to the output.
The bandwidth is the frequency at which |H| falls to −3 dB past its peak, and the peaking is the peak of |H| in dB.
With the plan's values (200 MHz/V, 400 µA, 8.4 kΩ, 28 pF, 1.4 pF) this gives 4.70 MHz and 1.32 dB, and a crossover
of 3.18 MHz with 65.4° of phase margin, as the plan states.

Kvco is the slope of a cubic spline through the band's 0.1 V table at the lock tune, and Icp is the mean of the up and
down currents there. The band search is run on the fitted table as the sequencer runs it: the count is
⌊16·f/fref⌋ (both edges of the ÷16 tap over 128 reference cycles), and a bit is kept when the count at tune 0.6 V is
510 or more. The lock tune is where the calibrated band's curve, on its rising part, reaches 32·fref.

The bandwidth rows cover, for each reference, the calibrated band at its lock tune and every band at tune 0.6 V,
each with the trim code that the trim rule gives for that reference's calibrated band.

## Trim rule

Every part runs the pump at trim code 1, the reset value. With the redesigned regulators, bias cell, divider path and
bank, the fitted model gives these bandwidths with code 1 at the calibrated lock points of both references and on
every band at tune 0.6 V (bench `model`, fits of the integration runs at each corner, schematic):

| Corner | Calibrated bands (155.52, 156.25 MHz) | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|
| typical | 9, 8 | 5.21 to 5.58 | 1.27 |
| slow | 11, 10 | 5.64 to 5.95 | 1.05 |
| fast | 5, 5 | 4.78 to 5.38 | 1.58 |

A rule that chose code 2 from the band gave 6.79 to 7.14 MHz at slow (bands 10 and 11 take code 2 under the earlier
rule) and 5.79 to 6.54 MHz at fast (code 2 for bands below 8), over the 6.5 MHz limit in both, so the rule was
taken out of the RTL. The code never changes after reset unless the `trim` register overrides it, so a relock
changes no code.

`make trim` on the present cells (section Trim and temperature runs) shows that code 1 holds the bandwidth rows at −40, 27 and 125 °C
at every process.

## Supply jitter

For a ripple of ΔV = 10 mV pk-pk on the 1.2 V rail at frequency f, the fabric clock moves by

    J(f) = ΔV·A_clk(f)·|S_fab,vclk − H(f)·S_fb,vclk|
         + ΔV·A_osc(f)·|S_fab,vreg − H(f)·S_fb,vreg|
         + ΔV·|S_fab,vdd − H(f)·S_fb,vdd|
         + P·ΔV·A_osc(f)·|1 − H(f)| / (2π·f·f0)
         + pattern

with A_clk and A_osc the rejections of ldo_clk and ldo_osc (as gains), S the delay per mV of the fabric and feedback
paths from each supply, P the oscillator's pushing from vreg, f0 the oscillator frequency and `pattern` the
peak-to-peak edge error of the fabric clock with no ripple at all (R16). The terms are added linearly, and
`model.dj_ps` is the largest J over 41 frequencies from 1 to 50 MHz and the two lock points. The reference input
and the PFD on the 1.2 V rail are not included, because their delays move ref and fb alike.

## Results per corner

### On the redesigned cells

These come from `signoff sim signoff/menflat.toml model --corner CORNER` in an integration tree with the redesigned
bias cell, regulators, divider path, oscillator, bank, PFD and pump (run folders
`build/signoff/menflat.sim.model/spec/model/CORNER` of that tree, schematic fits, model figures). Those runs used the
earlier band rule for the trim. The bandwidth and peaking for trim code 1 were computed afterwards with
`model.cases` and `model.bandwidth_figures` from the same runs' `model_params.txt`.

| Figure | Specification | Typical | Slow | Fast |
|---|---|---|---|---|
| Calibrated band at 155.52 / 156.25 MHz | | 9 / 8 | 11 / 10 | 5 / 5 |
| model.bw_min_mhz, trim 1 | ≥ 3.5 | 5.213 | 5.643 | 4.781 |
| model.bw_max_mhz, trim 1 | ≤ 6.5 | 5.580 | 5.946 | 5.379 |
| model.peaking_db, trim 1 | ≤ 2.0 | 1.273 | 1.054 | 1.584 |
| model.bw_max_mhz under the earlier rule (trim 2 at band 8 or above) | ≤ 6.5 | 6.765 | 7.135 | 5.379 |
| model.dj_ps (earlier rule) | ≤ 3.0 | 1.337 | 1.892 | 1.027 |
| model.cold_start_us | ≤ 10 | 7.137 | 7.137 | 7.137 |
| model.relock_us | ≤ 1.5 | 0.965 | 0.965 | 0.965 |
| model.codes_changed | 0 | 0 | 0 | 0 |
| model.lor_detect_periods | ≤ 2 | 1.52 | 1.52 | 1.52 |
| Bench wall time (min) | | 27.4 | 28.4 | 27.5 |

The supply jitter at slow is worst at 1.00 MHz (vclk paths 0.61 ps, paths on the 1.2 V rail 1.18 ps), and
the redesigned regulators' rejection of 34 to 40 dB brings it from 10.75 ps at typical on the earlier cells to
1.34 ps. The time-domain figures are the same at every corner to the digits shown, because lock is qualified over
whole windows of reference cycles and the loop settles well inside the first of them.

### On the earlier cells

The figures below are from `signoff sim signoff/menflat.toml model --corner CORNER`, one corner at a time, on the
schematic netlists. The run folders were `build/signoff/menflat.sim.model/spec/model/CORNER` (kept as
`build/run/signoff-model-typical-2`, `build/run/signoff-model-slow-2` and `build/run/signoff-model-fast-1`). The
fits are from transistors, and the bandwidth, peaking and supply jitter are from the model. The slow and fast runs
used the bench at commit 9b53ca9 and the typical run commit 6b3c022, which differ only in tidying. An earlier
typical run at commit 8a9f243 (`build/run/signoff-model-typical-1`) gave the same figures.

| Fit | Typical | Slow | Fast |
|---|---|---|---|
| vreg, vclk (V) | 0.975, 1.001 | 0.931, 0.965 | 1.021, 1.042 |
| Rejection of vreg at 1, 5, 50 MHz (dB) | 16.5, 15.2, 12.2 | 20.3, 18.5, 15.2 | 14.4, 13.6, 11.0 |
| Rejection of vclk at 1, 5, 50 MHz (dB) | 13.6, 12.8, 8.1 | 15.5, 14.4, 9.8 | 12.5, 11.9, 8.1 |
| Bias and regulator start (ns) | 474, 471 | 601, 602 | 367, 355 |
| R, C1, C2 | 8.48 kΩ, 28.0 pF, 1.41 pF | 9.49 kΩ, 30.8 pF, 1.50 pF | 7.59 kΩ, 25.2 pF, 1.35 pF |
| Pump up and down at 0.6 V, trim 1 (µA) | 412.9, 413.2 | 347.3, 347.6 | 492.9, 493.3 |
| Pump recovery after en (ns) | 56.4 | 67.7 | 47.0 |
| Shortest PFD pulse; wide threshold up, dn (ps) | 226; 458, 690 | 323; 701, 939 | 165; 327, 497 |
| fb and tap delay from the oscillator (ps) | 754, 636 | chain does not divide | 715, 635 |
| Fabric, feedback path per mV of vclk (ps/mV) | −1.44, −2.19 | chain does not divide | −1.01, −1.49 |
| Fabric path per mV of the 1.2 V rail; per mV of vreg (ps/mV) | −0.082; −0.26 | chain does not divide | −0.056; −0.16 |
| Fabric edge pattern with no ripple (ps pk-pk) | 3.45 | chain does not divide | 2.88 |
| Pushing from vreg, tune moving with vreg (MHz/V) | 3.2 (band 7) | 58.9 (band 4) | −31.2 (band 8) |

| Figure | Specification | Typical | Slow | Fast |
|---|---|---|---|---|
| Calibrated band, lock tune at 155.52 / 156.25 MHz | | 7, 0.537 V / 7, 0.652 V | 5, 0.663 V / 4, 0.566 V | 9, 0.678 V / 8, 0.590 V |
| Trim code from the rule | | 1 | 1 | 2 |
| model.bw_min_mhz | ≥ 3.5 | 4.795 (band 14 at 0.6 V) | 4.961 (155.52 MHz lock point) | 5.677 (band 0 at 0.6 V) |
| model.bw_max_mhz | ≤ 6.5 | 5.078 (155.52 MHz lock point) | 5.612 (band 15 at 0.6 V) | 5.973 (band 7 at 0.6 V) |
| model.peaking_db | ≤ 2.0 | 1.301 (band 14 at 0.6 V) | 1.099 (155.52 MHz lock point) | 1.368 (band 0 at 0.6 V) |
| model.dj_ps | ≤ 3.0 | 10.75 (50 MHz) | not printed | 8.083 (50 MHz) |
| Bench wall time (min) | | 16.1 | 14.5 | 15.5 |

At slow the divider chain does not divide the 5.0 GHz drive with the regulators' 0.931 V and 0.965 V (fabbuf's
output swings 0.31 to 0.99 V and tspc1 toggles only now and then), which is the divider miss that the sign-off
tuning bench shows at slow. The model then has no divider delays, so the bench leaves `dj_ps` and the time-domain
figures unprinted and says why, and their rows read as not measured.

The bandwidth rows are met at all three corners, with the trim code that the rule gives (1 at typical and slow, 2
at fast), and the slow and fast figures agree with the trim run for ss at 125 °C and ff at −40 °C.

The typical supply jitter is 10.75 ps at 50 MHz against 3.0 ps: 5.83 ps from the vclk paths behind 8.1 dB of
rejection, 3.45 ps of fabric pattern, 0.82 ps from the fabdrv output stage on the 1.2 V rail, 0.65 ps from the
CML divider on vreg and 0.005 ps of pushing. With the regulator targets of the plan (32 dB on vclk, 30 dB on vreg)
and the fabric pattern at 0.3 ps, the same sensitivities would give about 1.6 ps. The figure therefore waits on the
regulator's rejection and on the isolation of the fabric tap from the feedback divider. At fast the figure is
8.08 ps at 50 MHz (4.11 ps from vclk, 2.88 ps of pattern, 0.56 ps from the 1.2 V rail, 0.47 ps from vreg and
0.06 ps of pushing). Pushing is −31.2 MHz/V at fast and 58.9 MHz/V at slow against the 20 MHz/V of the plan, but
behind ldo_osc and the loop it stays under 0.1 ps.

The time-domain figures need `menflat.logic`, which is not on this branch, so the bench printed none of them. The
same calls were run with the runner of the logic branch (commit 9de19fc) in a scratch copy outside the project, on
the typical fit (`build/run/signoff-model-typical-1/model_params.txt`, trim 1): cold start 7.14 µs at 155.52 MHz,
relock 0.965 µs at worst (return phase 15/16), no code changed, and loss detected 1.51 reference periods after the
missing edge. The 17 model runs took 13.2 minutes, which the bench will add to its wall time. On the fast fit
(`build/run/signoff-model-fast-1/model_params.txt`, trim 2) the same runs gave a cold start of 7.02 µs, relock
0.965 µs at worst (return phase 15/16), no code changed and detection after 1.52 reference periods, in 7.4 minutes.
Both lock times fall on whole reference periods (1110 and 1092 periods for the cold starts, 150 for the relocks),
because lock is qualified over 128 reference cycles once the error has settled. The slow corner has no fit file, so
it was not run.

## Trim and temperature runs (S2, S3)

`make trim` (outside CI, `menflat/fit_trim.py`) runs each process at its own sign-off settings of supply, passives
and coil Q, at −40, 27 and 125 °C. At each of the nine points it fits the pump and the filter, steps every band
through tune 0.6 V in one oscillator run as the band search does, calibrates for both references, and sweeps the
calibrated bands from 0 to 1.2 V. It then computes the bandwidth at each lock point with each trim code, and checks
that each band calibrated at one temperature end still reaches its target at the other. The tables below are from
one run on the present cells (schematic, commit 2159640 with the loop bench's later changes, which `make trim` does
not use; run folder `build/run/trim`, report `trim_tt_ss_ff.md`). Every bandwidth is from the model.

Bandwidth (MHz) and peaking (dB) at the calibrated lock points:

| Process | Temp (°C) | Ref (MHz) | Band | Lock tune (V) | Kvco (MHz/V) | Trim 0 | Trim 1 | Trim 2 | Trim 3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 155.52 | 9 | 0.670 | 233.2 | 4.59, 1.38 | 5.43, 1.23 | 6.62, 1.09 | 7.79, 0.99 |
| tt | −40 | 156.25 | 8 | 0.631 | 230.0 | 4.55, 1.39 | 5.38, 1.24 | 6.55, 1.10 | 7.71, 1.00 |
| tt | 27 | 155.52 | 9 | 0.647 | 235.8 | 4.69, 1.36 | 5.58, 1.22 | 6.77, 1.08 | 7.98, 0.99 |
| tt | 27 | 156.25 | 8 | 0.603 | 224.8 | 4.49, 1.40 | 5.34, 1.25 | 6.47, 1.11 | 7.65, 1.01 |
| tt | 125 | 155.52 | 9 | 0.645 | 230.8 | 4.65, 1.36 | 5.57, 1.22 | 6.72, 1.09 | 7.96, 0.99 |
| tt | 125 | 156.25 | 8 | 0.598 | 227.1 | 4.59, 1.37 | 5.50, 1.23 | 6.64, 1.10 | 7.87, 1.00 |
| ss | −40 | 155.52 | 11 | 0.579 | 254.6 | 4.65, 1.17 | 5.49, 1.06 | 6.70, 0.94 | 7.82, 0.86 |
| ss | −40 | 156.25 | 11 | 0.667 | 272.3 | 4.95, 1.13 | 5.84, 1.02 | 7.12, 0.90 | 8.29, 0.84 |
| ss | 27 | 155.52 | 11 | 0.576 | 252.0 | 4.70, 1.17 | 5.58, 1.06 | 6.76, 0.94 | 7.92, 0.87 |
| ss | 27 | 156.25 | 11 | 0.665 | 269.9 | 5.01, 1.13 | 5.95, 1.02 | 7.19, 0.91 | 8.39, 0.85 |
| ss | 125 | 155.52 | 11 | 0.626 | 260.4 | 4.99, 1.14 | 5.95, 1.02 | 7.13, 0.93 | 8.34, 0.89 |
| ss | 125 | 156.25 | 10 | 0.571 | 246.2 | 4.73, 1.17 | 5.64, 1.05 | 6.79, 0.95 | 7.96, 0.90 |
| ff | −40 | 155.52 | 6 | 0.714 | 225.3 | 4.75, 1.59 | 5.62, 1.42 | 6.83, 1.26 | 8.08, 1.14 |
| ff | −40 | 156.25 | 5 | 0.679 | 214.7 | 4.55, 1.64 | 5.38, 1.47 | 6.53, 1.29 | 7.73, 1.17 |
| ff | 27 | 155.52 | 6 | 0.633 | 212.2 | 4.50, 1.64 | 5.34, 1.47 | 6.47, 1.30 | 7.69, 1.17 |
| ff | 27 | 156.25 | 5 | 0.589 | 204.3 | 4.35, 1.68 | 5.16, 1.50 | 6.25, 1.33 | 7.42, 1.20 |
| ff | 125 | 155.52 | 6 | 0.549 | 189.7 | 4.07, 1.74 | 4.85, 1.55 | 5.84, 1.37 | 6.98, 1.23 |
| ff | 125 | 156.25 | 6 | 0.660 | 224.2 | 4.75, 1.57 | 5.68, 1.40 | 6.86, 1.24 | 8.18, 1.12 |

Code 1, the reset value and the trim rule, holds 3.5 to 6.5 MHz at every temperature and both references: 5.34 to
5.58 MHz for tt, 5.49 to 5.95 MHz for ss and 4.85 to 5.68 MHz for ff, with peaking at most 1.55 dB (ff at 125 °C).
Code 0 also holds at every point, with less margin above 3.5 MHz at ff (4.07 MHz). Kvco at the lock points spans
1.05 times for tt, 1.11 for ss and 1.19 for ff over the three temperatures (R22).

A band calibrated at one temperature end keeps lock at the other (lock tune on the same band at the other end):

| Process | Calibrated at | Ref (MHz) | Band | Run at | Lock tune there (V) |
|---|---|---|---|---|---|
| tt | −40 °C | 155.52 | 9 | 125 °C | 0.645 |
| tt | −40 °C | 156.25 | 8 | 125 °C | 0.598 |
| tt | 125 °C | 155.52 | 9 | −40 °C | 0.670 |
| tt | 125 °C | 156.25 | 8 | −40 °C | 0.631 |
| ss | −40 °C | 155.52 | 11 | 125 °C | 0.626 |
| ss | −40 °C | 156.25 | 11 | 125 °C | 0.715 |
| ss | 125 °C | 155.52 | 11 | −40 °C | 0.579 |
| ss | 125 °C | 156.25 | 10 | −40 °C | 0.527 |
| ff | −40 °C | 155.52 | 6 | 125 °C | 0.549 |
| ff | −40 °C | 156.25 | 5 | 125 °C | 0.481 |
| ff | 125 °C | 155.52 | 6 | −40 °C | 0.714 |
| ff | 125 °C | 156.25 | 6 | −40 °C | 0.813 |

Every one of the twelve cases reaches its target between 0.48 and 0.81 V, inside the 0.3 to 0.9 V tuning range.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first pump fit read both currents as negative | the up current into the tune source is positive in ngspice, and the parser negated it | the up current is taken as read and the down current negated; the typical run now gives 413 µA for both at trim 1 |
| The first divider run fed the CML divider from the pump's bias output | a substitution of `icml` by `icp` in the deck | the divider takes `icml` from the bias cell, as in the analog top |
| The walk back from fb stopped at the CML divider's outputs | the differential output was looked up as a pair rather than by one of its nets | the driver of a pair is found through its first net |
| The fabric pattern read 6.89 ps at typical | it was taken as the spread of the periods, which counts an alternating delay twice | it is now the peak-to-peak error of the edges against an ideal clock, 3.45 ps, which agrees with the 3.4 ps of R16 |
| The PFD run with 41 offsets at a 2 ps step ran for over 4 minutes and was stopped | step count | 21 offsets at a 5 ps step, 78 s, with the threshold known to ±50 ps |
| The tank with the whole divider chain took 100 s a band code | the chain's edges set the step | the tank deck keeps the CML divider and fabbuf as its load and drops the TSPC chain: 26 s a code, and band 7 at 0.6 V reads 4.9895 GHz against 4.9897 GHz with the chain |
| The filter fit failed for ff at −40 °C with a residual of 5.1% | above 1 GHz the rppd resistor's substrate capacitance makes it a line, which three lumped elements cannot follow | the fit runs from 1 kHz to 1 GHz with a tolerance of 8%, and prints its worst residual (3.4% at typical, 4.5% for ff) |
| The pump recovery after en read as not settled at typical and fast on the redesigned pump | with trap, the two pump currents in the enable run rang by 7% from one time point to the next | the enable run integrates with gear, which gives 395.6 µA steady and recovery of 13 and 22 ns at typical |
| The tank and divider fits failed with too few parameters for fabbuf | the redesigned fabbuf takes its bias from the CML divider's mirror through a new port | the fit decks and the port table pass `icml` to fabbuf |
| With the runner missing, the whole bench exited with an error, so the bandwidth rows were not judged either | a missing runner was handled as a failed simulation | a missing `menflat.logic` leaves the four time-domain figures unprinted with a message, while a failed model run still fails the bench |

## Model against transistors

The loop bench compares the transistor loop with the model through two functions of `menflat/model.py`.
`step_response(params, band, trim, tune, step_s, cycles, fref_hz, folder)` runs the `phase_step` scenario of the
real-number model and returns the phase error at each reference edge from the stepped one on, less the error at the
edge before the step. `model_error_pct(transistor_errors, model_errors, step)` returns the largest edge-by-edge
difference of two such responses as a percentage of the step, and fails on responses of unequal length, an empty or
non-finite response, or a zero step. The loop note describes the transistor side and the parameters fitted at the
corner for the comparison.

With a 150 ps step on the loop's band and trim code 1 (`signoff sim signoff/menflat.toml loop --corner CORNER`, run
folders `build/signoff/menflat.sim.loop/spec/loop/CORNER`, schematic against the model fitted there):

| Corner | Band | Transistor response, edges 0, 3, 6, 9 (ps) | Model (ps) | `model_error_pct` |
|---|---|---|---|---|
| typical | 8 | −150, −118, −71, −30 | −150, −114, −66, −29 | 2.85 |
| slow | 10 | −150, −118, −66, −22 | −150, −116, −66, −27 | 3.43 |
| fast | 5 | −150, −117, −73, −34 | −150, −111, −61, −24 | 8.11 |

At fast the model settles faster than the transistors, by up to 12 ps at the sixth and seventh edges after the
step. The cause was not traced.

## Phase step at the trimmed gain (R9)

The lock row reads the largest phase error over the last 16 of 120 reference cycles as a share of an initial error of
300 ps or more. `phase_step_figures(params_path, folder)` asks the same of the real-number model at the gain that a
part carries. It runs the `phase_step` scenario through `step_response` for 120 cycles from a 320 ps step, with the
trim code that `trim_for_band` gives, on these cases:

- the bandwidth case with the smallest bandwidth in `cases`, which is the lowest loop gain;
- the calibrated band of each reference at its lock point.

A lowest-gain case that is a band at tune 0.6 V, which neither reference can lock, is run at a reference of 1/32 of
that band's frequency at 0.6 V, so the loop settles at the tune where its bandwidth was computed. The
model's error is read with the static error before the step left in, because the lock row counts it too. At each of
80, 100 and 120 cycles the figure is `measure.lock_error_pct` of the errors up to that cycle, so the reading at 120
cycles is the lock row's figure. The step is 320 ps rather than 300 ps to keep the first error above the row's
300 ps floor whatever the static error.

Bench `model` prints one line for each case after the time-domain figures, and the worst case at each reading, all
marked as model figures. No row reads them, so they are plain lines and not `name = value` figures. A run that gives
no errors or too few cycles, a first error under 300 ps or a missing runner fails the bench at its end.

The function was run by hand on the `model_params.txt` that bench `model` wrote at each corner in the clean-clone
sign-off run of commit 46da861 (run folders `build/signoff/menflat/spec/model/CORNER` of that clone), with the
function at commit 1d40e2a. Each corner took three Icarus runs. Every figure is from the model, with schematic fits
and the bank extracted from its layout. The whole model bench was not run with the new lines.

| Corner | Case | Reference (MHz) | Tune (V) | Bandwidth (MHz) | 80 cycles (%) | 100 cycles (%) | 120 cycles (%) |
|---|---|---|---|---|---|---|---|
| typical | lowest gain, band 0 | 163.651 | 0.600 | 5.08 | 5.08 | 2.57 | 1.32 |
| typical | calibrated band 9 | 155.520 | 0.602 | 5.26 | 4.42 | 2.21 | 1.12 |
| typical | calibrated band 8 | 156.250 | 0.600 | 5.26 | 4.49 | 2.25 | 1.14 |
| slow | lowest gain, band 0 | 167.089 | 0.600 | 5.46 | 5.12 | 3.14 | 1.94 |
| slow | calibrated band 11 | 155.520 | 0.567 | 5.73 | 4.51 | 2.71 | 1.64 |
| slow | calibrated band 11 | 156.250 | 0.660 | 5.72 | 4.38 | 2.64 | 1.60 |
| fast | lowest gain, band 0 | 159.484 | 0.600 | 4.85 | 4.36 | 1.59 | 0.58 |
| fast | calibrated band 5 | 155.520 | 0.606 | 4.95 | 3.89 | 1.41 | 0.52 |
| fast | calibrated band 4 | 156.250 | 0.613 | 4.92 | 3.98 | 1.44 | 0.53 |

At every corner the lowest-gain case was band 0 at tune 0.6 V, and every case used trim code 1. The static error before the step was 0.16 to 0.25 ps, and the wall time was 47 s at
typical, 51 s at slow (the two side by side) and 41 s at fast, which is what the lines add to the bench. A second run at typical through `report_phase_step`, the call that
the bench makes, gave the same figures at commit 0bfae26 in 38 s. The worst reading is 5.12% at 80 cycles and 1.94% at
120 cycles, both on band 0 at slow, against the 10% of the lock row. A hand calculation with the loop equations of
section Loop equations and the same fits, stepped with scipy and sampled at each reference edge, gives the same
shares within 0.2 points. The 9 to 10% after 80 cycles that R9 worked out
was for a loop gain of 0.74 of nominal, 3.5 MHz of bandwidth, while the trimmed gain leaves at least 4.85 MHz here.

Note that the model's pump carries the fitted mean of the up and down currents and no mismatch sample. A mismatch
leaves a static error of about the mismatch times the shortest PFD pulse, and that error can add to every reading.
At slow, with its 383 ps pulse, the largest mismatch of bench `pump` in the same sign-off run (1.31%, ten fixed-seed
samples, schematic) gives about 5 ps, 1.6 points, and the specification's 5% limit for the pump gives about 19 ps,
6 points. The slow readings would then be 11.1% at 80 cycles and 7.9% at 120 cycles, so the lock row at 120 cycles
holds even at the pump's limit. The model also settled faster than the transistors after a 150 ps step at fast
(section Model against transistors, and 11.2% for `loop.model_error_pct` at fast in the same sign-off run), so the
fast figures may be optimistic.

## Design review findings

| Finding | Run that covers it | State |
|---|---|---|
| R1 | `dividers` run (delay per mV of the fabric and feedback paths) and `model.dj_ps` at each corner | typical and fast measured; slow has no figure, its chain does not divide |
| R4 | `make trim`, every trim code at the calibrated lock points of both references | covered at tt, ss and ff from −40 to 125 °C |
| R9 | `phase_step_figures` on the lowest-gain case and both calibrated bands, lines of bench `model` | run by hand at typical, slow and fast on the fits of the 46da861 sign-off run: at most 5.12% after 80 cycles and 1.94% after 120; not yet through a whole model bench run |
| R10 | `tank_hz` and `icp_up`, `icp_dn` over 0 to 1.2 V; relock at 16 return phases | the tables at every corner; relock at typical and fast with the trim that the rule gives, in the scratch runs with the logic branch |
| R12 | `regulators` run (rejection 0.5 to 100 MHz) and `model.dj_ps` at each corner | measured; the rejection is 8 to 20 dB against 30 to 32 dB, and dj_ps misses |
| R16 | fabric edge pattern in the `dividers` run, a term of `model.dj_ps` | 3.45 ps at typical and 2.88 ps at fast against 0.3 ps |
| R22, S3 | `make trim` | one code per process holds 3.5 to 6.5 MHz at −40, 27 and 125 °C |
| S2 | `make trim`, band hold table | every band keeps lock at the other temperature end |
| R26 | `model.dj_ps` at slow | not printed at slow, as for R1 |
