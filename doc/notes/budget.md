# Random-jitter budget

`menflat/budget.py` estimates the random jitter of the fabric clock, integrated from 10 kHz to 40 MHz, for the
specification's random-jitter row (`model.rj_ps`). ngspice has no periodic noise analysis and its devices are silent
in transient, so every figure here is an estimate: device noise comes from `.noise` runs at operating points of the
blocks, the oscillator's own noise from its impulse sensitivity function and its frequency's sensitivity to the tail
current (`menflat/isf.py`), and both go through the linear loop of the model note (section Loop equations) at the
corner's fitted gain.

You run it stand-alone with `make budget CORNER=typical`, which fits what it needs at the corner (regulators, filter,
pump table, PFD reset pulse, the band search on a 0.6 V sweep of every code, tank sweeps of the two calibrated bands,
the divider chain and the pushing), runs the noise decks, prints the estimate and draws
`build/run/budget-CORNER/phase_noise_CORNER.png`, whose title names the commit and the run folder (`make plots`
copies it to `doc/`). The model bench calls the same `budget.estimate` after `dj_ps` on the fits it already has, and
prints `rj_ps` with the breakdown by source and the free-running oscillator's L(100 kHz) and L(1 MHz).

## Sources and their transfers

Every source is turned into a one-sided phase density S(f) in rad²/Hz at the fabric clock (the ÷4 tap, so the
oscillator's density over 16). G is the open loop and H = G/(1+G) the closed loop of the lock case, with its Kvco
and Icp and the fitted R, C1 and C2. N is 32.

| Source | Run | Transfer to the oscillator's phase |
|---|---|---|
| Oscillator (tank, pair, tail, bank) | `isf.oscillator_noise` at the lock band and tune: white/f² + flicker/f³ per group | × 1/\|1+G\|² |
| Oscillator's slow path (`oscillator_slow`) | the same run: df/dI of the tail from a current step, times the tail current's noise from `.noise`, as a table over frequency (oscillator noise note, section Slow path) | × 1/\|1+G\|² |
| Pump | `cp_noise`: `.noise` of the tune current with up and dn both on, tune held at 0.6 V, trim 1 | sampled by the reset pulse (below), then × (2π/Icp)²·N²·\|H\|² |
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
for the PFD's reset pulse of width τ once a reference period, so each pulse delivers the noise current averaged
over τ. Sampled at fref, the density that the loop sees at an offset f is

S_eq(f) = d²·Σ_m S(|f − m·fref|)·sinc²((f − m·fref)·τ), with d = τ·fref,

where S is the one-sided on-state density of `cp_noise`. Noise below fref (the term m = 0) scales by d², and noise
above fref folds down with the sinc² weights. For a density that stays white far beyond 1/τ the sum returns d·S,
the scaling that the budget used before. The pump's white noise falls at its internal poles well below 1/τ
(about 3.7 GHz), so the folded terms give much less than that. The sum runs to 40/τ, and the table's last value
(at 10 GHz) is held beyond its end, which errs high. The unit tests check white noise band-limited to 2.5·fref
(five terms), white noise to 40/τ (d·S within 1%) and 1/f noise below fref (d²·sinc²·S).

An edge source is a node held at its switching point. Its noise voltage density over the node's slew rate (from a
transient with 40 ps input edges through 50 Ω) is a timing-noise density. The edge samples it once a period, so
the part below half the edge rate keeps its spectrum and the part above folds down flat over 0 to half the rate.
The DC point holds the stage at its highest gain for the whole of the noise bandwidth, which makes these
figures upper bounds, the flicker part most of all.

The vreg and vclk densities include the bias cell's vref noise, which reaches both rails through the regulators.
The two are added in power although they share vref, which understates their sum by at most a factor of √2 in
amplitude. The bias cell's noise also reaches the tail current through the oscillator's mirror, which is the
oscillator's slow path. That path counts the tail and bias devices alone, and vreg's noise reaches the frequency
through the pushing in the vreg line only, so neither is counted twice.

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

Every figure here is an estimate from sensitivities and device noise, on the extracted bank with every other cell
from its schematic.

### Model bench at every corner

These come from the bench `model` in the clean-clone CI run of commit 6f6add4 (run folders
`build/signoff/menflat/spec/model/CORNER`), which runs the oscillator's noise once, at the 156.25 MHz lock point, and
uses it for both references. The table gives the worst lock case's sources.

| Source (fs rms, estimate) | Typical | Slow | Fast |
|---|---|---|---|
| Oscillator, ISF terms | 83.5 | 95.4 | 69.7 |
| Oscillator, slow path | 143.1 | 98.1 | 166.8 |
| Pump | 136.3 | 194.5 | 96.3 |
| Filter resistor | 53.6 | 74.1 | 38.4 |
| vreg (ldo_osc and bias) | 23.2 | 51.7 | 6.8 |
| vclk (ldo_clk and bias) | 334.6 | 475.1 | 220.0 |
| Reference and feedback inputs | 56.4, 30.9 | 97.4, 47.8 | 36.5, 24.1 |
| Dividers, every stage, root sum square | 282.1 | 498.8 | 200.3 |
| Fabric path | 92.5 | 356.5 | 66.5 |
| `rj_ps`, worst lock case | 0.5036 | 0.8235 | 0.3719 |
| Worst lock case | 155.52 MHz, band 8 | 155.52 MHz, band 11 | 156.25 MHz, band 3 |
| Free-running L(100 kHz), ISF terms alone and with the slow path (dBc/Hz) | −92.3, −61.5 | −91.1, −64.2 | −94.2, −61.1 |
| Free-running L(1 MHz), the same (dBc/Hz) | −112.6, −105.0 | −111.2, −107.5 | −114.7, −103.9 |

The slow corner stays the worst, at 0.824 ps against the specification's 1.5 ps. There vclk, the dividers and the fabric
path lead.

### Pump line at typical

The on-state density of `cp_noise` at typical is 164 pA/√Hz at 10 kHz, 29.5 at 1 MHz, 26 at 10 and 100 MHz, 13.6 at
1 GHz and 22 at 10 GHz. Its flicker lies below about 1 MHz, a small part of the band that the loop passes (about
5 MHz wide), so the white part sets the line. The split below was computed by hand from that run's `cp_noise` table
and its fitted loop for the 155.52 MHz case (reset pulse of 269 ps, d = 0.042), which gives the bench's figures to
within 0.1 fs:

| Pump line, typical (fs rms, estimate) | Value |
|---|---|
| Scaled by d (before) | 259.9 |
| Sampled, as the budget now takes it | 141.4 |
| Below fref alone (m = 0, d²) | 53.2 |
| Folded from above fref alone | 131.0 |
| Sampled, with the density below 1 MHz held at its 1 MHz value (no flicker) | 139.8 |
| Sampled, with the fold stopped at the table's end (10 GHz) | 137.0 |

At 1 MHz the sampled density is 0.302 of the density scaled by d (0.283 with the fold stopped at 10 GHz).

### Stand-alone budget at typical

`make budget CORNER=typical` at commit b97e159 (run folder `build/run/budget-typical`, extracted bank with the loop
filter and the well junctions on the tank, wire loads on every divider node and the two-section tail filter on PMOS
gates, 18.8 minutes of wall time and 29.6 CPU-minutes beside a tuning run) runs the oscillator's noise at both lock
points. Its worst case is 156.25 MHz (band 8 at tune 0.704 V, Kvco 213.5 MHz/V, Icp 392.0 µA), 506.7 fs, and the
155.52 MHz case gives 504.2 fs. `doc/phase_noise_typical.png` is its plot. All figures are estimates:

| Plan's row | Plan (fs rms) | Estimate, typical (fs rms) | Sources in the estimate |
|---|---|---|---|
| Oscillator, outside the loop bandwidth | 100 | 168.4 | oscillator 84.5, oscillator_slow 145.7 |
| Pump thermal and flicker | 200 | 139.9 | pump |
| Filter resistor | 60 | 55.1 | filter |
| Dividers, PFD and reference path | 150 | 290.7 | reference 56.6, feedback 31.0, cmldiv 34.7, cmldiv_master 31.6, tspc_fabric 58.7, tspc_fabric_dynamic 30.5, tspc_feedback 194.5, tspc_feedback_dynamic 49.5, tspc_feedback_qb 183.0 |
| Bias and LDOs | 100 | 335.8 | vclk 335.3, vreg 18.2 |
| Fabric path | 50 | 92.4 | fabbuf and fabdrv |
| Total, root sum square (limit 1500) | 310 | 506.7 | |

The per-edge jitters behind the edge rows, over 1 kHz to 100 GHz, are:

| Edge | Node taken | Jitter per edge (fs rms) |
|---|---|---|
| Reference input | refb | 80.4 |
| Feedback input | fbb | 43.6 |
| fabdrv | first stage | 52.5 |
| fabbuf | NMOS gate | 250.1 |
| cmldiv slave, master | div2p − div2n, mp − mn | 126.5, 117.9 |
| tspc1 | n2, x, q, xn, qb | 52.5, 50.1, 85.8, 172.7, 158.7 |
| tspc2 | n2, x, xn, qb | 52.5, 49.9, 173.8, 155.3 |
| tspc3 | n2, x, xn, qb | 52.5, 49.9, 173.8, 155.6 |
| tspc4 | n2, x, xn, qb | 52.6, 50.0, 169.5, 125.4 |

The estimate meets the specification's 1.5 ps with room to spare, but four rows exceed the plan's.

- vclk dominates. At 10 kHz both rails carry about 600 nV/√Hz, which is the bias cell's vref flicker through the
  regulators' gain, and the fabric path and the feedback path move by −0.855 and −2.612 ps/mV of vclk (dividers run
  of the same folder). Inside the loop only their difference of 1.76 ps/mV is left, and the plan's 100 fs assumed
  that the two would cancel.
- The feedback-only divider stages give about 270 fs together through N²·|H|², most of it the xn and qb nodes of
  tspc2 to tspc4 at 125 to 174 fs an edge, so wider devices at those nodes could cut the term.
- The oscillator's slow path gives 146 fs, with the tail's df/dI at −95.9 GHz/A on band 8 at the lock tune. The loop
  removes it inside its bandwidth, but its density from about 100 kHz to 3 MHz is not removed. Its sources and the
  tries behind the two-section filter are in the oscillator noise note, section Lowering the slow path.
- The fabric path gives 92 fs, most of it fabbuf's gate at 250 fs an edge.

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
- The budget scaled the pump's whole on-state density by the PFD's duty d, which is right only for noise that stays
  white far beyond 1/τ. The pump's white noise falls well below that, so the line read 260 fs at typical, and its
  cause was given as flicker. The density is now sampled through the reset pulse (section Sources and their
  transfers), and the line is 141.5 fs, most of it white noise folded from above fref.
- The oscillator's estimate missed the tail current's slow path, which an ISF term of the form mean(h·√K) cancels
  (oscillator noise note, section Slow path). It is now its own line, `oscillator_slow`, at 197 fs at typical.
