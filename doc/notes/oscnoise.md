# Oscillator phase noise

The free-running phase noise of the oscillator is estimated by `menflat/isf.py` from the impulse sensitivity function (ISF) of the running tank and from the device noise at points of its cycle. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure below is an estimate of this kind and not a simulated spectrum. The result feeds the random-jitter budget as one density for each noise source group,

S_phi(f) = white / f² + flicker / f³ (rad²/Hz, one-sided), with L(f) = S_phi(f) / 2.

You run it by hand with `MENFLAT_CORNER=typical python3 -m menflat.isf --code 11 --tune 0.6 --out build/run/isf-typical` on the schematic netlists. On the extracted bank the model bench runs it once a corner, at the 156.25 MHz lock point, for the random-jitter estimate (budget note). The extracted figures below come from a bench `isf` that ran `python3 -m menflat.isf --code 8 --tune 0.6` under `signoff sim` while the estimate was built. That bench is not in `signoff/menflat.toml`, because the model bench runs the same estimate. From Python, `oscillator_noise(folder, code, tune, workers=2)` returns a dict with `carrier_hz`, `sources` ({group: (white, flicker)}), `isf_rms`, `isf_dc` and `qmax_c`, and also `outside` (groups kept out of the total), `swing_v`, `isf_linearity`, `isf_settling`, `isf_fit_residual`, `leeson_dbc` and `wall_s`. It runs at the corner that `spice.corner()` names and on the netlists of `spice.netlist_lines()`.

## Method

### ISF

The deck is the oscillator as in the model's tank fit: both regulators, the bias cell, the band code and tune through 100 Ω, the coil, the bank and the first divider with its buffer, with rshunt at 1 GΩ. A short run (8 ns) gives the period and the swing. Two transients then run side by side with trap at 50 steps a cycle (4 ps, the tank deck's step; 100 steps moved Gamma_rms by 0.27%, model note, section Oscillator noise at 20 kicks). One receives 20 charge kicks into outp, and its twin has the same current source with zero charge, so both runs see the same breakpoints. Each kick is a trapezoid (1 ps ramps, 1 ps flat) of 0.4% of qmax. The kicks are about ten cycles apart and step the phase by 13/20 of a cycle each time, so 20 kicks cover the cycle at even spacing.

qmax is the charge swing of one tank node, C·V, with C = 2/(ω0²·1 nH) (each node's share of the differential capacitance that resonates with the 1 nH coil) and V the single-ended peak swing. A charge into one node moves the differential voltage by only half of what qmax implies, so the ISF of one node of an ideal sinusoidal differential tank peaks at 0.5 with an rms of 0.35. The value of qmax cancels in the noise, which depends only on the shift per coulomb.

Each kick's phase shift is read from the zero crossings (rising and falling) of outp − outn in the kicked run against the twin. The delay is averaged over the last six crossings before the kick and the last six before the next kick. Gamma is 2π times the shift in cycles, times qmax over the kick's charge. A Fourier series up to the sixth harmonic is fitted to the 20 values, which gives Gamma_rms and Gamma_dc. A third run repeats the first four kicks at twice the charge, and the largest change of Gamma, over the largest Gamma, is reported as the linearity. The drift of the phase over the last six crossings before each next kick, over the largest shift, is reported as the settling.

By the symmetry of the circuit the ISF of outn is that of outp half a cycle later, h_n(x) = h_p(x + π), where h = Gamma/qmax.

### Device noise

The tank nodes are held by voltage sources at 16 points of one cycle of the twin run, in four decks of four points that run side by side, and `.noise` (without KLU) gives every device's share of the current into the two hold sources. Two H sources form the differential current (i_p − i_n)/2 and the common-mode current (i_p + i_n)/2, and each is analysed at 1 kHz and 10 kHz, for the flicker coefficient K of S(f) = W + K/f, and at the carrier, for the white density. The coil is left out of these held points, because it would short two nodes held at different levels. Its resistance is linear and stationary, so its noise comes from one more deck in which both tank nodes are held at vreg.

The two frequencies for flicker lie below the 54 to 70 kHz corner of the tail mirror's gate filter. The noise of the bias cell, the diode and the filter resistor reaches the tail only below that corner, so the flicker term overstates their share at larger offsets.

### Combination

The excess phase is φ(t) = ∫ (h_d i_d + h_c i_c) dτ, with h_d = h_p − h_n, h_c = h_p + h_n and i_d, i_c as above, which the symmetry of the circuit leaves uncorrelated. For a white source with a density that changes over the cycle (cyclostationary), the one-sided phase density is

S_phi(f) = [mean(h_d²·S_d) + mean(h_c²·S_c)] / (2πf)²,

with the means over the 16 held points. For a stationary source on one node this is Gamma_rms²·(i_n²/Δf) / (qmax²·(2πf)²), which is twice the L(f) of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC, 1998, with L = Gamma_rms²·(i_n²/Δf) / (2·qmax²·Δω²)). A flicker current modulated by the cycle reaches the phase through the mean of h times its modulation, mean(h_d·√K_d)² + mean(h_c·√K_c)², over (2π)². For a stationary source that is Gamma_dc. A density carries no sign, so a modulation that keeps one sign over the cycle is assumed. The white density at the carrier stands for the noise at every harmonic of the carrier.

As a sanity check, Leeson's formula with a noise factor of 1 is given for the coil's Q at the corner (coil_q, 10 to 12) and the power in its loss, P = V_d²/(2·Q·ω0·L) with V_d the differential peak. The tests check that a resistor across an ideal tank gives Leeson's figure exactly.

### Source groups

| Group | Devices | In the total |
|---|---|---|
| tank | coil series resistors | yes |
| pair | vco M1, M2 | yes |
| tail | vco M3, M4, R1, MC1 | yes |
| bank | every device of the bank | yes |
| divider | cmldiv and fabbuf | yes |
| bias | the bias cell, through the tail mirror | yes |
| regulator | ldo_osc, ldo_clk | no, reported apart |
| bench | tune and band drive resistors, the pump's bias load | no, reported apart |

The regulators are kept apart because a held tank node shorts the path by which supply noise reaches the phase (pushing), which the supply-jitter budget covers. The tune and band drive resistors stand in for the loop filter and the logic, whose noise belongs to their own budgets.

## Results

All figures are estimates, from the ISF and from `.noise` at held points, at tune 0.6 V. The schematic runs use code 11 and the extracted-bank runs code 8, each the band nearest 5.0 GHz (see the bank note). Wall times are on the shared machine with 2 processes, at a load average of 8 to 11.

### Typical, extracted bank

Run: `signoff sim signoff/menflat.toml isf --corner typical` (bench `isf`, code 8), run folder `build/signoff/menflat.sim.isf/spec/isf/typical`, wall time 1031 s. The bank is extracted from the layout (capacitance only) and every other cell is from its schematic. In this run the linearity check still repeated all 32 kicks at twice the charge. Its largest drift (1.6%) is under the limit at which the current code leaves a kick out, so all 32 kicks count.

| Figure | Value |
|---|---|
| Carrier | 5.0054 GHz |
| Swing, single-ended peak | 0.444 V |
| qmax | 0.898 pC |
| Kick | 3.59 fC (0.4% of qmax) |
| Gamma_rms | 0.609 |
| Gamma_dc | −0.0026 |
| Linearity (twice the kick, 32 kicks) | 0.21% |
| Settling (phase drift before the next kick, over the largest shift) | 1.6% |
| Fit residual (rms, over Gamma_rms) | 0.93% |

| Group | white (rad²·Hz) | flicker (rad²·Hz²) | L at 1 MHz alone (dBc/Hz) |
|---|---|---|---|
| tail | 4.45 | 1.18e4 | −116.5 |
| tank | 2.22 | 2.7e-9 | −119.6 |
| pair | 1.74 | 313 | −120.6 |
| bank | 0.553 | 0 | −125.6 |
| divider | 8.74e-3 | 2.1e-16 | −143.6 |
| bias | 2.92e-4 | 4.86e4 | −136.1 |
| regulator (apart) | 3.9e-8 | 0 | −197.1 |
| bench (apart) | 0.297 | 0 | −128.3 |

| Offset | L(f), estimate (dBc/Hz) | Leeson, Q 11, 1.14 mW, F = 1 (dBc/Hz) |
|---|---|---|
| 100 kHz | −93.2 | −104.2 |
| 1 MHz | −113.5 | −124.2 |
| 10 MHz | −133.5 | −144.2 |

The extracted bank changes the estimate by under 0.1 dB. Its extra capacitance sits on the open bits' switch nodes and lowers the band, and code 8 on it lands at the same carrier as code 11 on the schematic.

### Slow, extracted bank

Run: `signoff sim signoff/menflat.toml isf --corner slow` (bench `isf`, code 8), run folder `build/signoff/menflat.sim.isf/spec/isf/slow`, wall time 724 s, with the linearity check on four kicks and every kick used in the fit.

| Figure | Value |
|---|---|
| Carrier | 5.0770 GHz |
| Swing, single-ended peak | 0.382 V |
| qmax | 0.751 pC |
| Kick | 3.01 fC (0.4% of qmax) |
| Kicks used | 32 of 32 |
| Gamma_rms | 0.546 |
| Gamma_dc | −0.0034 |
| Linearity (twice the kick, 4 kicks) | 0.42% |
| Settling | 2.6% |
| Fit residual | 0.53% |

| Group | white (rad²·Hz) | flicker (rad²·Hz²) | L at 1 MHz alone (dBc/Hz) |
|---|---|---|---|
| tail | 4.81 | 2.53e4 | −116.2 |
| tank | 3.60 | 6.5e-9 | −117.5 |
| pair | 3.41 | 936 | −117.7 |
| bank | 1.25 | 0 | −122.0 |
| divider | 1.35e-2 | 3.3e-16 | −141.7 |
| bias | 2.91e-4 | 1.32e5 | −131.8 |
| regulator (apart) | 2.8e-8 | 0 | −198.6 |
| bench (apart) | 0.366 | 0 | −127.4 |

| Offset | L(f), estimate (dBc/Hz) | Leeson, Q 10, 0.916 mW, F = 1 (dBc/Hz) |
|---|---|---|
| 100 kHz | −91.4 | −101.1 |
| 1 MHz | −111.8 | −121.1 |
| 10 MHz | −131.8 | −141.1 |

At slow the swing is 14% smaller and the coil's Q is 10, so the tank and pair terms rise by about 2 and 3 dB, and the total is 1.7 dB above typical. Code 8 lands 72 MHz higher than at typical.

### Fast, extracted bank

Run: `signoff sim signoff/menflat.toml isf --corner fast` (bench `isf`, code 8), run folder `build/signoff/menflat.sim.isf/spec/isf/fast`, wall time 802 s, with the linearity check on four kicks and every kick used in the fit.

| Figure | Value |
|---|---|
| Carrier | 4.9079 GHz |
| Swing, single-ended peak | 0.502 V |
| qmax | 1.056 pC |
| Kick | 4.23 fC (0.4% of qmax) |
| Kicks used | 32 of 32 |
| Gamma_rms | 0.644 |
| Gamma_dc | −0.0027 |
| Linearity (twice the kick, 4 kicks) | 0.16% |
| Settling | 2.1% |
| Fit residual | 0.86% |

| Group | white (rad²·Hz) | flicker (rad²·Hz²) | L at 1 MHz alone (dBc/Hz) |
|---|---|---|---|
| tail | 3.55 | 4.77e3 | −117.5 |
| tank | 1.32 | 2.1e-9 | −121.8 |
| pair | 0.960 | 169 | −123.2 |
| bank | 0.292 | 0 | −128.4 |
| divider | 5.63e-3 | 8.5e-9 | −145.5 |
| bias | 2.73e-4 | 1.73e4 | −140.6 |
| regulator (apart) | 5.3e-8 | 3.4e-15 | −195.8 |
| bench (apart) | 0.213 | 0 | −129.7 |

| Offset | L(f), estimate (dBc/Hz) | Leeson, Q 12, 1.36 mW, F = 1 (dBc/Hz) |
|---|---|---|
| 100 kHz | −95.0 | −107.0 |
| 1 MHz | −115.1 | −127.0 |
| 10 MHz | −135.1 | −147.0 |

At fast the total is 11.9 dB above Leeson's tank term, a little outside the 10 dB that a sanity check allows, because the tail's share hardly falls while the tank's falls by 2.2 dB with the larger swing and Q 12. The tail is then 58% of the white total.

### Typical, schematic netlists

Run: `MENFLAT_CORNER=typical python3 -m menflat.isf --code 11 --tune 0.6 --out build/run/isf-typical`, wall time 514 s. This run came before the settling figure was added and before the linearity run was cut to four kicks. The other figures are computed as now.

| Figure | Value |
|---|---|
| Carrier | 5.0026 GHz |
| Swing, single-ended peak | 0.438 V |
| qmax | 0.887 pC |
| Kick | 3.55 fC (0.4% of qmax) |
| Gamma_rms | 0.596 |
| Gamma_dc | −0.0026 |
| Linearity (twice the kick, 32 kicks) | 0.29% |
| Fit residual (rms, over Gamma_rms) | 1.3% |

| Group | white (rad²·Hz) | flicker (rad²·Hz²) | L at 1 MHz alone (dBc/Hz) |
|---|---|---|---|
| tail | 4.34 | 1.09e4 | −116.6 |
| tank | 2.17 | 2.7e-9 | −119.6 |
| pair | 1.74 | 363 | −120.6 |
| bank | 0.641 | 0 | −124.9 |
| divider | 8.57e-3 | 1.4e-15 | −143.7 |
| bias | 2.83e-4 | 4.48e4 | −136.5 |
| regulator (apart) | 9.3e-9 | 0 | |
| bench (apart) | 0.345 | 0 | |

| Offset | L(f), estimate (dBc/Hz) | Leeson, Q 11, 1.11 mW, F = 1 (dBc/Hz) |
|---|---|---|
| 100 kHz | −93.3 | −104.1 |
| 1 MHz | −113.5 | −124.1 |
| 10 MHz | −133.5 | −144.1 |

The same run's tables, read again with the current code (one kick of 32 left out for its drift), give Gamma_rms 0.595 and Gamma_dc −0.0047. The white terms move by under 0.3%, but the flicker terms of the tail and bias rise to 3.63e4 and 1.50e5, and L at 100 kHz to −92.7 dBc/Hz. Gamma_dc is a few thousandths, so the flicker terms rest on a small difference and are uncertain by a factor of about 3. The white terms are not.

The total is 10.6 dB above Leeson's tank term with F = 1. The coil's own share is 4.5 dB above it, because the measured ISF is not the ideal sine. Its peaks (−1.12 near 0.37 of a cycle after the rising crossing of outp − outn, +0.74 near 0.73) sit well away from the zero crossings, and its second harmonic is a third of its fundamental. A kick near the peak of the swing changes the amplitude, and the amplitude moves the frequency through the varactors, the same mechanism that sets the oscillator's pushing (vco note, section Pushing). The single-sided kick also carries a common-mode part. The rest, a noise factor of about 4, comes mostly from the tail transistor M3 and the pair. The flicker corner of the total, where the f⁻³ and f⁻² terms meet, is about 6 kHz, below the jitter band.

## Problems met

- The first held-point deck kept the coil and held outp and outn at 1.3 and 0.7 V. The coil is a short at dc, so about 140 mA flowed between the hold sources and `.noise` stopped with "Too many iterations without convergence". The coil is now left out of the held points, and its noise comes from a deck that holds both tank nodes at vreg.
- ngspice numbers its plots on through a deck, and a noise run at one frequency makes a spectrum plot but no integrated plot. The first deck assumed two plots for every noise run and wrote an integrated plot where it wanted a spectrum, which failed on the missing vector `frequency`. The plot numbers now follow that rule, and a written plot without a frequency vector fails.
- In the schematic run at typical, one of the 32 kicks kept drifting by 57% of its phase shift over the six crossings before the next kick, while the others drifted by under 5%. Its twin took other time steps there. A kick that drifts by 5% or more of the largest shift is now left out of the fit and counted (`kicks_used`), and the estimate fails if a quarter of the kicks or more are left out.
- The first test of the white-noise equation assumed that a kick into one node of an ideal differential tank gives a Gamma that peaks at 1. It peaks at 0.5, because the kick moves the differential voltage by Δq/C against a differential amplitude of twice the node's swing. The test was corrected. The code had it right, since it measures the shift per coulomb directly.
- The extracted-bank run takes about 17 minutes a corner with 2 processes at a load average near 10, over the 10 minutes planned. The linearity run now repeats only the first four kicks and runs beside the held points, which cuts it to about a fifth.
- The model bench must fit 10 minutes a corner, so the kicked runs now take 20 kicks at 100 steps a cycle (46 ns at a 2 ps step, against 70 ns at 1 ps), every run that needs nothing from another starts at once, and the held points run as four decks of four. On the extracted bank at typical this moved Gamma_rms from 0.6094 to 0.6057, L(1 MHz) from −113.45 to −113.53 dBc/Hz and the model's random-jitter estimate from 0.48985 to 0.48975 ps (model note, section Oscillator noise at 20 kicks).
- Reading the held points took longer than running them: about 3.5 minutes for 64 noise plots on the extracted bank. `device_densities` compared every contribution name with every other, about 6000 names a plot. It now looks up each cut of a name in a set, which gives the same densities in 0.016 s a plot instead of 3.3 s.
