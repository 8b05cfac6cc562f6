# Reference spur

The bench `spur` (`menflat/spur.py`, a command bench) measures the reference spur that the PFD and pump put on the
oscillator in lock. It closes the loop in the settling form of the loop bench: the oscillator, tank and dividers are
the behavioural stand-in `oscdiv`, fitted at the corner to the bench's own tank sweep, and the PFD, pump, filter,
both regulators and the bias cell are transistors. The tune ripple that the pump leaves on the filter in lock is
read at the reference frequency and turned into a sideband with the oscillator's gain at the lock point.

The bench shares no results with the loop bench. It runs its own preset, the loop bench's `preset`: one stepped run
of the tank with its regulators through all 16 bands at tune 0.6 V, then one of the chosen band at 0.45, 0.6 and
0.8 V. It then runs its own fit sweep of the chosen band at 9 tunes from 0 to 1.2 V.

## Run

| Setting | Value |
|---|---|
| Reference | 156.25 MHz through 50 Ω, 50 ps edges |
| Band and start tune | the loop bench's preset: the band nearest 5.000 GHz at 0.6 V and the tune interpolated to 5.000 GHz |
| Pump trim | code 1 (400 µA) |
| Length | 224 reference cycles to lock, then 32 cycles measured |
| Time step | trap, at most 50 ps |
| Divider release | 1.0 ns after the first reference edge, pump enabled 0.1 ns after the second |

The stand-in's divider delay is set so that the first fb edge falls 200 ps after the second reference edge, which it
answers, so the run starts close to lock and only the preset's frequency error and the static phase offset have to
settle. In lock the divider delay only moves the static phase, so the bench makes no transistor start run to measure
it, unlike the loop bench.

The run counts as locked when every phase error over the 32 measured cycles is under 100 ps and the errors span
no more than 2 ps. A run that fails, a table that is missing, cut short or garbled, a reference edge without its
fb edge, or a window out of lock fails the bench with no figure.

## Measurement

The ripple is taken on tune − vreg, the voltage that the stand-in (and the varactors) see, because the filter returns
to vreg. Over the 32 whole reference periods of the window, a straight line through the means of the first and last
period is taken off, which removes any remaining drift and leaves every harmonic of fref untouched. The complex
Fourier component is then summed on a uniform grid of 512 points a period, at fref (A1) and at 2·fref (A2).

A tone of peak amplitude A1 on tune frequency-modulates the oscillator with an index β = Kvco·A1/fref, and each first
sideband is J1(β) ≈ β/2 of the carrier. The bench prints

| Figure | Meaning |
|---|---|
| `ref_spur_dbc` | 20·log10(β/2) at fref offset, at the oscillator |
| `fabric_spur_dbc` | the same sideband at the fabric clock, 12.04 dB lower for the ÷4 |
| `ref_spur_2fref_dbc` | the sideband at 2·fref offset from A2, at the oscillator |
| `kvco_mhz_per_v` | Kvco at the lock point |
| `ripple_fref_uv`, `ripple_2fref_uv` | A1 and A2, peak |
| `lock_tune_v` | mean tune over the window |
| `phase_spread_ps` | span of the phase errors over the window |

Kvco is the slope of the fitted segment of the stand-in's table (frequency against tune − vreg, 0.15 V steps) that
holds the lock point, so it is exactly the gain that the run's loop had. Only the spec row's figure, `ref_spur_dbc`,
is judged, as a stretch row.

The stand-in carries no pushing from vreg and no tank capacitance on tune, so the ripple that vreg itself puts on the
oscillator through the tank is not in the figure. vreg's own component at fref in the window was 0.01 µV at typical,
against 62 µV on tune − vreg.

## Results

| Run | Corner | Band, lock tune | Kvco (MHz/V) | A1, A2 (µV) | `ref_spur_dbc` | at the fabric | at 2·fref | Wall time |
|---|---|---|---|---|---|---|---|---|
| sign-off, bank extracted, stepped preset | typical | 8, 0.5986 V | 216.4 | 49.81, 76.84 | −89.25 | −101.3 | −91.50 | 7.2 min |
| sign-off, bank extracted | typical | 8, 0.5986 V | 216.4 | 49.89, 76.89 | −89.23 | −101.3 | −91.5 | 12.0 min |
| sign-off, bank extracted | slow | 10, 0.5607 V | 242.7 | 114.2, 200.5 | −81.04 | −93.09 | −82.18 | 10.3 min |
| sign-off, bank extracted | fast | 4, 0.6137 V | 190.9 | 31.12, 39.11 | −94.42 | −106.5 | −98.45 | 10.2 min |
| by hand, schematic bank | typical | 11, 0.6098 V | 246.2 | 62.42, 81.84 | −86.17 | −98.21 | −89.83 | 4.8 min |

Every figure comes from the behavioural oscillator and dividers with the PFD, pump, filter, regulators and bias on
transistors, at the corner named. The sign-off rows come from `signoff sim signoff/menflat.toml spur --corner CORNER`,
run one corner after another, each in `build/signoff/menflat.sim.spur/spec/spur/CORNER` (a later `signoff sim`
clears the earlier corner's folder). The hand run is `python3 -m menflat.spur --preset 11,0.610` in
`build/run/spur-typical-256`. It skipped the preset sweep and took the band and tune that an earlier run's preset
sweep had given (`build/run/spur-typical`, 6.1 min with the sweep), so its 4.8 minutes hold the fit sweep and the
256 cycles (3.7 min) alone. The 16-band preset sweep of the earlier sign-off rows took most of each run (about 8.5
of the 12 minutes at typical, with other benches on the machine), and the 256 cycles took 3.0 minutes at fast.

The first row comes from the stepped preset (two stepped runs of the tank deck in place of the 16-band sweep). It chose
the same band with a preset tune of 0.6003 V and took 7.2 minutes of wall time and 4.7 CPU-minutes of ngspice, with
the 256 cycles taking 2.3 minutes and other benches running beside it. The static phase offset in lock was
8.05 ps at fast (fb late) with a spread of 0.001 ps over the window.

In the hand run the phase errors over the window spanned 0.008 ps around a static offset of 16.4 ps (fb late), and
tune − vreg drifted 0.8 µV across it. Most of the ripple is a short pulse at each reference edge
(13.8 mV peak to peak on tune − vreg). It carries almost no net charge, so its components grow with the harmonic
(62, 82, 141 and 197 µV at the first four) and the one at fref is small. The component at fref over single pairs
of periods held within 62.4 ± 0.5 µV over the last 32 cycles.

### Numerical check

The hand run was repeated from a scratch script outside the project with `reltol=1e-4`, `vntol=0.1u` and a 20 ps
largest step, on the same band and tune (6.8 min for the run). It gave A1 of 62.35 µV and −86.17 dBc against
62.42 µV and −86.17 dBc with the bench's settings, so the figure does not depend on the time step.

## Failures met

- The first run settled for 96 cycles and measured 32. It failed its lock check with a spread of 2.71 ps over the
  window (`build/run/spur-typical`). The static phase offset crept from −10 ps to +16 ps over about 100 cycles after
  the start, and while it moved, the mean of tune − vreg wandered by about 1 mV from one group of cycles to the next.
  The fref component over single pairs of periods read 50 to 400 µV in that time against 55 µV once steady. The
  cause of the slow creep was not traced. The run now settles for 224 cycles, after which the spread is under
  0.01 ps.
- The drift line was first drawn through the means of the first and last period of the tone being read. For the
  2·fref component those were half reference periods, which hold part of the fref tone, and 0.3% of A1 leaked
  into A2 (unit test with both tones). The line is now always drawn through whole reference periods.

## Tests

`tests/test_spur.py` checks the measurement on tune waveforms with known tones on an uneven time grid: 1 mV at fref
reads 1 mV (with its phase), twice the amplitude reads 6.02 dB more, a tone at 2·fref alone reads under 1 µV at fref,
two tones of unequal size in both orders read each at its own harmonic, 1 mV of drift leaves a 10 µV tone within
1%, and part periods fail. A whole synthetic table with reference and fb edges checks the figures end to end, and a
missing, garbled or cut-short table, a reference edge without its fb edge, a window whose errors move by 4 ps, and
a steady error of 150 ps each fail.
