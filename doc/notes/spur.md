# Reference spur

The bench `spur` (`menflat/spur.py`, a command bench) measures the reference spur that the PFD and pump put on the
oscillator in lock. It closes the loop in the settling form of the loop bench: the oscillator, tank and dividers are
the behavioural stand-in `oscdiv`, fitted at the corner to the bench's own tank sweep, and the PFD, pump, filter,
both regulators and the bias cell are transistors. The tune ripple that the pump leaves on the filter in lock is
read at the reference frequency and turned into a sideband with the oscillator's gain at the lock point.

The bench shares no results with the loop bench. It runs its own preset sweep (16 bands at tune 0.45, 0.6 and
0.8 V, the loop bench's `preset`) and its own fit sweep of the chosen band at 9 tunes from 0 to 1.2 V.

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
