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
| `tank_table0`, `tank_table1` | bias, both regulators, coil, oscillator, bank, CML divider and fabbuf, band code and tune stepped in each run, codes 0 to 7 and 8 to 15 | `tank_hz`: 16 codes at 8 tunes from 0 to 1.2 V, spread to the 0.1 V table by a spline (section Tank table) |
| `pushing` | bias, coil, oscillator, bank and CML divider, vreg stepped by ±10 mV with tune moving with it | frequency per volt of vreg on the band calibrated at 156.25 MHz, at its lock tune |
| `tail_start` | bias and oscillator cell with both drains held at 1.0 V, `en` and `clamp` raised together at 0.2 µs, then the same start with `clamp` low | `tail_share`, the tail current over its settled value every 0.1 µs for 16 µs from `en`; `tail_tau`, the filter's own time constant from the second run's rise from 80 to 95% |
| `tail_held` | bias, both regulators, coil, oscillator, bank, CML divider and fabbuf on band 8 at tune 0.6 V, with the mirror's gate held at the start run's levels for tail shares of 1, 0.95, 0.85, 0.70, 0.55, 0.40 and 0.25 | `tail_shift`, the oscillator's shift from its settled frequency at each share (section Tail) |

The divider deck takes its instances from the analog top (`spice/menflat.spice`), so it follows any change of the
divider wiring. A delay is found by walking an output edge back through the chain, stage by stage, to the rising
oscillator crossing that launched it. At a `tspc` clock only a rising edge is taken, because at slow the first
stage's clock-to-q delay comes within a few ps of the falling clock edge. At the input of `fabbuf`, which inverts,
only the falling crossing is taken, because its delay (181 ps at typical, 212 ps at slow in `divider_supply`) passes
half a div2 period at 5 GHz.

## Run order and time

The bench runs its blocks on a pool of threads, as many as `MENFLAT_WORKERS` or, where that is not set, as many as
the machine's core slots (`menflat/slots.py`). Every ngspice and Icarus process first waits for a slot of its own, so
the project never runs more simulators than cores, and with `MENFLAT_WORKERS` set a bench also runs no more
simulators at once than that number. A run starts as soon as what it needs is in:

| Stage | Runs, side by side | Needs |
|---|---|---|
| 1 | `tank_table0`, `tank_table1`, `regulators`, `filter`, `pump`, `enable`, `pfd`, `tail_start` then `tail_held` | nothing |
| 2 | `dividers` | vreg and vclk from `regulators` |
| 3 | `pushing`, the oscillator's ISF and held points, the loop-side noise decks of the jitter estimate | the lock cases, from the tank table, the pump and the filter |
| 4 | cold start, 16 relocks and 3 phase steps on the real-number model in Icarus | the parameter file, so every fit |

The random-jitter estimate is added up once the divider fit and pushing are in. The longest chain is the tank table
(about 2.5 minutes in two runs side by side), then the oscillator's period run, its kicked runs and its held points (about 3 minutes on free
slots). The bench prints the same lines as before, and the progress lines of runs that go side by side may come in
another order.

A fault reruns this bench at every corner, so it must fit 10 minutes a corner. The table below compares the bench
before the changes of this section with the bench after them, both at typical on the extracted bank with
`MENFLAT_WORKERS=3`, on this machine while five other benches shared its 8 slots (load average 6 to 9):

| Run | Wall time (min) | CPU of the simulators (min) |
|---|---|---|
| Before (commit b7ad7b4): 16 tank decks of 13 tunes, ISF of 32 kicks at 200 steps a cycle, runs one after another | 38.43 | 40.52 |
| After (commit 6ab7160), threads per stage not yet capped, up to about 9 simulators at once | 11.48 | 21.65 |
| After (commit 9233665), at most 3 simulators at once | 10.31 | 23.49 |
| After (commit f5ff958, the same bench), slow, at most 3 simulators at once | 9.48 | 23.17 |
| After (commit f5ff958, the same bench), fast, at most 3 simulators at once | 9.09 | 22.57 |

The command was `signoff sim signoff/menflat.toml model --corner typical` from the root of each tree, with run
folders `build/signoff/NAME/spec/model/typical` (`--out build/signoff/NAME`, NAME being `base`, `after` and `final`).
The before run was made in a copy of the tree at commit b7ad7b4 while the after runs and the checks below were being
made, so it waited longer for slots than it would on its own. The two after runs printed the same figures. The
clean-clone CI run of commit 46da861 took 86 to 88 minutes a corner on the same bench.

In the last run the tank table ended 4.7 minutes after the start, the oscillator's period run waited about a minute
for one of the bench's three simulators, and its kicked runs and held points ended 9.7 minutes after the start. The
20 Icarus runs took 4.3 minutes beside them. Under CI the bench takes up to 8 simulators at once, as the slots allow,
so the oscillator's runs need not wait behind the loop-side noise decks and the Icarus runs. Most Icarus runs took
12 to 36 s from compile to end, waits included, with the present oscillator model, which steps every 10 ps.

### Second cut: divider steps, PFD steps and the tank table in two runs

Each ngspice run now writes its own CPU time at the end of its log. Three changes followed from a run at typical that read them
(`signoff sim signoff/menflat.toml model --corner typical` on the extracted bank, beside other benches in the eight
slots):

- The divider deck runs at 2 ps steps instead of 1 ps. Every delay moved by 0.07 ps or less, every supply sensitivity by 0.001 ps/mV,
  and `dj_ps` from 1.336 to 1.335 ps. The deck took 139 CPU-seconds against 273.
- The PFD deck takes steps of at most 20 ps instead of 5 ps; the edges take smaller ones of their own accord. The reset delay read 269.32 ps
  against 268.89 and the wide threshold 491.1 ps against 489.7, and the deck took 21 CPU-seconds against 62 when the two ran side by side.
- The tank table runs as two decks side by side, codes 0 to 7 and 8 to 15, each with its own 4 ns start. Code 8 now starts
  from the kick instead of a band change, and its first point moved by 0.8 MHz; every other point of the table moved by 0.3 MHz
  or less. `bw_max_mhz` moved from 5.381 to 5.399 against 6.5, and no other figure moved. The bench's longest chain
  fell by about 2.5 minutes.

| Run | Wall (min) | CPU of the simulators (min) | tank table (CPU-s) | dividers | pfd | ISF kicked and twin runs |
|---|---|---|---|---|---|---|
| before, 1 ps and 5 ps steps, one table run | 8.01 | 21.02 | 305 | 273 | 78 | 130 and 126 |
| after | 5.68 | 18.23 | 155 and 145 | 139 | 19 | 150 and 136 |

The ISF runs are the same decks in both runs. They took 15% more CPU time in the second because the other benches loaded the machine
differently, so CPU times from one run to another are good to about a sixth.

In the clean-clone CI of 51f616a, with all of these cuts, the slow corner gave `model.cold_start_us` 7.137 and
`model.relock_us` 1.080 (worst return phase 10/16), against 7.253 and 0.9646 in the clean-clone CI of 6c18720. It is
the same step of 0.116 µs, one step of the way lock is qualified, that a table change under 1 MHz gave at slow in
section Tank table, with the same values. The two runs changed the slow table: codes 0 to 7 not at all, codes 8 to 15
(the second run, which now starts from the kick) by up to 1.6 MHz at the 0.1 V steps of the spread table, and band 11,
the calibrated band at slow, by at most 0.5 MHz. The relock keeps 0.42 µs of its margin.

### Third cut: divider and ISF steps at 4 ps, one noise sweep a held point

The filter and wells on the tank decks and the wire loads on the dividers made the bench 1.5 to 2.5 CPU-minutes a
corner longer, and a fault reruns it at every corner, so three more steps gave time back (sign-off time note):

- The divider deck runs at 4 ps steps. Run by hand at typical (`fit.divider_fit` with vreg 0.9915 V and vclk
  0.9949 V), every delay moved by +0.09 to +0.24 ps and every supply sensitivity by 0.001 ps/mV or less, and the deck
  took 70.5 CPU-seconds against 137.7.
- The ISF's first run, which gives the period, the swing and df/dI, takes the tank decks' 4 ps step instead of 2 ps.
  df/dI of the tail moved from −91.58 to −91.44 GHz/A and the period by 0.11% (schematic bank, band 8 at 0.684 V).
- Each held point takes one noise sweep an output, from the carrier over 10⁷ up to the carrier (oscillator noise
  note, section Device noise), which halves the operating points that ngspice solves.

In the clean-clone runs of commits b3eb98b and dca32ef, before and after these steps, the bench printed `rj_ps`
0.5074 and 0.5073, 0.826 and 0.8259, and 0.3663 and 0.3663 at typical, slow and fast, and `dj_ps` 1.241 and 1.242,
1.850 and 1.854, and 0.923 and 0.917. Bandwidth, peaking, cold start, relock and loss detection were the same to the
printed digit.

## Tank table

The table comes from two runs side by side (`tank_table0` for codes 0 to 7, `tank_table1` for 8 to 15) that step the band code through 100 Ω, as the logic drives it,
and tune through 100 Ω into the loop filter and the pump with en low, as the loop holds it. The filter's C1 follows the
same source through 1 Ω of its own, and the varactors' well junctions sit on the tank (bank note, section Tank decks).
Driven through 100 Ω alone, tune rode at twice the carrier and the table ran up to 0.8% fast against the whole top.
The figures of the model bench in this note predate that change and were not rerun with it. Every code is taken from 0 V up through 0.3, 0.4, 0.5, 0.6, 0.7, 0.8 and 1.2 V, and each point is
read over a window of 0.7 ns (3 to 4 cycles). The oscillator starts 4 ns before the first window of each run. Before a window the
run waits 0.5 ns after a 0.1 V step, 1 ns after a larger tune step and 2 ns after a band change, because the swing,
and the frequency with it through the varactors, takes 1 to 2 ns to settle after a large change. The 0.1 V table of
the model comes from a cubic spline through the eight points of each code. The run is 196 ns long at a 4 ps step,
against 16 decks of 39 ns before. The band search run (`tank_codes_at`) and the one-band sweep (`tank_code`) that
`make trim` and `make budget` use take the same start, settling and window, and neither target was rerun with them.

The lock points lie between 0.48 and 0.81 V over temperature and process (section Trim and temperature runs), and
between 0.57 and 0.66 V at the sign-off corners (section Phase step at the trimmed gain), so the points are 0.1 V
apart from 0.3 to 0.8 V. Taking the 13-tune table of the
before run at these eight tunes and spreading it again moves Kvco by at most 0.44% from 0.45 to 0.75 V, and the table
by at most 3.1 MHz, at its ends.

The runs before and after, at typical, give the same fits except the tank table, so the differences below come from
the table alone. Model figures, bank extracted, other cells from their schematics:

| Figure | Limit | Before | After | Change | Margin after |
|---|---|---|---|---|---|
| Largest table difference, 0.4 to 0.8 V; anywhere (MHz) | | | | 0.55; 2.54 | |
| Kvco over the 16 bands at 0.6 V; from 0.45 to 0.7 V; at 0.75 V | | | | −1.6 to +1.3%; −2.6 to +2.6%; −0.1 to +4.0% | |
| Calibrated band, lock tune at 155.52 MHz | | 9 (count 511), 0.602 V | 9 (count 511), 0.604 V | +0.002 V | |
| Calibrated band, lock tune at 156.25 MHz | | 8 (count 512), 0.600 V | 8 (count 511), 0.600 V | | |
| `model.bw_min_mhz` | ≥ 3.5 | 5.078 (band 0) | 5.109 (band 0) | +0.031 | 1.609 |
| `model.bw_max_mhz` | ≤ 6.5 | 5.387 (band 15) | 5.381 (band 11) | −0.006 | 1.119 |
| `model.peaking_db` | ≤ 2.0 | 1.305 | 1.300 | −0.005 | 0.700 |
| `model.cold_start_us` | ≤ 10 | 7.137 | 7.137 | 0 | 2.863 |
| `model.relock_us` | ≤ 1.5 | 0.9646 (phase 15/16) | 0.9646 (phase 15/16) | 0 | 0.535 |
| Phase step at 80, 100, 120 cycles, worst (%) | | 5.08, 2.57, 1.32 | 5.09, 2.59, 1.34 | +0.01, +0.02, +0.02 | |

The largest change, 0.031 MHz of bandwidth, is 2% of the smallest bandwidth margin, and the time-domain figures do not
move to the digits printed. The count of band 8 at 156.25 MHz is 512 before and 511 after, because its frequency at
0.6 V sits at the count boundary of 5.0 GHz (5.00003 GHz before, 4.99994 GHz after). Both are above the 510 at which
the search keeps a bit, so the band and the lock point do not change.

At slow the same check was made on the after run's fit (run folder `build/signoff/final-slow/spec/model/slow`),
with its tank table replaced by one from the 16 decks of 13 tunes of commit b7ad7b4, run by hand on the same netlists
and models. The decks' table differs from the one-run table by at most 1.0 MHz at the eight measured tunes and by up
to 5.6 MHz at 1.1 V, where the slow bands turn over and the spline from 0.8 to 1.2 V does not follow them. Model
figures, bank extracted:

| Figure | Limit | 13-tune decks | One run | Margin left |
|---|---|---|---|---|
| Calibrated band, lock tune at 155.52; 156.25 MHz | | 11 (512), 0.567 V; 11 (510), 0.660 V | 11 (512), 0.569 V; 11 (510), 0.662 V | |
| `model.bw_min_mhz` | ≥ 3.5 | 5.455 | 5.527 | 2.03 |
| `model.bw_max_mhz` | ≤ 6.5 | 5.918 | 5.838 | 0.66 |
| `model.peaking_db` | ≤ 2.0 | 1.085 | 1.077 | 0.92 |
| `model.cold_start_us` | ≤ 10 | 7.253 | 7.137 | 2.86 |
| `model.relock_us` (worst return phase) | ≤ 1.5 | 0.9646 (15/16) | 1.080 (10/16) | 0.42 |
| `model.codes_changed`, `model.lor_detect_periods` | 0, ≤ 2 | 0, 1.517 | 0, 1.524 | |
| Phase step at 80, 100, 120 cycles, worst (%) | | 5.12, 3.14, 1.94 | 4.93, 3.02, 1.86 | |

The cold start and the relock each move by 0.116 µs, one step of the way lock is qualified, in opposite directions.
The spline alone does not move them: the decks' table taken at the eight tunes and spread again gives 7.253 and
0.9646 µs, as the decks do. The step comes from the measured values, which differ by up to 1 MHz from the decks'.
Every move is under a quarter of the margin that is left. Note that the 156.25 MHz count at slow is 510 with both
tables, the lowest count at which the search keeps a bit. Band 11 sits 3.8 MHz above that point at 0.6 V, so a table
error of that size would move the calibrated band by one.

## Oscillator noise at 20 kicks

The ISF ran at 100 steps a cycle with 20 kicks (13/20 of a cycle apart in phase), and its 16 held points run as
four decks side by side (oscillator noise note). The files of the before run were read again with the before code,
and its estimate was then taken once more with the oscillator result of the after run of commit 6ab7160, read from
that run's files in the same way. Both are at band 8, the 156.25 MHz lock point, at tune 0.5999 V before and 0.6003 V
after, with carriers 0.09 MHz apart. Estimates, bank extracted:

| Figure | 200 steps, 32 kicks | 100 steps, 20 kicks | Change |
|---|---|---|---|
| Gamma_rms of outp | 0.6094 | 0.6057 | −0.6% |
| L(100 kHz), L(1 MHz), L(10 MHz) (dBc/Hz) | −93.18, −113.45, −133.48 | −93.28, −113.53, −133.55 | −0.10, −0.08, −0.07 dB |
| Oscillator line of the jitter estimate (fs rms) | 73.3 | 72.7 | −0.9%, so −1.7% in phase noise power over 10 kHz to 40 MHz |
| `model.rj_ps` | 0.48985 | 0.48975 | −0.02% |

Every kick was used in both. The oscillator's phase noise over the jitter band moves by 1.7% in power and the jitter
estimate by 0.02%, both under the 2% that was set for the cut. Note that the density at 100 kHz alone moves by 0.10 dB,
which is 2.3% in power.

The kicked runs were later cut to 50 steps a cycle (4 ps), the tank deck's own step. `python3 -m menflat.isf --code 9 --tune
0.603` ran twice side by side at typical on the signoff netlist of the model bench (extracted bank), once at each step count
(run folders outside the project, not kept):

| Figure | 100 steps | 50 steps | Change |
|---|---|---|---|
| Gamma_rms of outp | 0.6010 | 0.5994 | −0.27% |
| L(100 kHz), L(1 MHz), L(10 MHz) (dBc/Hz) | −93.43, −113.61, −133.63 | −93.45, −113.64, −133.65 | −0.02, −0.03, −0.02 dB |
| ISF linearity, settling, fit residual | 0.0030, 0.0216, 0.0082 | 0.0046, 0.0246, 0.0147 | all under their 0.05 |
| CPU of the ISF's runs (s) | 451 | 295 | −35% |

The oscillator line is 73 fs of the 563 fs estimate at typical, so a change of 0.27% in Gamma_rms moves the estimate by
well under 0.1%, inside the 2% set for the cut.

## Tail

The oscillator runs faster on a short tail, and its tail comes up through the mirror's gate filter, which the vco
cell shorts while `clamp` is high (vco note). The model's `tail_current` block gives the oscillator the tail's share
of its settled current: while `clamp` is high it plays `tail_share` against the time since `en_bias` rose, and once
`clamp` falls it relaxes from where it was to 1 with `tail_tau`. The oscillator adds `tail_shift` at that share to
the tank table's frequency, straight between the held shares, held at the lowest share below 0.25 and carried on
along the last segment above 1. Both tables are measured at the corner, the shift on band 8 alone. Each held share
waits 2 ns for the swing to settle and is read over 1.6 ns. A window whose halves differ by more than a tenth of its
shift (0.5 MHz at least) fails the fit, and the settled share's frequency is printed beside the tank table's.

After the model's cold start the bench takes each search window from the model's event log and prints the oscillator
in it as the transistor runs give it: the tail's share from `tail_start` at the window's opening and closing, the
frequency there, and the mean shift over the window. The largest mean is `search_offset_mhz`, the row `search_tail`
of `signoff/menflat.toml` (at most 4 MHz, a tenth of a band step). On the circuit before the filter was shorted
(commit 81978bc) the first search at typical counted the oscillator 84 to 209 MHz high, ended on band 14 where the
settled table calls for band 8, and the cold start did not lock in 14 µs. The runs of commit b97e159 at each corner
are `make model CORNER=typical` and `signoff sim signoff/menflat.toml model --corner slow` and `--corner fast`. The
slow run's folder was overwritten by the fast one, so its tail figures come from `fit.tail_fit` run by hand at slow on
the same netlists, and its last two columns from the slow run itself:

| Corner | Settled tail (mA), `tail_tau` (µs) | Shift at a share of 0.95, 0.85, 0.55, 0.25 (MHz) | Tail at the first window | `search_offset_mhz` | `cold_start_us` |
|---|---|---|---|---|---|
| typical | 4.253, 2.51 | +20.3, +63.6, +194.5, +199.7 | 0.9998 to 1.0006 | 0.233 | 7.562 |
| slow | 3.744, 3.46 | +17.1, +50.3, +108.5, +69.8 | 0.9863 to 0.9987 | 1.835 | 7.665 |
| fast | 4.825, 1.99 | +19.6, +63.3, +227.8, +321.3 | 1.0010 | 0.407 | 7.549 |

The start run holds the drains at 1.0 V, so its tail differs from the one in oscillation by a few percent (4.25 mA
against about 4.30 mA in `vco_startup` at typical), and the share is taken against the start run's own settled
current. The bench adds the start run (two transients of 16 µs, about 10 CPU-seconds) and the held-tail run (28 ns of
tank, 60 to 100 CPU-seconds) at each corner.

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

Every part runs the pump at trim code 1, the reset value. The fitted model gives these bandwidths with code 1 at the
calibrated lock points of both references and on every band at tune 0.6 V (bench `model` in the clean-clone run of
commit 758f097, extracted bank, the rest schematic):

| Corner | Calibrated bands (155.52, 156.25 MHz) | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|
| typical | 8, 8 | 4.742 to 5.027 | 1.363 |
| slow | 11, 10 | 5.172 to 5.469 | 1.120 |
| fast | 4, 4 | 4.341 to 4.697 | 1.702 |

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

### In the clean-clone run of 6f6add4

These come from the bench `model` in the clean-clone CI run of commit 6f6add4 (run folders
`build/signoff/menflat/spec/model/CORNER`). The bank is extracted from its layout and every other cell is simulated
from its schematic. The fits are from transistors, and the bandwidth, peaking, supply jitter and time-domain figures
from the model. The random jitter and the phase noise are estimates. The bench's wall times include its waits for
core slots on a machine whose calibration deck took 112.6 CPU-seconds, against 60.2 in the run of 758f097 before it.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| vreg, vclk, vclamp (V) | 0.9915, 0.9949, 0.5993 | 0.9860, 0.9906, 0.5963 | 0.9950, 0.9977, 0.6019 |
| Bias and regulator start (ns) | 330, 384 | 446, 572 | 381, 367 |
| Rejection of vreg, vclk at 1 and 50 MHz (dB) | 34.4, 36.2; 35.1, 40.4 | 31.0, 33.9; 34.7, 40.8 | 35.4, 36.7; 35.2, 39.7 |
| R, C1, C2 | 8474 Ω, 27.99 pF, 1.603 pF | 9481 Ω, 30.81 pF, 1.706 pF | 7580 Ω, 25.18 pF, 1.534 pF |
| Pump up at 0.6 V, trim 0 to 3 (µA) | 333.1, 395.6, 478.8, 566.7 | 285.7, 340.3, 410.6, 487.1 | 395.4, 468.7, 569.0, 672.4 |
| Pump recovery after en (ns) | 21.6 | 25.3 | 18.3 |
| Shortest PFD pulse; wide threshold up, dn (ps) | 269; 491, 725 | 383; 546, 786 | 196; 451, 624 |
| fb, tap and fabric delay (ps) | 1298.248, 948.177, 662.855 | 1578.460, 1136.348, 783.547 | 1065.068, 790.695, 561.714 |
| Fabric, feedback path per mV of vclk; 1.2 V rail; vreg (ps/mV) | −0.855, −2.612; −0.088, −0.006; −0.140, −0.139 | −0.985, −3.066; −0.119, −0.007; −0.146, −0.143 | −0.665, −2.007; −0.063, −0.002; −0.122, −0.123 |
| Pushing at the 156.25 MHz lock point (MHz/V) | 25.8 | 50.5 | 8.2 |
| Lock points, 155.52 and 156.25 MHz: band, tune | 8, 0.593 V; 7, 0.490 V | 11, 0.625 V; 10, 0.596 V | 4, 0.613 V; 3, 0.513 V |
| `model.bw_min_mhz` | 4.518 | 5.142 | 4.123 |
| `model.bw_max_mhz` | 4.891 | 5.506 | 4.478 |
| `model.peaking_db` | 1.407 | 1.124 | 1.763 |
| `model.dj_ps` | 1.26 | 1.859 | 0.9225 |
| `model.rj_ps` | 0.5036 | 0.8235 | 0.3719 |
| `model.cold_start_us` | 7.562 | 7.665 | 7.549 |
| `model.search_offset_mhz` | 0.2331 | 1.835 | 0.4071 |
| `model.relock_us` | 1.08 | 1.08 | 0.9646 |
| `model.lor_detect_periods` | 1.521 | 1.517 | 1.514 |
| Free-running L(100 kHz), L(1 MHz), estimate (dBc/Hz) | −61.5, −105.0 | −64.2, −107.5 | −61.1, −103.9 |
| Bench wall, CPU (min) | 39.41, 33.05 | 36.63, 28.90 | 36.24, 30.54 |

The bench's earlier tables, on the earlier cells and before the time cut of section Run order and time, are in the
repository's history.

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

The first table run read code 8 at 0 V 11.7 MHz above the 13-tune decks, and the points after a 0.3 V step were up
to 2.6 MHz off. Every point waited 0.5 ns before its window, while the swing and the frequency take 1 to 2 ns to
settle after a band change or a large tune step. The run now waits 2 ns after a band change and 1 ns after a tune
step over 0.15 V.

The second table run stepped even codes up and odd codes down, so each band change came at a fixed tune. The odd
codes then read Kvco at 0.6 V about 2.5% under the 13-tune decks (band 1 gave 209.1 against 215.5 MHz/V), which set
`model.bw_min_mhz` at 4.97 MHz on band 1. After the 0.4 V fall from 1.2 to 0.8 V the frequency comes back from below
for about 2 ns, so the 0.8 and 0.7 V points still read low. Every code is now taken from 0 V up, as in the decks, and
the bands agree with the decks within 1.1 MHz at every measured point.

The held points of the oscillator's noise took about 3.5 minutes to read, longer than the 16 noise analyses took to
run. `isf.device_densities` looked for the parts of each contribution by comparing every name with every other,
about 6000 names a file on the extracted bank, 3.3 s a file for 64 files. It now looks each cut of a name up in a
set, 0.016 s a file with the same result.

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

## Fault on a model row

`tests/faults/filter_c1_unit.patch` leaves C1 of the loop filter at one `cap_cmim` unit (m=1 in `xschem/lpf.sch`)
where the cell needs four. It is a slip that the symbol's default multiplier invites, and it leaves C1 at about 7 pF
instead of 28 pF. The loop's zero moves up four times and the phase margin falls, so `model.peaking_db` must exceed
the specification's 2.0 dB. The fault `filter_c1_unit` in `signoff/menflat.toml` applies the patch to a copy, runs
`make netlist` and reruns the `peaking` row at every corner.

The patch was applied to a copy of the tree at commit 151935d, and `make netlist` and
`MENFLAT_WORKERS=3 signoff sim signoff/menflat.toml model --corner typical` were run there (run folder
`build/signoff/fault/spec/model/typical` of the copy, bank extracted, other cells from their schematics, model
figures). The filter fit read R 8608 Ω, C1 6.971 pF and C2 1.606 pF, and the row failed:

| Figure | Specification | With the fault | Without it (section Tank table) |
|---|---|---|---|
| `model.peaking_db` | ≤ 2.0 | 4.579 (band 0), row missed | 1.300 |
| `model.bw_min_mhz`, `model.bw_max_mhz` | 3.5 to 6.5 | 5.895, 6.128 | 5.109, 5.381 |
| `model.dj_ps` | ≤ 3.0 | 1.598 | 1.336 |
| `model.rj_ps`, estimate | ≤ 1.5 | 0.555 | 0.4898 |
| `model.cold_start_us`, `model.relock_us` | ≤ 10, ≤ 1.5 | 7.022, 1.093 | 7.137, 0.9646 |
| `model.codes_changed`, `model.lor_detect_periods` | 0, ≤ 2 | 0, 1.519 | 0, 1.519 |

Every other row of the model is still met with the fault, so only the peaking row catches it. The bench took
8.79 minutes of wall time and 21.78 CPU-minutes of simulators. Slow and fast were not run with the fault.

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
| R28, R38 | bench wall and CPU times printed by `menflat/timing.py` | with at most 3 simulators at once the model bench took 10.31, 9.48 and 9.09 minutes at typical, slow and fast, with 22.6 to 23.5 CPU-minutes of simulators, against 38.43 and 40.52 at typical before (section Run order and time) |
