# bias

The bias cell is a current-mode bandgap on the kit's `pnpMPA`. It makes the two 0.6 V references, `vref` for both regulators and `vclamp` for the pump's clamp, and sources every bias current of the PLL. Each current is the bandgap voltage over an `rppd` resistor, so the pump current times the loop filter's `rppd` resistor holds over the resistor corners. When `en` is low the cell draws only leakage.

## Ports

| Port | Direction | Nominal | Load in the benches |
|---|---|---|---|
| `vdd` | supply | 1.2 V | |
| `en` | input | 1.2 V logic | high to run |
| `icp` | output, sourcing | 50 µA | the pump cell itself (`cp`) |
| `itail` | output, sourcing | 50 µA | the oscillator's tail diode, filter and tail gates, as drawn |
| `icml` | output, sourcing | 50 µA | the divider's diode and tail gates, as drawn |
| `ildo_osc` | output, sourcing | 10 µA | a regulator's bias diode and mirror gates |
| `ildo_clk` | output, sourcing | 10 µA | as `ildo_osc` |
| `vref` | output | 0.600 V, buffered and RC filtered | two regulator inputs (20 µm NMOS, drain on `vdd`) with 2 pF each |
| `vclamp` | output | 0.600 V, buffered | the pump's clamp switch onto the loop filter (`cp` and `lpf`) |
| `vss` | supply | 0 V | |

The ports and currents are unchanged from the first version. `vref` moved from 1.0 V to 0.6 V, so each regulator must divide its output before comparing it with `vref`.

## Design

### Core

Two matched PMOS (`Ma`, `Mb`) feed nodes `a` and `b`. Node `a` carries one `pnpMPA` (`Q1`) and 125 kΩ (`R1a`) to ground. Node `b` carries 19.1 kΩ (`R0`) in series with 24 parallel `pnpMPA` (`Q2_1` to `Q2_24`), and a second 125 kΩ (`R1b`). An amplifier drives the common gate `pg` so that `a` and `b` are equal. Each branch then carries ΔVbe/R0 (4.4 µA, proportional to absolute temperature) plus Vbe/R1 (5.4 µA, falling with temperature), 9.8 µA in all at typical. A third matched PMOS (`Mr`) copies that current into 61.2 kΩ (`R2`), which gives `vbg` = 0.600 V. The length of `R0` sets the temperature slope and the length of `R2` sets the level, both chosen at the centre of the seven corners.

The ratio of 24 makes ΔVbe 82 mV at 27 °C, so an amplifier offset reaches `vbg` multiplied by R2/R0 = 3.2 rather than the 4.6 of a ratio of 8. Every `pnpMPA` is 10 × 10 µm, which puts Vbe between 0.50 V (125 °C) and 0.79 V (−40 °C). That range sits inside the NMOS amplifier's input range at 1.14 V: at 125 °C the tail keeps at least 162 mV across it, and at −40 °C and the slow process `pg` stays 206 mV above the tail node.

The core mirror devices are 64 µm × 4 µm with 5 kΩ of `rppd` in each source. The 50 mV across each resistor halves the effect of their threshold mismatch, which was the largest term of the mismatch run before it was added. A 3.7 pF capacitor on `a` (`Ca`) matches the emitter capacitance on `b`, so both nodes rise together at start.

### Amplifier

The core amplifier is a five-transistor stage with an NMOS input pair (`M1`, `M2`, 16 µm × 8 µm, in weak inversion), PMOS loads of 16 µm × 2 µm and a 20 µA tail. An NMOS input works here because the inputs sit at Vbe, never below 0.50 V. Its output is `pg`, with 1.8 pF (`Cc`) to `vdd`. The tails of the core and current amplifiers are mirrored from the core through `Mn` and the diode `Mnd`, and `Rn` (30 kΩ) limits them to about twice their current while `pg` is pulled low at start. Without `Rn` the first version settled with `pg` at 0.08 V (see the failures below). The two followers have a tail bias of their own (`Mnf`, `Rnf` and `Mndf`), described under the start-up below.

### Currents

A second amplifier of the same kind forces `vbg` across `Rs` (61.0 kΩ `rppd`) through the master `Mm`. The outputs are copies of `Mm` with the same 1 µm length: five for `icp`, `itail` and `icml`, one for each regulator. Because the current is `vbg`/`Rs`, it moves with the resistor corner (44 to 56 µA) while `vbg` holds, and Icp times the filter's `rppd` resistor holds. The master has its own amplifier because the degenerated core mirror and the short output devices do not share a current ratio over temperature.

### vclamp

`vclamp` is a unity-gain follower (NMOS input 24 µm × 3 µm, loads 48 µm × 2 µm, 60 µA tail) with 7.4 pF on its output. The follower has a systematic offset of +1 to +7 mV over the corners and supply, so its input is taken from a tap (`R2t`) about 4 mV below `vbg`, which centres `vclamp` on 0.6 V. With the pump's clamp closed, `vclamp` sees only leakage in steady state. When the clamp closes onto a discharged tune node, the 60 µA tail recharges the loop filter.

### vref

`vref` has its own unity-gain follower (`Mf1` to `Mf5`), a copy of the clamp buffer on the same tap `vt`, so both outputs share the tap's centring. Its output `vrb` is filtered in two stages. The first is 12 kΩ of `rppd` (`Rf`) onto a MOS capacitor on node `mid` (`Cf`, 6400 µm² of sg13_lv_nmos gate with source, drain and bulk on `vss`, about 70 pF at 0.6 V). The second is 50 kΩ (`Rf2`) onto 3.9 pF of `cap_cmim` (`C2`) on `vref`, together with the 2 pF that each regulator puts on its `vref` pin. The follower passes about 30 mV/V of supply from DC up (its systematic offset's slope, shared with `vclamp`), and at 1 MHz and above the core's `vbg` adds ripple of its own through the capacitance of `Mr`'s drain to its well against the 61 kΩ of `R2`. The second stage takes 4 to 6 dB more of both off `vref` at 1 MHz. The MOS capacitor sits behind `Rf` alone, so its gate leakage (about 30 nA at the slow process and 125 °C, from a 100 µm² device in an operating point run by hand) moves `vref` by under 0.5 mV. The leakage-free MIM capacitor carries `vref` itself. `vref` sees about 64 kΩ of source resistance, so 100 nA drawn from it moves it by 5.6 to 7.3 mV. The regulators' inputs draw gate leakage only, and `vref` at its operating point is within 0.1 mV of the single-stage cell at every corner.

Both filter stages together must settle well under 10 µs, because a deck whose gmin and source stepping fail gets its operating point from ngspice's transient operating point, which runs for 10 µs, and a slower filter is still charging when it stops (see the failures below). `vref` is not taken from `vbg` directly because `vbg` has 61 kΩ of source resistance (`R2`), which no filter resistor can lower.

During start three transmission gates, one across `Rf` (`Mbn`, `Mbp`), one from `vclamp` onto `mid` (`Mbn2`, `Mbp2`) and one across `Rf2` (`Mbn3`, `Mbp3`), let both followers charge `Cf` and `C2` at their tail current. They open when `ds`, `en` delayed through 200 kΩ and 6.4 pF, passes the first inverter's threshold, 0.58 to 0.95 µs after `en` rises over the corners. Each gate is 16 µm NMOS and 32 µm PMOS, four times the first version, because the narrow gates left `vref` 1.6 to 1.9 µs from its 1% window at the hot slow corners once `C2` was added. `Mbp` and `Mbp2` have their wells on `mid` and `Mbp3` on `vref`, so no junction ties the filter to `vdd`.

### Start-up and enable

While `en` is high and either node `a` is below one NMOS threshold or `vbg` is below 0.20 to 0.38 V (over the corners), the weak `Ms1` holds `x` high and `Ms3` pulls `pg` down. `Ms2` (gate `a`) and `Ms5` (gate `vbg`) are in series, so `x` falls only when both are up, and the amplifier then takes over. Because `vbg` is the core current times `R2`, `Ms5` senses the current itself. The core has a second solution with both `pnpMPA` off and all the current in `R1a` and `R1b`, where `a` and `b` are equal and sit above one threshold at −40 °C, so `a` alone cannot tell it from the right one. When `en` is low, `Moff` and `Moff2` hold both mirror gates at `vdd`, `Mnoff`, `Mnfoff`, `Mcoff` and `Mfoff` clear the two tail biases, `vclamp` and `vrb`, `Ms4` clears `x`, and `ds` discharges through `Rd`, which re-arms the bypass.

The kick releases late, because node `a` rises behind `Ca` and `Q1`, so `pg` has fallen to 0.15 to 0.5 V by then and `vbg` overshoots to 1.02 to 1.21 V for about 0.3 µs while the amplifier brings `pg` back. During that time both followers slew `Cf`, `C2` and the regulators' pins towards `vt` through the bypass. How far `vref` gets before `vbg` comes back depends on the followers' start current, which their tails draw from `nbf` while `pg` is low. That current is limited by `Rnf`, 31 kΩ of `rhigh` in series with `Mnf`, a copy of `Mn`. `rhigh` falls by about 0.23%/K, so `Rnf` is about 40% larger at −40 °C than at 125 °C. Against the shared tail bias of the cell before, each follower's peak tail current during start falls from 115 to 87 µA at slow_cold, stays at 102 µA at slow and rises from 113 to 127 µA at slow_passives_fast (hand-run start decks with a probe in `Mf5`'s source). At −40 °C the overshoot ends sooner and the followers would otherwise catch it, and at 125 °C the kick comes later and the start needs the whole current to finish inside the sequencer's wait. In steady state the followers' tails are within 2% of those of the cell before, and `vref` and `vclamp` within 0.05 mV. The window is narrow. 27 kΩ let the rails reach 1.059 V at fast, and 35 kΩ took the model's bias and regulator start at slow to 1.29 µs (see the failures below).

The cell has 56 transistors, one MOS capacitor, 25 `pnpMPA`, 13 `rppd`, one `rhigh`, 6 `cap_cmim` and 3 wire loads. Each device's size and reason are written beside it in the schematic.

## Benches

| Bench | What it runs |
|---|---|
| `bias_op` | operating point at the corner's supply, then `vdd` swept from 1.14 to 1.26 V, with every output on its real load and the clamp closed onto the loop filter |
| `bias_start` | `en` raised at 0.2 µs through 1 kΩ with a 30 ns edge, the pump's clamp closed 1.23 µs later onto a tune node at 0 V, `en` lowered at 5 µs |
| `bias_psrr` | AC ripple on `vdd` (and on `en`, which comes from the same rail) from 100 kHz to 100 MHz, seen at `vref`, `vclamp`, `vbg` and `icp` |
| `bias_step` | a 10 mV supply step with a 1 ns edge, to check the core loop's damping |
| `bias_ramp` | `en` tied to `vdd` while `vdd` ramps from 0 V in 2 µs |
| `bias_load` | `vref` with and without 100 nA drawn from it, and its output impedance from 1 kHz to 100 MHz |

Run a bench by hand with `python3 -m menflat.run --corner CORNER bench/blocks/bias_op.spice`, and a mismatch sample with `--seed N`. `bias_op` is the cell's entry in `make crossings`.

## Results

Every figure below is from schematic simulation of the cell at commit `471d7f7`, run by hand at each corner and crossing with `python3 -m menflat.run --out build/run/BENCH-v5-CORNER` (for example `build/run/bias_op-v5-slow_cold`). The same benches were run on the cell before that commit as `BENCH-v4-CORNER`. The levels, the load figures and `vref`'s rejection are unchanged between the two to within 0.1 mV and 0.1 dB. The mismatch samples (`build/run/bias_op-typical-seed1` to `-seed10`, `bias_start-typical-seed1` to `-seed5`) are from commit `eec6955`, before the two-stage filter, and were not repeated.

### Levels and currents (`bias_op`)

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| `vref` at the corner's supply | 0.5984 V | 0.5958 V | 0.6000 V | 0.5940 V | 0.5957 V | 0.5979 V | 0.5981 V |
| `vref` over 1.14 to 1.26 V | 0.5966 to 0.6001 | 0.5958 to 0.6003 | 0.5976 to 0.6000 | 0.5940 to 0.5966 | 0.5957 to 0.6001 | 0.5979 to 0.6024 | 0.5957 to 0.5981 |
| `vclamp` at the corner's supply | 0.5993 V | 0.5963 V | 0.6019 V | 0.5941 V | 0.6031 V | 0.5983 V | 0.6003 V |
| `vclamp` over 1.14 to 1.26 V | 0.5975 to 0.6010 | 0.5963 to 0.6008 | 0.5995 to 0.6019 | 0.5941 to 0.5968 | 0.6031 to 0.6078 | 0.5983 to 0.6029 | 0.5979 to 0.6003 |
| `icp` | 50.1 µA | 44.3 µA | 56.4 µA | 45.9 µA | 54.7 µA | 54.3 µA | 46.1 µA |
| `itail`, `icml` | 49.7, 49.7 µA | 43.9, 43.9 µA | 56.1, 56.0 µA | 45.5, 45.3 µA | 54.3, 54.3 µA | 53.8, 53.8 µA | 45.8, 45.7 µA |
| `ildo_osc`, `ildo_clk` | 10.0 µA | 8.85 µA | 11.3 µA | 9.16 µA | 10.9 µA | 10.8 µA | 9.21 µA |
| Supply current, outputs included | 358 µA | 308 µA | 413 µA | 331 µA | 384 µA | 371 µA | 344 µA |

Over every corner, crossing and supply, `vref` stays within 0.5939 to 0.6024 V (−1.02% to +0.40%) and `vclamp` within 0.5941 to 0.6078 V (−0.98% to +1.30%), against ±2%. Because `vref` now comes from a follower like `vclamp`, it moves with the supply by up to 4.5 mV over the range, as `vclamp` does. The vref follower adds 60 µA to the supply current, and the followers' own tail bias 8 to 11 µA.

### Load and filter (`bias_load`)

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| Shift of `vref` for 100 nA drawn | 6.40 mV | 7.30 mV | 5.64 mV | 6.91 mV | 5.91 mV | 6.01 mV | 6.86 mV |
| Source resistance at 1 kHz | 64.0 kΩ | 73.0 kΩ | 56.4 kΩ | 69.1 kΩ | 59.1 kΩ | 60.1 kΩ | 68.6 kΩ |
| Output impedance corner | 208 kHz | 165 kHz | 260 kHz | 184 kHz | 238 kHz | 228 kHz | 185 kHz |

### Mismatch (`bias_op`, typical, seeds 1 to 10)

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| `vref` over 1.14 to 1.26 V, lowest | 0.5991 | 0.5978 | 0.5947 | 0.6012 | 0.5936 | 0.6008 | 0.5975 | 0.5933 | 0.6026 | 0.5947 |
| `vref` over 1.14 to 1.26 V, highest | 0.6026 | 0.6012 | 0.5982 | 0.6047 | 0.5971 | 0.6043 | 0.6010 | 0.5967 | 0.6061 | 0.5981 |
| `vclamp` over 1.14 to 1.26 V, lowest | 0.6026 | 0.5976 | 0.5954 | 0.6005 | 0.5942 | 0.6004 | 0.5995 | 0.5937 | 0.6024 | 0.5965 |
| `vclamp` over 1.14 to 1.26 V, highest | 0.6061 | 0.6010 | 0.5989 | 0.6040 | 0.5978 | 0.6039 | 0.6030 | 0.5972 | 0.6060 | 0.6000 |
| `icp` (µA) | 50.8 | 50.8 | 48.8 | 49.3 | 49.5 | 50.8 | 49.6 | 49.8 | 50.0 | 49.6 |

The worst sample puts `vref` at −1.12% and +1.02% and `vclamp` at −1.05% and +1.02%. The kit models mismatch of the MOS devices and `rppd`, and none for `pnpMPA`. The mismatch runs at slow, fast, slow_cold and fast_hot_low were not repeated with this version of the cell.

### Start, clamp and shutdown (`bias_start`)

Times are from `en` at 0.23 µs. A start time is the last entry into 0.600 V ± 2% for `vref` and `vclamp`, and into 2% of its settled value for `icp`.

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| `vref` start | 0.32 µs | 0.47 µs | 0.37 µs | 0.41 µs | 0.34 µs | 0.55 µs | 0.45 µs |
| `vclamp` start | 0.32 µs | 0.46 µs | 0.36 µs | 0.38 µs | 0.33 µs | 0.53 µs | 0.44 µs |
| `icp` start | 0.32 µs | 0.45 µs | 0.29 µs | 0.33 µs | 0.36 µs | 0.42 µs | 0.39 µs |
| Bypass released | 0.74 µs | 0.95 µs | 0.58 µs | 0.95 µs | 0.60 µs | 0.63 µs | 0.87 µs |
| `vref` peak during start | 0.601 V | 0.597 V | 0.620 V | 0.596 V | 0.601 V | 0.631 V | 0.602 V |
| `vref` while the clamp acts | 0.5987 to 0.5999 | 0.5959 to 0.5965 | 0.6003 to 0.6024 | 0.5942 to 0.5952 | 0.5962 to 0.5991 | 0.5987 to 0.6045 | 0.5986 to 0.6011 |
| `vclamp` lowest after the clamp closes | 0.451 V | 0.574 V | 0.482 V | 0.458 V | 0.433 V | 0.574 V | 0.489 V |
| `vclamp` back within ±2% | 0.86 µs | 0.52 µs | 0.52 µs | 1.22 µs | 0.75 µs | 0.32 µs | 0.78 µs |
| Tune within 20 mV of `vclamp` | 0.72 µs | 0.22 µs | 0.46 µs | 1.18 µs | 0.70 µs | 0.19 µs | 0.64 µs |
| Tune within 12 mV of `vclamp` | 0.90 µs | 0.47 µs | 0.59 µs | 1.50 µs | 0.86 µs | 0.36 µs | 0.83 µs |
| Supply current 2 µs after `en` falls | 0.36 µA | 1.52 µA | 0.06 µA | 0.05 µA | 2.91 µA | 0.47 µA | 2.36 µA |

Every output starts within 0.55 µs, against 1 µs. `vref`'s start peak moved from 0.662 V at slow_cold (`bias_start-v4-slow_cold`) to 0.631 V at slow_passives_fast, where the weakest `rhigh` (bcs) at 125 °C gives the followers the most start current. It stays above 0.612 V for about 0.2 µs there and is back inside ±2% by 0.55 µs. With the regulators on the cell (`ldo_system_start`, see the regulator note) five mismatch samples at each of slow_passives_fast, fast and slow_cold (`ldo_system_start-v5-CORNER-seed1` to `-seed5`) put the rails at 1.047 V at most (slow_passives_fast, seed 4). The corners fix the supply, so the other end of the supply range was run by hand with `vdd` overridden in the same deck: 1.056 V at slow_passives_fast with 1.26 V and 1.058 V at fast with 1.14 V, above 1.05 V for 89 and 72 ns, against 1.006 and 1.092 V with the cell before. The clamp times start from a tune node at 0 V, the far end of its range. They are set mostly by the pump's clamp switch (10 µm NMOS with 0.54 V of gate drive at 1.14 V) and the filter's 8.4 kΩ and 28 pF, whose time constant alone is 0.24 µs. At the slow process and −40 °C the switch is close to its threshold and the clamp is slowest.

### Supply rejection (`bias_psrr`)

Ripple gain from `vdd` in dB. For `icp` it is the ripple current relative to 50 µA per volt of ripple.

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| `vref` at 100 kHz | −33.2 | −30.9 | −35.9 | −35.6 | −30.2 | −29.8 | −36.9 |
| `vref` at 1 MHz | −48.2 | −49.5 | −47.0 | −48.9 | −47.6 | −47.5 | −48.4 |
| `vref` at 50 MHz | −46.9 | −47.8 | −45.8 | −48.2 | −45.5 | −46.0 | −47.6 |
| `vref`, worst from 1 to 50 MHz | −46.7 | −47.6 | −45.6 | −48.0 | −45.4 | −45.9 | −47.3 |
| `vclamp`, worst from 1 to 50 MHz | −17.7 | −20.2 | −15.1 | −14.8 | −20.0 | −20.2 | −15.2 |
| `vbg`, worst from 1 to 50 MHz | −15.2 | −17.6 | −12.9 | −13.0 | −17.6 | −18.0 | −12.7 |
| `icp`, worst from 1 to 50 MHz | −6.7 | −9.5 | −5.5 | −5.1 | −8.0 | −8.0 | −5.7 |

The followers' own tail bias leaves `vref` unchanged to within 0.1 dB, and moves `vclamp`, `vbg` and `icp` up by 0.1 to 0.4 dB. `vref` rejects ripple by at least 45.4 dB from 1 to 50 MHz, 5 dB more than the single 12 kΩ stage gave (40.1 dB at slow_passives_fast). Above about 5 MHz the ripple left on `vref` is coupling through the bypass gates across `Rf2` onto the 3.9 pF of `C2`, so the curve is nearly flat there. Behind a regulator's gain of 1/0.6, `vref` adds at most −41 dB to the regulated rail at 1 MHz (`ldo_system_psrr`, see the regulator note). A 10 mV ripple moves `vclamp`, and tune during the band search, by at most 1.8 mV.

### Supply step (`bias_step`)

After a 10 mV step, `vbg` swings back below its final value by at most 0.26 (fast_passives_slow) of its first peak, and by 0.004 or less at slow and slow_passives_fast. The first peak includes the step's direct coupling, so the ratio is a check on the loop's damping, not a phase margin. No loop-gain analysis was run.

### Supply ramp with `en` high (`bias_ramp`)

`en` must rise after `vdd` has reached its range. If `en` is tied to a supply that ramps from 0 V in 2 µs, the core and `vclamp` start normally, but the bypass timer runs during the ramp and releases `vref` before the core has settled. One microsecond after the ramp ends `vref` is 0.592 V at typical, 0.600 V at slow, 0.561 V at fast, 0.592 V at slow_cold, 0.494 V at fast_hot_low, 0.507 V at slow_passives_fast and 0.414 V at fast_passives_slow. It then approaches its final value with the filter's time constant, and is still 0.543 V at fast_passives_slow 2.8 µs after the ramp. In the architecture plan the sequencer raises `en`, so `en` follows the supply as long as the logic's reset holds it low during the ramp.

### Whole chain at its operating point

The tank sweep deck of band code 1 (bias, both regulators, oscillator, bank, CML divider, fabbuf, tspc1 to tspc4 and fabdrv, with the regulator and dividers as merged in the main tree) was run by hand as a plain operating point at each corner with the cell of commit `7321b24` (not repeated since, and the operating point is the same to within 0.1 mV), with that netlist in place of the old one and the corner headers that `menflat/spice.py` writes. Without this change the same deck gave `vref` 0.365 V at slow and 0.130 V (typical) and 0.138 V (fast), and both regulators regulated far below 1.0 V.

| Corner | `vref` | `vbg` | `vreg` | `vclk` | How ngspice reached it |
|---|---|---|---|---|---|
| typical | 0.5984 V | 0.6003 V | 0.991 V | 0.997 V | source stepping |
| slow | 0.5958 V | 0.5982 V | 0.986 V | 0.995 V | source stepping |
| fast | 0.6000 V | 0.6011 V | 0.994 V | 0.999 V | transient operating point |
| slow_cold | 0.5939 V | 0.5986 V | 0.982 V | 0.987 V | source stepping |
| fast_hot_low | 0.5957 V | 0.6024 V | 0.988 V | 0.997 V | source stepping |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first core settled with `pg` at 0.08 V and 660 µA of output current. | The amplifier's tail is mirrored from `pg`, and with `pg` low it asked for more current than the 4 µm loads could give, so both inputs went to triode and the amplifier could not pull `pg` up. | `Rn` in the tail bias limits it to about twice its current, and the loads were widened. |
| `vref` rose 8 mV from 1.26 to 1.14 V. | At low supply the loads' 0.58 V drop left the input device's drain 0.14 V above the tail node, out of saturation. | The `pnpMPA` were made 10 × 10 µm, lowering the inputs by about 80 mV in all, and the loads were widened to W/L 8. |
| `vclamp` sat 2 to 6 mV above `vbg` at the slow corner and moved with the supply by about 37 mV/V. | The follower's systematic offset, which wider loads (48 µm × 2 µm) and longer inputs changed little. | The tap `R2t`, about 4 mV, centres `vclamp` over the corners. The slope remains, and `vclamp` moves by at most 4.5 mV over the supply range. |
| In ten mismatch samples `vref` spread with a standard deviation of 8.3 mV, and one sample sat at −2.8%. | The copy of the core current into `R2` (`Mr` against `Ma`) and the amplifier offset times R2/R0 = 4.6. | Ratio 8 raised to 24, the core mirror made 64 µm × 4 µm with 5 kΩ degeneration. The deviation fell to 3.3 mV. |
| After the degeneration, `icp` was 39.7 µA at slow and 48.7 µA at slow_cold, at the same resistor corner. | The output devices, 1 µm long and undegenerated, no longer shared a ratio with the core over temperature. | A separate current amplifier sets `vbg` across `Rs` through `Mm`, which matches the outputs. |
| `vref` stayed 66 mV high after start. | The core overshot to 1.08 V after the start-up kick and the bypass released while `vclamp` still followed it. | A smaller input on the clamp buffer, a 20 µA core tail, `Ca`, a longer bypass and `Cc` halved to 1.8 pF. `vref` now starts within 0.51 µs. |
| A softer kick (20 kΩ under `Ms3`) cut the start overshoot below 0.8 V. | It also slowed the start to 0.95 µs at slow_cold, and the bypass then released `vref` up to 7.6% high (slow_passives_fast). | Not kept. |
| Without `Cc` the start was faster, but the supply step rang for several cycles and `vbg`'s ripple peaked at −7.7 dB at slow_cold. | Too little phase margin in the core loop. | `Cc` of 1.8 pF, a compromise between start and damping. |
| The start bench failed at slow_cold, because tune never came within 12 mV of `vclamp` in 1.5 µs. | The pump's clamp switch is near its threshold there, and the filter's RC follows it. | The bench now runs 2.5 µs of clamp. The pump can shorten it with a CMOS clamp switch. |
| In the mismatch run at fast_hot_low one sample put `vclamp` at 0.6128 V (+2.13%) at 1.26 V. | With a 3 mV tap, `vclamp` sat between −0.83% and +1.28% over the corners, off centre. | The tap was lengthened to about 4 mV, which centres the corners on −0.98% to +1.12%. The same sample is now +1.97%. |
| `vref` ripple stayed at −53 dB down to 100 kHz, below the filter's corner. | The regulator inputs' gate-drain capacitance to `vdd`, not the filter. Moving `Mbp` into its own well changed it by less than 1 dB. | None needed. |
| In the whole tank sweep deck at slow, `vref` came out at 0.365 V with `vbg` at 0.578 V, so both regulators gave 0.6 V. Any bench started from that point stayed in it, whatever the solver's tolerances. | Gmin and source stepping failed on that deck, and ngspice then took its operating point from a transient of 10 µs. The filter's time constant was about 13 µs at wcs (715 kΩ with 12 pF plus the regulators' 4.5 pF), so `vref` was still charging when the transient stopped. The 69 nA flowing into the regulators' `vref` pins in that state is their capacitance charging at 16 mV/µs, not leakage, which is 1.6 pA at the right point. | A follower for `vref`, 12 kΩ and 70 pF, a time constant near 1 µs, and at most 1.8 mV per 100 nA of load. |
| In the same deck at typical and fast, source stepping ended with `vbg` at 0.13 V, `a` and `b` at 0.26 to 0.28 V and `x` low. | `Ms2` pulled `x` low once `a` passed about 0.24 V, so the start-up let go of a core that was barely on. | `Ms5`, on `vbg`, in series with `Ms2`. |
| With `Ms2` alone moved to `vbg`, `vref` at fast_passives_slow was still 8% low 1.2 µs after `en`, and with `Ms2` alone made 0.5 µm × 8 µm on `a`, the fast deck settled with `a` and `b` at 0.48 V and both `pnpMPA` off. | `vbg` overshoots to 1.2 V during the kick and released the start-up before `a` was up. At −40 °C the core has a second solution with all its current in `R1a` and `R1b`, above one threshold. | Both senses in series. |
| A 0.5 µm × 8 µm `Ms2` on `vbg` put `vclamp` at +2.6% at fast_hot_low. | It left `x` at 67 mV, and `Ms3`'s leakage at 125 °C pulled `pg` by enough to offset the core amplifier by 1.5 mV. | 1 µm × 4 µm, which leaves `x` at 17 mV. |
| Copying `vbg` to `vref` with a mirror eight times `Mr` and `R2` divided by 8 made `vbg`'s source resistance 7.6 kΩ, but `icp` started in 0.80 µs and `vref` had not settled 1.2 µs after `en`. | The wider mirror put about 20 pF on `pg`. | Not kept. A follower was used instead. |
| With a 35 pF `Cf`, `vref` rejected supply ripple by only 34.6 dB at 1 MHz, and a 70 pF `Cf` charged by one follower left `vref` 9% low when the bypass opened. | The follower's own rejection is about 30 dB from DC, and one 60 µA tail cannot charge 70 pF before the bypass opens 0.58 to 0.94 µs after `en`. | 70 pF, charged by both followers during start. |
| 2 pF on `vbg`, meant to slow its overshoot, raised `vref`'s peak and slowed the start to 1.14 µs at slow_cold. | The capacitor stored the kick's excess charge and `R2` released it slowly. | Not kept. |
| A longer follower (inputs 96 µm × 12 µm, loads 192 µm × 8 µm) gave 2 dB less supply rejection at 1 MHz and a 1.04 µs start at slow_cold. | Its rejection is not set by the output conductance. | Not kept. |
| With the regulators on the cell (`ldo_system_psrr-before-slow`), `vreg` rejected 28.5 dB and `vclk` 30.3 dB at 1 MHz, against 31.6 and 34.8 dB with an ideal `vref`. | `vref` carried −40.9 dB of the supply at 1 MHz, which the regulators multiply by 1/0.6. An AC run by hand showed two sources of similar size there: the follower's own 30 mV/V and the ripple on `vbg` (−25 dB at 1 MHz, rising 20 dB a decade) through `Mr`'s drain capacitance against `R2`. | The second filter stage, `Rf2` and `C2`. |
| Three times `Cc` (5.4 pF) changed `vref`'s ripple at 1 MHz by under 0.1 dB (trial deck at slow). | `pg` already follows `vdd` within −46 dB at 1 MHz, so the ripple on `vbg` does not come through the mirror gate. | Not kept. |
| 1.9 pF of MIM on `vt` gained only 0.9 dB at 1 MHz and slowed the 1% start of the rails to 1.5 to 1.8 µs (trial deck at slow, slow_cold and fast). | At 1 MHz the follower's own ripple dominates once `vbg` is quiet, and the capacitor slows `vbg` through `R2`. | Not kept. |
| A start-up that pulls `pg` only down to a replica's level (a diode-connected copy of `Ma` at eight times its current into `rppd`), with the core nodes charged by matched sources during the kick, the core amplifier off during the kick, a minimum kick of 0.2 µs and a tail boost of both followers while the bypass is on, kept `vbg` under 0.70 V and both rails under 1.001 V at every corner and crossing (`ldo_system_start-v2-CORNER` at commit `8f8c724`). | The floor current spreads from 0.6 to over 1 times the settled current over the corners, because the replica's level follows `vdd` and the thresholds. Without the overshoot the followers charge `Cf` only at their tail current, and the boosted tail shifts their offset by about 6 mV until it is released. `vref` came within 2% 0.88 µs after `en` at slow (0.39 µs before, `bias_start-v2-slow`), the rails' 1% start took up to 1.74 µs (`ldo_system_start-v2-slow_passives_fast`), and in the model at slow the bias and regulator starts summed 1.74 µs (bias 813 ns, regulators 926 ns), past the sequencer's 1.2 µs wait, so the model's run ended without lock (`signoff sim ... model --corner slow`). A bigger boost shifted the offset further, a boost that faded from `en` let its release glitch reach `vref`, and a boost ended by its own early timer did the same. | Not kept. The kick start-up of the first version stays. |
| With `C2` of 9.7 pF (commit `9acbce2`), rejection met both targets at every corner and crossing (30.2 dB on `vreg` and 32.9 dB on `vclk` at worst, at slow_passives_fast) and the rails peaked at 1.030 V at worst (slow_cold). | The larger capacitor slowed `vref` at the hot slow corners (`vref` within 2% 0.80 µs after `en` at slow, rails within 1% after 1.23 µs), and the model's bias and regulator starts summed 1.56 µs at slow, so its run again ended without lock. | `C2` halved to 3.9 pF, which gives the model 501 and 678 ns at slow and lock, at the cost of 1 to 2 dB of rejection and of the start peak. |
| Without `C2`, with `Rf2` at 100 kΩ and the regulators' 2 pF pins alone on `vref`, rejection fell to 28.5 dB on `vreg` at slow and the rails peaked at 1.126 V at slow_cold (trial deck). | The bypass gates' own coupling onto `vref` is not filtered, and the overshoot of `vbg` reaches `vref` with nothing to slow it. | Not kept. |
| During start `vref` reached 0.662 V at slow_cold and 0.637 V at fast, and the regulators 1.088 and 1.054 V (`bias_start-v4-slow_cold`, `ldo_system_start-v4-fast`). | The kick lifts `vbg` to 1.02 to 1.22 V for about 0.3 µs. At −40 °C the followers slew `Cf` and `C2` through the bypass fast enough to reach 0.6 V while `vbg` is still high, and then follow it. At 125 °C the kick comes later and the same followers only just finish inside the sequencer's wait. | The followers' tails come from their own diode `Mndf`, fed by `Mnf` through `Rnf`, 31 kΩ of `rhigh`, whose −0.23%/K cuts their start current at −40 °C and keeps it at 125 °C. `vref` now peaks at 0.596 to 0.631 V and the rails at 1.040 V at most (`ldo_system_start-v5-CORNER`), and the model's bias and regulator starts sum to 0.71 to 1.13 µs (`regulators-v5-CORNER`). |
| Changing the kick itself moved the overshoot from one corner to another. `Ms2` on `b` gave 1.196 V at fast, a parallel `vbg` sense and a weaker `Ms3` (0.5 µm × 2 µm) gave 1.20 to 1.21 V at fast and left `vref` unsettled at fast_passives_slow, `Ms2` and `Ms5` four times wider gave 1.135 V at slow_cold, and `Ca` of 0.9 pF or none gave 1.13 V at slow_cold (trial decks at every corner). | The overshoot is set by when the kick releases against the rise of `a`, which each change shifts differently at hot and cold, while nothing limits how far `vref` follows `vbg`. | Not kept. |
| `Rn` of 10 kΩ, `Cc` of 0.9 pF and a doubled core amplifier tail (`M5`) each left a rail at 1.09 to 1.26 V at slow_cold, fast or fast_passives_slow (trial decks). | Each speeds the core's start and the followers' slew together. | Not kept. |
| A 78 pF MIM capacitor in place of `Cf` kept both rails under 1.007 V, but the rails' 1% start took 2.1 to 2.7 µs at the hot corners and the model's starts summed 3.6 µs at slow (trial deck). | The MIM needs about 40% more charge to reach 0.6 V than the MOS capacitor, which is in depletion below about 0.3 V. | Not kept. |
| The followers' tail bias behind its own `rppd`: 30 kΩ left 1.084 V at slow_cold, 35 kΩ gave 1.034 V but 1.36 µs of model start at slow, and 40 kΩ gave 1.002 V but 1.51 µs (trial decks). | `rppd` barely moves with temperature, while the cold corners need less start current than the hot ones. | `rhigh`, whose negative coefficient gives the difference. 27 kΩ of it let the rails reach 1.059 V at fast, and 35 kΩ took the model's start at slow to 1.29 µs, so 31 kΩ sits in the middle. |
| With `Rnf` of 31 kΩ `rhigh` the rails stay at or below 1.040 V at every corner and crossing, but reach 1.056 V at slow_passives_fast with 1.26 V and 1.058 V at fast with 1.14 V (hand-run `ldo_system_start` with `vdd` overridden). | The start current through `Rnf` rises with the headroom over `Mndf`, so it follows the supply as well as the temperature, and the hot corner with fast resistors at 1.26 V gets about twice what slow gets at 1.14 V. At fast and 1.14 V the kick overshoots as before (1.07 V) and the cold followers still catch part of it. | Kept, since it meets 1.05 V at every corner and crossing and keeps the model's start inside the wait. A start current that is limited independently of the supply and the resistor corner is still needed for the whole range. |

## Open items

- During start `vref` peaks at 0.596 to 0.631 V over the corners (0.631 V at slow_passives_fast, `bias_start-v5-slow_passives_fast`) and the rails at 1.040 V at most (`ldo_system_start-v5-slow_passives_fast`), 10 mV inside the plan's 1.05 V. The margin rests on the start current of the followers, which keeps the rails below 1.05 V and the start inside the sequencer's wait only for `Rnf` between the 27 and 35 kΩ that each failed one of them, and on the kick's overshoot, which the cell still has. At the other end of the supply range the rails reach 1.056 V (slow_passives_fast, 1.26 V) and 1.058 V (fast, 1.14 V), and five mismatch samples reach 1.047 V at slow_passives_fast. A start that is both fast and free of overshoot still needs a kick whose depth tracks the settled mirror gate.
- `vref` rejects supply ripple by 45.4 dB at worst from 1 to 50 MHz (fast_hot_low). The regulators with the cell still miss 30 dB on `vreg` and 32 dB on `vclk` at fast_hot_low and slow_passives_fast (see the regulator note). The follower's own 30 mV/V is the largest term left at 1 MHz, and longer devices do not change it.
- The clamp's settling at slow_cold (1.18 µs to 20 mV from a tune node at 0 V) is set by the pump's clamp switch, not by `vclamp`.
- Supply current 2 µs after `en` falls is up to 2.9 µA at 125 °C. This is device leakage in the large mirrors.
- `en` must not rise before `vdd` is in range (see the supply ramp above). A supply detector on the bypass timer would remove this condition.
- Not run with this version of the cell: any mismatch sample (the samples above are from the single-stage filter), a loop-gain analysis of the core and of the vref follower, and any layout.
