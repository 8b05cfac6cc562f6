# Oscillator phase noise

The free-running phase noise of the oscillator is estimated by `menflat/isf.py` from two paths. The impulse sensitivity function (ISF) of the running tank, weighted with the device noise at points of its cycle, gives the fast path. The frequency's sensitivity to the tail current (df/dI, from a current step in a transient), times the tail current's own slow noise, gives the slow path. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure below is an estimate from sensitivities and device noise and not a simulated spectrum. The result feeds the random-jitter budget as one density for each noise source group,

S_phi(f) = white / f² + flicker / f³ + S_f,slow(f) / f² (rad²/Hz, one-sided), with L(f) = S_phi(f) / 2,

where the slow terms are tables over frequency, because the tail mirror's filter shapes them.

You run it by hand on the extracted bank with `MENFLAT_CORNER=typical MENFLAT_BANK=build/extracted/bank.spice python3 -m menflat.isf --code 8 --tune 0.6 --out build/run/isf-typical` after `make extracted`. The model bench runs it once a corner, at the 156.25 MHz lock point, for the random-jitter estimate (budget note), and prints the free-running L(100 kHz) and L(1 MHz) with and without the slow path beside `rj_ps`. From Python, `oscillator_noise(folder, code, tune, workers=2)` returns a dict with `carrier_hz`, `sources` ({group: (white, flicker)}), `slow` ({group: (frequency, S_phi)}), `tail_hz_per_a` (with `tail_hz_per_a_falling` and `tail_hz_per_a_rising` for each sign of the step), `isf_rms`, `isf_dc` and `qmax_c`, and also `outside` (groups kept out of the total), `tail_noise`, `swing_v`, `isf_linearity`, `isf_settling`, `isf_fit_residual`, `leeson_dbc` and `wall_s`. It runs at the corner that `spice.corner()` names and on the netlists of `spice.netlist_lines()`.

## Method

### ISF

The deck is the oscillator as in the model's tank fit: both regulators, the bias cell, the band code and tune through 100 Ω, the coil, the bank and the first divider with its buffer, with rshunt at 1 GΩ. A short run (8 ns) gives the period and the swing. Two transients then run side by side with trap at 50 steps a cycle (4 ps, the tank deck's step; 100 steps moved Gamma_rms by 0.27%, model note, section Oscillator noise at 20 kicks). One receives 20 charge kicks into outp, and its twin has the same current source with zero charge, so both runs see the same breakpoints. Each kick is a trapezoid (1 ps ramps, 1 ps flat) of 0.4% of qmax. The kicks are about ten cycles apart and step the phase by 13/20 of a cycle each time, so 20 kicks cover the cycle at even spacing.

qmax is the charge swing of one tank node, C·V, with C = 2/(ω0²·1 nH) (each node's share of the differential capacitance that resonates with the 1 nH coil) and V the single-ended peak swing. A charge into one node moves the differential voltage by only half of what qmax implies, so the ISF of one node of an ideal sinusoidal differential tank peaks at 0.5 with an rms of 0.35. The value of qmax cancels in the noise, which depends only on the shift per coulomb.

Each kick's phase shift is read from the zero crossings (rising and falling) of outp − outn in the kicked run against the twin. The delay is averaged over the last six crossings before the kick and the last six before the next kick. Gamma is 2π times the shift in cycles, times qmax over the kick's charge. A Fourier series up to the sixth harmonic is fitted to the 20 values, which gives Gamma_rms and Gamma_dc. A third run repeats the first four kicks at twice the charge, and the largest change of Gamma, over the largest Gamma, is reported as the linearity. The drift of the phase over the last six crossings before each next kick, over the largest shift, is reported as the settling.

By the symmetry of the circuit the ISF of outn is that of outp half a cycle later, h_n(x) = h_p(x + π), where h = Gamma/qmax.

### Device noise

The tank nodes are held by voltage sources at 16 points of one cycle of the twin run, in four decks of four points that run side by side, and `.noise` (without KLU) gives every device's share of the current into the two hold sources. Two H sources form the differential current (i_p − i_n)/2 and the common-mode current (i_p + i_n)/2, and each is analysed in one sweep from the carrier over 10⁷ up to the carrier, a point a decade. The sweep's two lowest points (about 500 Hz and 5 kHz) give the flicker coefficient K of S(f) = W + K/f, and the carrier gives the white density. Each `.noise` analysis solves its own operating point, which costs far more than the points on its sweep, so one sweep a point and output takes half the time of a flicker sweep and a carrier point (sign-off time note). Before commit fe56bb2 the flicker came from 1 and 10 kHz. The coil is left out of these held points, because it would short two nodes held at different levels. Its resistance is linear and stationary, so its noise comes from one more deck in which both tank nodes are held at vreg.

The two frequencies for flicker lie below the corner of the tail mirror's gate filter (64 kHz at typical, `vco_startup`). The noise of the bias cell, the diode and the filter resistors reaches the tail only below that corner, so the flicker term overstates their share at larger offsets.

### Combination

The excess phase is φ(t) = ∫ (h_d i_d + h_c i_c) dτ, with h_d = h_p − h_n, h_c = h_p + h_n and i_d, i_c as above, which the symmetry of the circuit leaves uncorrelated. For a white source with a density that changes over the cycle (cyclostationary), the one-sided phase density is

S_phi(f) = [mean(h_d²·S_d) + mean(h_c²·S_c)] / (2πf)²,

with the means over the 16 held points. For a stationary source on one node this is Gamma_rms²·(i_n²/Δf) / (qmax²·(2πf)²), which is twice the L(f) of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC, 1998, with L = Gamma_rms²·(i_n²/Δf) / (2·qmax²·Δω²)). A flicker current modulated by the cycle reaches the phase through the mean of h times its modulation, mean(h_d·√K_d)² + mean(h_c·√K_c)², over (2π)². For a stationary source that is Gamma_dc. A density carries no sign, so a modulation that keeps one sign over the cycle is assumed. That does not hold for the tail, whose current reaches the tank through the pair with a sign that changes every half cycle, so its flicker term cancels here and the slow path below carries it. The white density at the carrier stands for the noise at every harmonic of the carrier.

### Slow path

The tail current sets the swing, and the swing moves the frequency through the varactors, the mechanism of the oscillator's pushing (vco note, section Pushing). A slow source that moves the tail current therefore moves the frequency by

S_f(f) = (df/dI)²·S_I(f), with S_phi(f) = S_f(f) / f² and L(f) = S_f(f) / (2f²).

df/dI is measured in the same run that gives the period and the swing. After its first 8 ns, a current source into the tail node (`xvco.tail`, the drain of M3) steps to +40 µA, about 1% of the tail, and 4.6 ns later to −40 µA for 4.6 ns more, with 100 ps ramps. The frequency over the last 2 ns of each step is compared with the 2 ns before the first. Current into the tail node is taken from the pair, so the first step lowers the tail current and the second raises it, and each gives a slope. The step goes in below the mirror filter, because at `ibias` the filter, which takes about 3 µs to bring the tail to half its current, would need a run of microseconds. The estimate fails if the two slopes differ by more than 25% of the larger (with 20 kHz of reading error allowed), if the frequency in the two halves of a stepped window differs by more than a tenth of the step (or 20 kHz where the step is under 200 kHz), or if the tail node moves by 0.1 V or more (a step that found no tail node). At typical the frequency settles with a time constant of about 0.5 ns after each step, and to within 0.3% of its final shift 2.5 ns after it.

S_I(f) comes from the coil deck, whose tank nodes are both held at vreg. `.noise` sweeps the common-mode current (i_p + i_n)/2 from 1 kHz to 100 MHz at 10 points a decade. Below the carrier the tail current leaves through the pair alone, so it is twice that current. The devices of the tail group (M3, M4, R1 to R4, MC1 and MC2) and of the bias cell count, and each group is a slow term of its own. The regulators also move the frequency through vreg, but that path is the budget's vreg line (pushing times vreg's noise), so it stays out of the oscillator's terms. The white term at the carrier and the slow term cover different parts of the tail's spectrum, so they are added.

As a sanity check, Leeson's formula with a noise factor of 1 is given for the coil's Q at the corner (coil_q, 10 to 12) and the power in its loss, P = V_d²/(2·Q·ω0·L) with V_d the differential peak. The tests check that a resistor across an ideal tank gives Leeson's figure exactly.

### Source groups

| Group | Devices | In the ISF total | Slow path |
|---|---|---|---|
| tank | coil series resistors | yes | no |
| pair | vco M1, M2 | yes | no |
| tail | vco M3, M4, R1 to R4, MC1, MC2 | yes | yes |
| bank | every device of the bank | yes | no |
| divider | cmldiv and fabbuf | yes | no |
| bias | the bias cell, through the tail mirror | yes | yes |
| regulator | ldo_osc, ldo_clk | no, reported apart | no, the budget's vreg line |
| bench | tune and band drive resistors, the pump's bias load | no, reported apart | no |

The regulators are kept apart because a held tank node shorts the path by which supply noise reaches the phase (pushing), which the budget's vreg line and the supply-jitter budget cover. The tune and band drive resistors stand in for the loop filter and the logic, whose noise belongs to their own budgets.

## Results

All figures are estimates from sensitivities and device noise, on the extracted bank (bank note) with every other cell from its schematic.

### Typical, extracted bank, two-section filter

`make isf CORNER=typical` (band code 11 at tune 0.6 V, run folder `build/run/isf-typical`) ran at commit 88de053 with the single-section filter and at commit e0f6f04 with the two-section filter and the degenerated mirror (vco note). Each took about 2.5 minutes of wall time and 4 to 5 CPU-minutes.

| Figure | Single section, 88de053 | Two sections, e0f6f04 |
|---|---|---|
| Carrier | 4.8981 GHz | 4.9001 GHz |
| Swing, single-ended peak | 0.435 V | 0.433 V |
| Gamma_rms | 0.625 | 0.627 |
| df/dI of the tail, mean (tail lower, higher) | −85.6 (−86.3, −84.9) GHz/A | −87.1 (−87.7, −86.5) GHz/A |
| Tail current noise at 10 kHz, 100 kHz, 1 MHz | 5.69, 1.58, 0.148 nA/√Hz | 5.17, 1.32, 0.081 nA/√Hz |
| Tail group, white | 4.54 rad²·Hz | 5.57 rad²·Hz |
| L(100 kHz), ISF terms and with the slow path | −92.6, −60.4 dBc/Hz | −92.0, −61.8 dBc/Hz |
| L(1 MHz), the same | −113.3, −100.7 dBc/Hz | −112.8, −105.2 dBc/Hz |
| L(10 MHz), the same | −133.4, −130.9 dBc/Hz | −132.9, −131.9 dBc/Hz |
| Slow path alone, bias and tail, L(1 MHz) | −103.5, −104.5 dBc/Hz | −109.5, −108.6 dBc/Hz |

The slow path falls by 4.5 dB at 1 MHz. The tail group's white term rises by 23%, because R3 adds its own thermal noise at the carrier's harmonics, so the ISF terms at 1 MHz rise by 0.5 dB. At 100 kHz the largest sources are still those of the bias cell (MM, MB, M4 and M3 at 0.69, 0.39, 0.38 and 0.37 nA/√Hz).

The random-jitter estimate of `make budget CORNER=typical` at commit e0f6f04 (run folder `build/run/budget-typical`, 8.3 minutes of wall time and 12.5 CPU-minutes) is compared below with that of `make plots` at commit ebba5fa, before the second filter section, with `make budget CORNER=typical` at commit 758f097, after the divider wire loads and the single noise sweep a held point, and at commit b97e159, with the filter's capacitors on PMOS gates and its bypass (budget note, section Stand-alone budget at typical). All take the worst lock case, 156.25 MHz on band 8.

| Figure (estimate) | ebba5fa | e0f6f04 | 758f097 | b97e159 |
|---|---|---|---|---|
| `rj_ps` | 0.5511 | 0.5246 | 0.5070 | 0.5067 |
| oscillator, ISF terms | 80.0 fs | 85.2 fs | 85.0 fs | 84.5 fs |
| oscillator_slow | 226.4 fs | 146.9 fs | 146.8 fs | 145.7 fs |
| Plan's oscillator row (plan 100 fs) | 240.1 fs | 169.8 fs | 169.7 fs | 168.4 fs |
| Free-running L(100 kHz), with the slow path | −59.5 dBc/Hz | −60.9 dBc/Hz | −61.0 dBc/Hz | −60.9 dBc/Hz |
| Free-running L(1 MHz), with the slow path | −99.8 dBc/Hz | −104.4 dBc/Hz | −104.4 dBc/Hz | −104.5 dBc/Hz |
| df/dI of the tail at the lock point | −94.7 GHz/A | −96.1 GHz/A | −96.0 GHz/A | −95.9 GHz/A |

At typical the PMOS gates hold the filter's capacitance, so the slow path stays where it was. Their capacitance follows the gate voltage, so the filter's corner moves over the corners more than it did: 43 kHz at slow and 85 kHz at fast against 59 and 68 kHz with the NMOS gates (vco note). In the model bench of the clean-clone CI of commit 6f6add4 the slow path behind the loop is 143.1, 98.1 and 166.8 fs at typical, slow and fast, against 153.6, 123.7 and 148.6 fs in that of 758f097 (budget note), and `rj_ps` is 0.5036, 0.8235 and 0.3719 ps (estimates). The switches that short the filter are open in lock, and their devices are in the tail group of the estimate above.

The single sweep a held point left the estimate as it was. The model bench at typical printed the ISF terms at
100 kHz at −91.9 dBc/Hz in both, L(100 kHz) −60.9 and −61.0 dBc/Hz and `rj_ps` 0.5074 and 0.5073 in the clean-clone
runs of commits b3eb98b and dca32ef, before and after it.

### Typical, extracted bank, single-section filter

These figures are for the circuit before the two-section filter, at tune 0.6 V on band 8, the band nearest 5.0 GHz on the extracted bank.

Run: the command at the top of this note, run folder `build/run/isf-typical`, commit 16ff6cb, wall time 879 s on the shared machine at a load average near 8.

| Figure | Value |
|---|---|
| Carrier | 5.0055 GHz |
| Swing, single-ended peak | 0.445 V |
| qmax | 0.899 pC |
| Kick | 3.60 fC (0.4% of qmax) |
| Kicks used | 20 of 20 |
| Gamma_rms | 0.607 |
| Gamma_dc | −0.0022 |
| Linearity (twice the kick, 4 kicks) | 0.20% |
| Settling (phase drift before the next kick, over the largest shift) | 2.5% |
| Fit residual (rms, over Gamma_rms) | 1.2% |
| df/dI of the tail, mean of both signs | −76.4 GHz/A |
| df/dI with the tail 40 µA lower, and 40 µA higher | −77.0, −75.7 GHz/A |
| Tail current noise at 10 kHz, 100 kHz, 1 MHz | 5.69, 1.58, 0.178 nA/√Hz |

| Group | white (rad²·Hz) | flicker (rad²·Hz²) | L at 1 MHz alone, ISF terms (dBc/Hz) |
|---|---|---|---|
| tail | 4.45 | 7.98e3 | −116.5 |
| tank | 2.19 | 1.8e-9 | −119.6 |
| pair | 1.65 | 311 | −120.8 |
| bank | 0.536 | 0 | −125.7 |
| divider | 8.63e-3 | 2.2e-16 | −143.6 |
| bias | 2.98e-4 | 3.28e4 | −137.8 |
| regulator (apart) | 4.0e-8 | 0 | −197.0 |
| bench (apart) | 0.299 | 0 | −128.3 |

| Slow path | L at 100 kHz alone (dBc/Hz) | L at 1 MHz alone (dBc/Hz) |
|---|---|---|
| bias | −62.9 | −101.9 |
| tail | −66.7 | −105.5 |

| Offset | ISF terms (dBc/Hz) | With the slow path (dBc/Hz) | Leeson, Q 11, 1.14 mW, F = 1 (dBc/Hz) |
|---|---|---|---|
| 100 kHz | −93.4 | −61.4 | −104.3 |
| 1 MHz | −113.5 | −100.1 | −124.3 |
| 10 MHz | −133.6 | −131.4 | −144.3 |

The slow path sets the free-running phase noise up to about 10 MHz. At 100 kHz the tail current's noise comes from the mirror's input side through its gate filter: R1 (0.76 nA/√Hz), the bias cell (its devices MM, MB, M4 and M3 at 0.69, 0.44, 0.43 and 0.42 nA/√Hz) and the diode M4 (0.38 nA/√Hz), against 0.09 nA/√Hz from the tail device M3 itself. Above the filter's corner these fall with the filter and with the bias devices' flicker, so L falls by 39 dB from 100 kHz to 1 MHz. At 10 MHz only M3 and MC1 are left, at 0.02 nA/√Hz each. The design review (finding R32) gave −77 GHz/A from a step into `itail` in a run of its own, and −62.5 and −104.8 dBc/Hz at 100 kHz and 1 MHz.

The ISF terms are those of the earlier estimate to within 0.1 dB. The total of the ISF terms is 10.7 dB above Leeson's tank term with F = 1. The coil's own share is 4.7 dB above it, because the measured ISF is not the ideal sine: its peaks sit well away from the zero crossings, where a kick changes the amplitude, and the amplitude moves the frequency through the varactors. The rest, a noise factor of about 4, comes mostly from the tail transistor M3 and the pair.

### Slow and fast, single-section filter

The model bench prints the free-running figures at each corner (budget note, section Results). These come from its runs at commit 2d28c02, at the 156.25 MHz lock point:

| Corner | df/dI, mean (tail lower, higher) (GHz/A) | L(100 kHz), ISF terms and with the slow path (dBc/Hz) | L(1 MHz), the same (dBc/Hz) |
|---|---|---|---|
| typical | −76.5 (−77.1, −75.8) | −93.1, −61.4 | −113.5, −100.1 |
| slow | −74.5 (−75.2, −73.9) | −91.7, −62.1 | −112.0, −100.9 |
| fast | −71.4 (−71.8, −71.1) | −94.2, −61.4 | −114.9, −100.1 |

The per-group tables of slow and fast were not rerun with the slow path, and neither corner was rerun with the two-section filter.

### Lowering the slow path

Every large source of the slow path sits ahead of the mirror's gate, so a filter with a lower corner would cut them all. The same filter sets how fast the tail current comes up after the bias cell starts, and the cold start's band search counts from about 1.2 to 5.6 µs after enable. `vco_tail_start` (vco note) measures that start, so a change was kept only if the tail came up no later at every corner.

The slow path's jitter behind the loop depends on its density from about 100 kHz to 3 MHz. For the single-section filter, a split by device gave R1 122 fs, the bias cell's devices 169 fs together, the tail M3 57 fs, MC1 51 fs and the diode M4 33 fs. Two points set the design. Noise from ahead of the filter (the bias cell, the diode and the first resistor) falls with every section that it passes, while the last resistor's noise passes only the last section. For a given time constant, that resistor's noise on the gate falls only with a larger capacitor or a smaller transconductance of the tail. The tail's gate is therefore filtered in two sections, with the second section as large as the first, and both mirror devices carry a source resistor, which cuts the tail's transconductance for noise on its gate to about 0.65 of its own.

The variants below were hand-run at typical, each as `vco_tail_start` and the coil deck of the estimate (code 11, tune 0.6 V, extracted bank), with the slow path's jitter taken through a fixed loop (Kvco 212.1 MHz/V, Icp 392.5 µA, 8.4 kΩ, 28 pF and 1.4 pF). On the single-section circuit that loop gave 224.4 fs, against the 226.4 fs of the budget at ebba5fa. The decks were not kept. MOS capacitance is given as gate area, and every filter resistor is rppd 0.5 µm wide. In the two-section variants the first section's gate is 10 µm long and the second's 3 µm, except in the two equal sections, where both are 10 µm long.

| Variant | Start to 50, 90, 99% (µs) | Slow path (fs, estimate) |
|---|---|---|
| Single section, R1 300 µm, 1200 µm² of 10 µm long gate (before) | 3.27, 7.72, 13.71 | 224.4 |
| The same with the capacitor at 3 µm length | 3.17, 7.61, 13.59 | 219.7 |
| Two equal sections, 150 µm and 600 µm² each | 2.53, 5.72, 10.00 | 312.8 |
| Tail and diode at 2 µm length, single section | 3.72, 9.02, 16.17 | 164.5 |
| Source resistors alone (18 Ω under the tail), single section | 2.83, 7.06, 12.88 | 186.8 |
| Two sections without source resistors, 40 µm with 1200 µm², 100 µm with 2400 µm² | 3.10, 7.16, 12.63 | 191.9 |
| Two sections, 40 µm with 1800 µm², 150 µm with 1800 µm², with source resistors (kept) | 3.06, 7.24, 13.00 | 144.3 |

Two equal sections of the same total cut the bias cell's share, but the second resistor's noise rose to 225 fs on its own. A longer tail lowers the transconductance as well, but its larger gate slows the start. Two sections without source resistors that start as fast as before stayed near 190 fs with the same 3600 µm² of gate as the kept circuit. The kept circuit adds 2400 µm² of MOS gate to the cell and starts sooner at every corner and crossing:

| Corner | Single section (µs) | Two sections (µs) |
|---|---|---|
| typical | 3.27, 7.72, 13.71 | 3.06, 7.24, 13.00 |
| slow | 3.44, 8.26, 14.77 | 3.30, 7.87, 14.17 |
| fast | 3.05, 7.18, 12.71 | 2.82, 6.67, 11.96 |
| slow_cold | 3.87, 8.70, 15.19 | 3.42, 7.90, 14.11 |
| fast_hot_low | 2.67, 6.69, 12.08 | 2.66, 6.43, 11.55 |
| slow_passives_fast | 2.83, 6.80, 12.16 | 2.78, 6.59, 11.82 |
| fast_passives_slow | 3.71, 8.73, 15.45 | 3.34, 7.96, 14.32 |

The times are from the step into `ibias` to 50, 90 and 99% of the settled tail current. The single-section figures at typical, slow and fast are from `vco_tail_start` at commit 1d6fa0c, and those at the crossings from the same deck on that commit's netlist, run by hand. The two-section figures are from `make tail-start` at commit e0f6f04.

In the budget at typical the slow path falls from 226.4 to 146.9 fs, and `rj_ps` from 0.551 to 0.525 ps (section Typical, extracted bank, two-section filter). What is left comes mostly from the bias cell below 1 MHz (about 115 fs in the variant run), then the second resistor R2 (about 70 fs) and the tail M3 (about 37 fs). A further cut would need a quieter bias output for `ibias`, or a tail whose current moves the carrier less.

## Problems met

- The first held-point deck kept the coil and held outp and outn at 1.3 and 0.7 V. The coil is a short at dc, so about 140 mA flowed between the hold sources and `.noise` stopped with "Too many iterations without convergence". The coil is now left out of the held points, and its noise comes from a deck that holds both tank nodes at vreg.
- ngspice numbers its plots on through a deck, and a noise run at one frequency makes a spectrum plot but no integrated plot. The first deck assumed two plots for every noise run and wrote an integrated plot where it wanted a spectrum, which failed on the missing vector `frequency`. The plot numbers now follow that rule, and a written plot without a frequency vector fails.
- In the schematic run at typical, one of the 32 kicks kept drifting by 57% of its phase shift over the six crossings before the next kick, while the others drifted by under 5%. Its twin took other time steps there. A kick that drifts by 5% or more of the largest shift is now left out of the fit and counted (`kicks_used`), and the estimate fails if a quarter of the kicks or more are left out.
- The first test of the white-noise equation assumed that a kick into one node of an ideal differential tank gives a Gamma that peaks at 1. It peaks at 0.5, because the kick moves the differential voltage by Δq/C against a differential amplitude of twice the node's swing. The test was corrected. The code had it right, since it measures the shift per coulomb directly.
- The extracted-bank run takes about 17 minutes a corner with 2 processes at a load average near 10, over the 10 minutes planned. The linearity run now repeats only the first four kicks and runs beside the held points, which cuts it to about a fifth.
- The model bench must fit 10 minutes a corner, so the kicked runs now take 20 kicks at 100 steps a cycle (46 ns at a 2 ps step, against 70 ns at 1 ps), every run that needs nothing from another starts at once, and the held points run as four decks of four. On the extracted bank at typical this moved Gamma_rms from 0.6094 to 0.6057, L(1 MHz) from −113.45 to −113.53 dBc/Hz and the model's random-jitter estimate from 0.48985 to 0.48975 ps (model note, section Oscillator noise at 20 kicks).
- Reading the held points took longer than running them: about 3.5 minutes for 64 noise plots on the extracted bank. `device_densities` compared every contribution name with every other, about 6000 names a plot. It now looks up each cut of a name in a set, which gives the same densities in 0.016 s a plot instead of 3.3 s.
- The first model bench with the slow sweep failed on the held-point decks, which looked for a sweep that only the coil deck runs. The sweep's option in `noise_run` had the name of a local table, which set it for every deck. The option was renamed.
