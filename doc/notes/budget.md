# Random-jitter budget

`menflat/budget.py` estimates the random jitter of the fabric clock, integrated from 10 kHz to 40 MHz, for the
specification's random-jitter row (`model.rj_ps`). ngspice has no periodic noise analysis and its devices are silent
in transient, so every figure here is an estimate: device noise comes from `.noise` runs at operating points of the
blocks, the oscillator's own noise from its impulse sensitivity function (`menflat/isf.py`), and both go through the
linear loop of the model note (section Loop equations) at the corner's fitted gain.

You run it stand-alone with `make budget CORNER=typical`, which fits what it needs at the corner (regulators, filter,
pump table, PFD reset pulse, the band search on a 0.6 V sweep of every code, tank sweeps of the two calibrated bands,
the divider chain and the pushing), runs the noise decks, prints the estimate and draws
`doc/phase_noise_CORNER.png`. The model bench calls the same `budget.estimate` after `dj_ps` on the fits it already
has, and prints `rj_ps` with the breakdown by source.

## Sources and their transfers

Every source is turned into a one-sided phase density S(f) in rad²/Hz at the fabric clock (the ÷4 tap, so the
oscillator's density over 16). G is the open loop and H = G/(1+G) the closed loop of the lock case, with its Kvco
and Icp and the fitted R, C1 and C2. N is 32.

| Source | Run | Transfer to the oscillator's phase |
|---|---|---|
| Oscillator (tank, pair, tail, bank) | `isf.oscillator_noise` at the lock band and tune: white/f² + flicker/f³ per group | × 1/\|1+G\|² |
| Pump | `cp_noise`: `.noise` of the tune current with up and dn both on, tune held at 0.6 V, trim 1 | × d·(2π/Icp)²·N²·\|H\|², with d = pfd_reset·fref |
| Filter resistor | `lpf_noise`: `.noise` on tune with the filter, bank and coil, tune held through a noiseless 1 GΩ | × (Kvco/f)²/\|1+G\|² |
| ldo_osc and bias on vreg | `ldo_noise_vreg`: `.noise` on vreg with bias, both regulators and their loads | × (pushing/f)²/\|1+G\|² |
| ldo_clk and bias on vclk | `ldo_noise_vclk`: the same deck on vclk | fabric timing × \|S_fab,vclk − H·S_fb,vclk\|² |
| Reference input of the PFD | `pfd_noise_ref`: `.noise` on the first inverter (refb) with ref at its switching point, over the slew at refb | × N²·\|H\|² |
| Feedback input of the PFD | `pfd_noise_fb`: the same on fbb | × N²·\|H\|² |
| Fabric path | `fabbuf_noise` on fabbuf's NMOS gate with the divider's outputs held, and `fabdrv_noise` on fabdrv's first stage, each over its slew | added at the fabric clock |
| CML divider, slave (`cmldiv`) and master (`cmldiv_master`) | `cmldiv_noise`: `.noise` across each latch's outputs with that latch transparent at its crossing and the other held, over the slew of its rising pair | added at the fabric clock |
| tspc1 to fabdrv (`tspc_fabric`, `tspc_fabric_dynamic`) | `tspc1_noise`: `.noise` on q, and on n2 and x, each with the node ahead held (section Divider stages) | added at the fabric clock |
| Feedback divider (`tspc_feedback`, `tspc_feedback_dynamic`, `tspc_feedback_qb`) | `tspc1_noise` to `tspc4_noise`: xn of tspc2 to tspc4, their n2 and x, and the qb inverters of all four with tspc1's xn, added in power within each source | × N²·\|H\|² |

The pump's noise is cyclostationary. The switches pass the source and sink noise to tune only while both are on,
for the PFD's reset pulse once a reference period, so the on-state density is scaled by that duty.

An edge source is a node held at its switching point. Its noise voltage density over the node's slew rate (from a
transient with 40 ps input edges through 50 Ω) is a timing-noise density. The edge samples it once a period, so
the part below half the edge rate keeps its spectrum and the part above folds down flat over 0 to half the rate.
The DC point holds the stage at its highest gain for the whole of the noise bandwidth, which makes these
figures upper bounds, the flicker part most of all.

The vreg and vclk densities include the bias cell's vref noise, which reaches both rails through the regulators.
The two are added in power although they share vref, which understates their sum by at most a factor of √2 in
amplitude.

The jitter of a source is sqrt(∫S df)/(2π·f_fabric) over 10 kHz to 40 MHz, and the total is the root sum square
over sources. `rj_ps` is the worse of the two lock cases (155.52 and 156.25 MHz, each band at its lock tune).

## Divider stages

The TSPC stages and the CML divider are dynamic or latched, so each stage is taken with the node ahead of it held,
which leaves the stage at a static switching point. ngspice joins a top-level node named `xt.x` to the internal node
x of instance `xt`, and the deck ties such a node to a DC source through a noiseless resistor of 1 mΩ while its
stage is taken and 1 TΩ otherwise. One deck a cell runs every stage's `.noise` in turn and one transient with
every hold open, which gives all the slews.

A TSPC deck clocks its cell through 50 Ω with 40 ps edges at the cell's own rate in the chain and loads it as in
the chain:

| Cell | Rate of its clock | Load |
|---|---|---|
| tspc1 | 2.5 GHz | fabdrv with its 200 fF on q, the next stage on qb |
| tspc2 | 1.25 GHz | the next stage on qb |
| tspc3 | 625 MHz | the next stage on qb |
| tspc4 | 312.5 MHz | tspc5 on q, the PFD and 5 fF on qb |

The edge that counts is the one on which x rises. The rising clock discharges n2 through the clocked stack, n2
turns on the PMOS that lifts x, and the inverters behind x give the falling q, the falling xn and then the rising
qb that clocks the next stage. The falling q of tspc1 becomes the rising clk_fab through fabdrv's three inverting
stages. Each stage on that edge is taken as follows:

| Node taken | Node held | Clock during the noise | Swept to the switching point | Edge | Cells |
|---|---|---|---|---|---|
| n2 | x, at 0 V | at the switching point | clock | falling | all |
| x | n2 | high | n2 | rising | all |
| q | x | low | x | falling | tspc1 |
| xn | x | low | x | falling | all |
| qb | xn | low | xn | rising | all |

With x held low, n1 is high and the clocked stage that drives n2 is an inverter from the clock. With the clock high,
the stage that drives x is an inverter from n2. In every row the swept level is the one that puts the taken node at
half of vclk. The deck fails unless every switching point lies inside the supply and q (tspc1) or xn (the others)
shows twice the period of its clock in the transient.

The CML deck runs the divider from the oscillator's sine through 100 Ω on each side, with fabbuf and tspc1 as its
load. A transient with the holds open comes first and gives the slews of the master's rising pair (mp − mn) and of
the slave's (div2p − div2n, the edge that becomes the rising div2), and the middle of each latch's swing. For the
slave the clock is held with inn 0.3 V above vreg and inp 0.3 V below it. That lifts the slave's latch tail and
cuts its cross-coupled pair off (its gates sat 0.31 V above its sources in a hand run of the deck at vreg 1.0 V), so
the slave tracks through its data pair, and the master's two outputs are held together at the middle of their
swing. The master is taken with the clock reversed and the slave's outputs held. Either latch is then a
differential pair at its crossing, and the noise is taken across its outputs. At a balanced clock instead, both
latches' cross-coupled pairs would be on at their balanced point, where a regenerative pair can have a loop gain
above one and its small-signal noise means nothing. The deck fails unless the output period is 0.4 ns and both
middle levels lie within 0.6 V below vreg.

The master's pair switches while the slave holds, and the slave passes on only what is left of the master's timing
error when it opens, so counting that error in full errs high.

The fabbuf deck runs the divider from a balanced clock and holds div2p and div2n at their DC level through
noiseless 1 mΩ resistors for the noise, so fabbuf's NMOS gate carries fabbuf's own noise alone. The holds are open
for its transient.

The budget groups the edges by where they land:

| Source | Edges | Where it lands |
|---|---|---|
| `cmldiv` | slave latch | fabric clock |
| `cmldiv_master` | master latch | fabric clock |
| `tspc_fabric` | q of tspc1 | fabric clock |
| `tspc_fabric_dynamic` | n2 and x of tspc1 | fabric clock |
| `tspc_feedback` | xn of tspc2 to tspc4 | fb, through N²·\|H\|² |
| `tspc_feedback_dynamic` | n2 and x of tspc2 to tspc4 | fb, through N²·\|H\|² |
| `tspc_feedback_qb` | xn and qb of tspc1, qb of tspc2 to tspc4 | fb, through N²·\|H\|² |

The CML divider and tspc1 up to x are ahead of fabdrv, so their timing noise is added at the fabric clock and
sampled at its rate. They are also ahead of the feedback divider, and the loop takes out part of a delay that is
common to both paths, so adding them in full errs high inside the loop bandwidth. Exactly one edge of each
feedback-only stage reaches fb in a reference period, so their timing noise is added in power and goes through
N²·|H|² as the PFD's feedback input does.

## Results

These come from `make budget CORNER=typical` with MENFLAT_WORKERS=1 (run folder `build/run/budget-typical`, 27.3
minutes with one ngspice process, schematic netlists with the schematic bank, oscillator noise from
`menflat/isf.py` at both lock points), with the budget of commit 5f6130c. Every figure is an estimate. The two lock
cases are 0.1 fs apart: 570.9 fs at 156.25 MHz (band 11 at tune 0.610 V, Kvco 252.6 MHz/V, Icp 395.4 µA) and
570.8 fs at 155.52 MHz (band 12 at 0.664 V). The table gives the 156.25 MHz case.

| Plan's row | Plan (fs rms) | Estimate, typical (fs rms) | Sources in the estimate |
|---|---|---|---|
| Oscillator, outside the loop bandwidth | 100 | 69.0 | oscillator |
| Pump thermal and flicker | 200 | 271.0 | pump |
| Filter resistor | 60 | 60.0 | filter |
| Dividers, PFD and reference path | 150 | 356.6 | reference 57.4, feedback 31.4, cmldiv 34.1, cmldiv_master 30.3, tspc_fabric 90.7, tspc_fabric_dynamic 132.1, tspc_feedback 173.0, tspc_feedback_dynamic 200.2, tspc_feedback_qb 158.6 |
| Bias and LDOs | 100 | 332.1 | vclk 331.2, vreg 24.9 |
| Fabric path | 50 | 81.5 | fabbuf and fabdrv |
| Total, root sum square (limit 1500) | 310 | 570.9 | |

The new divider terms and the mended fabbuf deck change the estimate as follows. The column without the new terms
takes `cmldiv_master`, `tspc_fabric_dynamic`, `tspc_feedback_dynamic` and `tspc_feedback_qb` out of the same run's
sum of variances, so it differs from the earlier budget through the fabbuf deck alone. The earlier budget's figures
come from `MENFLAT_CORNER=typical python3 -m menflat.budget --out build/run/budget-typical-base --workers 1` at
commit b7ad7b4 (27.2 minutes, schematic netlists, worst case 155.52 MHz), which gave the same 497.4 fs as the
previous runs of that budget.

| Estimate, typical (fs rms) | Earlier budget | Without the new terms | With them |
|---|---|---|---|
| Fabric path (fabbuf and fabdrv) | 107.5 | 81.5 | 81.5 |
| Dividers, PFD and reference path | 208.5 | 208.8 | 356.6 |
| Total, worst lock case | 497.4 | 492.3 | 570.9 |

The per-edge jitters behind the edge rows, over 1 kHz to 100 GHz, are:

| Edge | Node taken | Held level or switching point (V) | Slew (V/ns) | Jitter per edge (fs rms) |
|---|---|---|---|---|
| Reference input | refb | ref at 0.618 | 24.7 | 80.4 |
| Feedback input | fbb | fb at 0.539 | 46.8 | 43.6 |
| fabdrv | first stage | input at 0.508 | 14.0 | 52.5 |
| fabbuf | NMOS gate | divider outputs at 0.864 | 3.2 | 212.5 |
| cmldiv slave | div2p − div2n | master at 0.841 | 4.9 | 124.4 |
| cmldiv master | mp − mn | slave at 0.841 | 6.4 | 113.4 |
| tspc1 | n2, x, q | clock 0.500, n2 0.500, x 0.508 | 31.7, 13.1, 11.6 | 81.2, 160.1, 121.1 |
| tspc1, feedback side | xn, qb | x 0.514, xn 0.508 | 13.8, 15.0 | 153.4, 105.3 |
| tspc2 | n2, x, xn, qb | clock 0.500, n2 0.500, x 0.514, xn 0.508 | 31.6, 13.3, 13.7, 15.5 | 81.4, 154.0, 154.1, 102.1 |
| tspc3 | n2, x, xn, qb | as tspc2 | 31.6, 13.3, 13.7, 15.5 | 81.4, 154.0, 154.1, 102.2 |
| tspc4 | n2, x, xn, qb | as tspc2 | 31.6, 13.2, 13.6, 18.4 | 81.4, 158.7, 153.2, 118.4 |

The estimate meets the specification's 1.5 ps with room to spare, but four rows exceed the plan's.

- vclk dominates. At 10 kHz both rails carry about 600 nV/√Hz, which is the bias cell's vref flicker through the
  regulators' gain, and the fabric path and the feedback path move by −0.94 and −2.49 ps/mV of vclk (dividers run
  of the same folder). Inside the loop only their difference of 1.55 ps/mV is left, and the plan's 100 fs assumed
  that the two would cancel. Filtering vref, or matching the two paths' sensitivity to vclk, would cut this row.
- The dividers' row is now the second largest. The feedback-only stages give 308 fs together through N²·|H|²
  (`tspc_feedback`, `tspc_feedback_dynamic` and `tspc_feedback_qb`). In every cell x and xn are the noisiest nodes,
  at about 155 fs an edge each. Stage 3, which drives x, has 4/0.13 µm PMOS and 3/0.13 µm NMOS, and the xn
  inverter (2/1 µm) is the cell's smallest, so wider devices at either node could cut the term. tspc1's n2 and x
  add 132 fs at the fabric clock.
- The pump's 271 fs comes mostly from its flicker (164 pA/√Hz at 10 kHz against 26 pA/√Hz at 1 MHz, both on)
  at the PFD's reset duty of 4.2% (a reset pulse of 269 ps from the pfd run of the same folder, times fref).
- The fabric path falls from 107.5 to 81.5 fs because fabbuf's gate no longer carries the divider's noise. The
  fabbuf edge is 212.5 fs against 356.7 fs before.

`doc/phase_noise_typical.png` shows L(f) at the fabric clock by source. It was drawn by the run above.

The model bench (`menflat/model.py`) prints the same lines after `dj_ps`. To stay near 10 minutes it runs the
oscillator's noise once, at the 156.25 MHz lock point, and uses it for both cases. Each oscillator run takes 8.5 to
9.7 minutes, and the edge decks run one after another on one process. The divider decks added about 9 s of CPU
time. Each deck of the two typical run folders was rerun alone with ngspice, one at a time, for these figures:

| Deck | CPU time, earlier budget (s) | CPU time, this budget (s) | Noise runs in the deck |
|---|---|---|---|
| `fabbuf_noise` | 6.0 | 5.2 | 1 |
| `cmldiv_noise` | 5.8 | 5.3 | 2 |
| `tspc1_noise` | 2.6 | 4.0 | 5 |
| `tspc2_noise` | 2.4 | 3.3 | 4 |
| `tspc3_noise` | 3.7 | 4.8 | 4 |
| `tspc4_noise` | 20.4 | 27.4 | 4 |
| Total | 40.9 | 50.0 | |

Every TSPC deck runs one transient for all its nodes, so a new node costs one DC sweep and one `.noise` run. That
is 0.3 to 0.4 s in tspc1 to tspc3 and about 2.3 s in tspc4, whose deck holds the PFD.

### Slow and fast

At slow the estimate with every divider stage is 816.4 fs, from `MENFLAT_CORNER=slow python3 -m menflat.budget
--out build/run/budget-slow --workers 1 --shared-oscillator` (17.3 minutes and 15.3 CPU-minutes with one ngspice
process, schematic netlists with the schematic bank, budget of commit 2377fac). The oscillator's noise was run
once, at the 156.25 MHz lock point. The worst case is 155.52 MHz, band 13 at tune 0.596 V, and the 156.25 MHz case
(band 12) gives 812.6 fs. The earlier budget's column is the run of commit 23aa289 with
`--out build/run/budget-slow-dividers --workers 2` and otherwise the same command. Every figure is an estimate:

| Source (fs rms, estimate) | Earlier budget | This budget | Jitter per edge, this budget (fs rms) |
|---|---|---|---|
| Fabric path (fabbuf and fabdrv) | 195.9 | 151.6 | fabbuf 417.4, fabdrv 76.4 |
| cmldiv (slave) | 65.5 | 65.5 | 239.7 |
| cmldiv_master | | 62.8 | 234.6 |
| tspc_fabric (tspc1 q) | 128.5 | 128.5 | 173.4 |
| tspc_fabric_dynamic (tspc1 n2 and x) | | 192.0 | 114.0, 233.2 |
| tspc_feedback (xn of tspc2 to tspc4) | 252.6 | 252.6 | 226.1, 226.1, 224.6 |
| tspc_feedback_dynamic (n2 and x of tspc2 to tspc4) | | 292.1 | 114.6 and 224.8, 114.6 and 224.8, 114.7 and 230.6 |
| tspc_feedback_qb (tspc1 xn and qb, qb of tspc2 to tspc4) | | 225.3 | 218.3, 149.1, 149.3, 149.4, 158.4 |
| Dividers, PFD and reference row | 311.0 | 523.1 (plan 150) | |
| Total, worst lock case | 710.7 | 816.4 | |

Without the four new sources the same run gives 699.7 fs, which differs from the earlier 710.7 fs through the
fabbuf deck alone. Its other sources match the slow column below to the figure shown. The fast corner and the
extracted bank have not been run with the new divider terms, and the rest of this section and the next predate
them.

These come from `python3 -m menflat.budget --out build/run/budget-CORNER --workers 1 --shared-oscillator` at each
corner (the stand-alone budget with one ngspice process and the oscillator's noise run once, at the 156.25 MHz lock
point, schematic netlists with the schematic bank, budget of commit c4e2898), 19.9 minutes at slow and 20.4 at fast, the two side by side.

| Source (fs rms, estimate) | Typical | Slow | Fast |
|---|---|---|---|
| Oscillator | 70.3 | 78.1 | 60.8 |
| Pump | 271.3 | 364.2 | 206.7 |
| Filter resistor | 60.0 | 79.5 | 46.9 |
| vreg (ldo_osc and bias) | 25.3 | 13.6 | 45.4 |
| vclk (ldo_clk and bias) | 331.0 | 474.1 | 220.7 |
| Reference input | 57.3 | 98.8 | 37.3 |
| Feedback input | 31.3 | 48.4 | 24.7 |
| Fabric path | 107.5 | 195.9 | 83.3 |
| Total, worst lock case | 456.3 | 648.5 | 329.1 |
| Worst lock case | 155.52 MHz, band 12 | 155.52 MHz, band 13 | 155.52 MHz, band 9 |

The slow corner is the worst, at 0.65 ps against the specification's 1.5 ps. The vclk paths there move by −1.10
(fabric) and −2.96 ps/mV (feedback), and fabbuf's gate gives 661 fs an edge.

## Results on the extracted bank

The model bench runs the same estimate at every corner on the extracted bank, with the oscillator's noise taken once
at the 156.25 MHz lock point and used for both references. In the clean-clone CI run of commit 46da861
(`bash .ci/run`, run folders `build/signoff/menflat/spec/model/CORNER`) it printed, all figures estimates:

| Source (fs rms, estimate) | Typical | Slow | Fast |
|---|---|---|---|
| Oscillator | 73.3 | 85.8 | 63.6 |
| Pump | 259.8 | 352.0 | 195.9 |
| Filter resistor | 56.2 | 75.5 | 42.7 |
| vreg (ldo_osc and bias) | 23.6 | 5.2 | 39.1 |
| vclk (ldo_clk and bias) | 330.3 | 473.1 | 220.0 |
| Reference input | 56.8 | 97.8 | 36.9 |
| Feedback input | 31.1 | 48.0 | 24.4 |
| Fabric path | 107.5 | 195.6 | 83.3 |
| `rj_ps`, worst lock case | 0.449 | 0.641 | 0.321 |
| Worst lock case | 155.52 MHz, band 9 | 156.25 MHz, band 11 | 155.52 MHz, band 5 |

The two references differ by under 1 fs at every corner. The model bench took 86 to 88 minutes a corner in that
run, about 20 minutes more than without the estimate, most of it the oscillator's kick and held-point runs.

## What is not covered

Every stage on the TSPC cells' active edge and both CML latches are counted (section Divider stages). Stage 1 of
each TSPC cell (n1) is left out, because it settles half a clock period before the edge that it enables. The
regenerative part of each CML latch's transition, which begins while the clock is still switching, is left out too.
fabbuf is taken at its NMOS gate only, and fabdrv at its first stage only, because at the DC point stages in series
would multiply one another's noise. The reference clock's own phase noise is outside the IP and is not counted.

## Failures met

- The first fabbuf deck measured its slew over 1.0 to 1.4 ns, before the CML divider had started from its DC state,
  so the largest slope sat on the window's edge (3.3 V/ns at 1.399 ns). The window was moved to 2.6 to 3.4 ns.
- Taken on fabbuf's inverter output, the estimate gave 1.17 ps an edge. At 2.5 GHz that node is nearly a sine
  (5.3 V/ns), and its DC gain multiplies the gate noise far more than the edge does, so the figure was a gross
  overstatement. The noise is now taken at the NMOS gate, where the CML edge arrives.
- Half of the noise power at the PFD and fabdrv switching points lies below about 1.5 MHz (flicker through the DC
  gain). Spread as white edge jitter over half the edge rate, it would have moved mostly out of the band, so the
  timing noise keeps its spectrum below half the edge rate and only what lies above is folded.
- In the first TSPC deck for tspc1 the noise was taken at `xtspc1.q`. q is a port of the cell, so that internal
  name does not exist, and the DC sweep's `meas` returned a switching point of 0 V before the run stopped on the
  missing vector. The node is now the top-level net on q, and a switching point outside the supply fails the run.
- With the clock balanced and the divider's outputs free, the fabbuf deck's NMOS gate carried the CML divider's
  noise through fabbuf's input pair, from both latches at their regenerative balanced point, and that noise was
  counted again in the cmldiv term. The gate gave 356.7 fs an edge at typical. The deck now holds div2p and div2n
  at their DC level for the noise, and the gate gives 212.5 fs.
