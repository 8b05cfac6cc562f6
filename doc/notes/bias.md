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
| `vref` | output | 0.600 V, RC filtered | two regulator inputs (20 µm NMOS, drain on `vdd`) with 2 pF each |
| `vclamp` | output | 0.600 V, buffered | the pump's clamp switch onto the loop filter (`cp` and `lpf`) |
| `vss` | supply | 0 V | |

The ports and currents are unchanged from the first version. `vref` moved from 1.0 V to 0.6 V, so each regulator must divide its output before comparing it with `vref`.

## Design

### Core

Two matched PMOS (`Ma`, `Mb`) feed nodes `a` and `b`. Node `a` carries one `pnpMPA` (`Q1`) and 125 kΩ (`R1a`) to ground. Node `b` carries 19.1 kΩ (`R0`) in series with 24 parallel `pnpMPA` (`Q2_1` to `Q2_24`), and a second 125 kΩ (`R1b`). An amplifier drives the common gate `pg` so that `a` and `b` are equal. Each branch then carries ΔVbe/R0 (4.4 µA, proportional to absolute temperature) plus Vbe/R1 (5.4 µA, falling with temperature), 9.8 µA in all at typical. A third matched PMOS (`Mr`) copies that current into 61.2 kΩ (`R2`), which gives `vbg` = 0.600 V. The length of `R0` sets the temperature slope and the length of `R2` sets the level, both chosen at the centre of the seven corners.

The ratio of 24 makes ΔVbe 82 mV at 27 °C, so an amplifier offset reaches `vbg` multiplied by R2/R0 = 3.2 rather than the 4.6 of a ratio of 8. Every `pnpMPA` is 10 × 10 µm, which puts Vbe between 0.50 V (125 °C) and 0.79 V (−40 °C). That range sits inside the NMOS amplifier's input range at 1.14 V: at 125 °C the tail keeps at least 162 mV across it, and at −40 °C and the slow process `pg` stays 206 mV above the tail node.

The core mirror devices are 64 µm × 4 µm with 5 kΩ of `rppd` in each source. The 50 mV across each resistor halves the effect of their threshold mismatch, which was the largest term of the mismatch run before it was added. A 3.7 pF capacitor on `a` (`Ca`) matches the emitter capacitance on `b`, so both nodes rise together at start.

### Amplifier

The core amplifier is a five-transistor stage with an NMOS input pair (`M1`, `M2`, 16 µm × 8 µm, in weak inversion), PMOS loads of 16 µm × 2 µm and a 20 µA tail. An NMOS input works here because the inputs sit at Vbe, never below 0.50 V. Its output is `pg`, with 1.8 pF (`Cc`) to `vdd`. The tails of all three amplifiers are mirrored from the core through `Mn` and the diode `Mnd`, and `Rn` (30 kΩ) limits them to about twice their current while `pg` is pulled low at start. Without `Rn` the first version settled with `pg` at 0.08 V (see the failures below).

### Currents

A second amplifier of the same kind forces `vbg` across `Rs` (61.0 kΩ `rppd`) through the master `Mm`. The outputs are copies of `Mm` with the same 1 µm length: five for `icp`, `itail` and `icml`, one for each regulator. Because the current is `vbg`/`Rs`, it moves with the resistor corner (44 to 56 µA) while `vbg` holds, and Icp times the filter's `rppd` resistor holds. The master has its own amplifier because the degenerated core mirror and the short output devices do not share a current ratio over temperature.

### vclamp

`vclamp` is a unity-gain follower (NMOS input 24 µm × 3 µm, loads 48 µm × 2 µm, 60 µA tail) with 7.4 pF on its output. The follower has a systematic offset of +1 to +7 mV over the corners and supply, so its input is taken from a tap (`R2t`) about 4 mV below `vbg`, which centres `vclamp` on 0.6 V. With the pump's clamp closed, `vclamp` sees only leakage in steady state. When the clamp closes onto a discharged tune node, the 60 µA tail recharges the loop filter.

### vref

`vref` is `vbg` through 650 kΩ (`Rf`) and 12 pF (`Cf`), a corner near 20 kHz. During start a transmission gate (`Mbn`, `Mbp`) ties `vref` to `vclamp`, so the filter capacitor is charged by the buffer, not through 650 kΩ. The gate opens when `ds`, `en` delayed through 200 kΩ and 6.4 pF, passes the first inverter's threshold, 0.58 to 0.94 µs after `en` rises over the corners. `vref` then starts from `vclamp` and relaxes to `vbg` with the filter's time constant, a difference of a few millivolts. `Mbp` has its own well on `vref`, so no junction ties `vref` to `vdd`.

### Start-up and enable

While `en` is high and node `a` is below one NMOS threshold, the weak `Ms1` holds `x` high and `Ms3` pulls `pg` down. Once `a` rises, `Ms2` pulls `x` low and the amplifier takes over. When `en` is low, `Moff` and `Moff2` hold both mirror gates at `vdd`, `Mnoff` and `Mcoff` clear the tail bias and `vclamp`, `Ms4` clears `x`, and `ds` discharges through `Rd`, which re-arms the bypass.

The cell has 42 transistors, 25 `pnpMPA`, 12 `rppd`, 6 `cap_cmim` and 3 wire loads. Each device's size and reason are written beside it in the schematic.

## Benches

| Bench | What it runs |
|---|---|
| `bias_op` | operating point at the corner's supply, then `vdd` swept from 1.14 to 1.26 V, with every output on its real load and the clamp closed onto the loop filter |
| `bias_start` | `en` raised at 0.2 µs through 1 kΩ with a 30 ns edge, the pump's clamp closed 1.23 µs later onto a tune node at 0 V, `en` lowered at 5 µs |
| `bias_psrr` | AC ripple on `vdd` (and on `en`, which comes from the same rail) from 100 kHz to 100 MHz, seen at `vref`, `vclamp`, `vbg` and `icp` |
| `bias_step` | a 10 mV supply step with a 1 ns edge, to check the core loop's damping |
| `bias_ramp` | `en` tied to `vdd` while `vdd` ramps from 0 V in 2 µs |

Run a bench by hand with `python3 -m menflat.run --corner CORNER bench/blocks/bias_op.spice`, and a mismatch sample with `--seed N`. `bias_op` is the cell's entry in `make crossings`.

## Results

Every figure below is from schematic simulation. The run folder of each is `build/run/BENCH-CORNER` (for example `build/run/bias_op-slow_cold`), and the mismatch samples are `build/run/bias_op-typical-seed1` to `-seed10`. The crossing runs of `bias_op` were made as `make crossings` makes them, with logs in `build/run/crossing-bias_op-CORNER.log`.

### Levels and currents (`bias_op`)

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| `vref` at the corner's supply | 0.6003 V | 0.5981 V | 0.6011 V | 0.5986 V | 0.6016 V | 0.6010 V | 0.5990 V |
| `vref` over 1.14 to 1.26 V | 0.6002 to 0.6003 | 0.5981 to 0.5986 | 0.6011 to 0.6019 | 0.5979 to 0.5986 | 0.6016 to 0.6022 | 0.6010 to 0.6016 | 0.5990 to 0.5997 |
| `vclamp` at the corner's supply | 0.5993 V | 0.5963 V | 0.6019 V | 0.5941 V | 0.6024 V | 0.5983 V | 0.6003 V |
| `vclamp` over 1.14 to 1.26 V | 0.5975 to 0.6010 | 0.5963 to 0.6007 | 0.5995 to 0.6019 | 0.5941 to 0.5967 | 0.6024 to 0.6067 | 0.5983 to 0.6028 | 0.5978 to 0.6003 |
| `icp` | 50.1 µA | 44.3 µA | 56.4 µA | 45.9 µA | 54.6 µA | 54.3 µA | 46.1 µA |
| `itail`, `icml` | 49.7, 49.7 µA | 43.9, 43.9 µA | 56.1, 56.0 µA | 45.5, 45.3 µA | 54.2, 54.2 µA | 53.8, 53.8 µA | 45.8, 45.7 µA |
| `ildo_osc`, `ildo_clk` | 10.0 µA | 8.85 µA | 11.3 µA | 9.16 µA | 10.9 µA | 10.8 µA | 9.21 µA |
| Supply current, outputs included | 297 µA | 257 µA | 341 µA | 275 µA | 319 µA | 311 µA | 283 µA |

Over every corner, crossing and supply, `vref` stays within 0.5979 to 0.6022 V (−0.35% to +0.37%) and `vclamp` within 0.5941 to 0.6067 V (−0.98% to +1.12%), against ±2%. `icp` changes by less than 0.5% over the supply range at every corner. The currents follow the resistor corner (wcs low, bcs high) and not temperature, as intended.

### Mismatch (`bias_op`, typical, seeds 1 to 10)

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| `vref` (V) | 0.6041 | 0.6000 | 0.5974 | 0.6040 | 0.5974 | 0.6040 | 0.6009 | 0.5973 | 0.6056 | 0.5980 |
| `vclamp` over 1.14 to 1.26 V, lowest | 0.6026 | 0.5976 | 0.5954 | 0.6005 | 0.5942 | 0.6004 | 0.5995 | 0.5937 | 0.6025 | 0.5965 |
| `vclamp` over 1.14 to 1.26 V, highest | 0.6061 | 0.6010 | 0.5989 | 0.6040 | 0.5977 | 0.6039 | 0.6030 | 0.5972 | 0.6060 | 0.6000 |
| `icp` (µA) | 50.8 | 50.8 | 48.8 | 49.3 | 49.5 | 50.8 | 49.7 | 49.8 | 50.0 | 49.6 |

The worst sample puts `vref` at +0.93% and `vclamp` at −1.05% and +1.02%. The kit models mismatch of the MOS devices and `rppd`, and none for `pnpMPA`.

The same ten seeds were also run at four other corners (`build/run/bias_op-CORNER-seedN`), each over the supply sweep:

| Corner | `vref` | `vclamp` | `icp` |
|---|---|---|---|
| slow | 0.5944 to 0.6038 V | 0.5926 to 0.6059 V | 43.2 to 45.0 µA |
| fast | 0.5980 to 0.6073 V | 0.5955 to 0.6070 V | 55.0 to 57.4 µA |
| slow_cold | 0.5948 to 0.6042 V | 0.5901 to 0.6020 V | 44.6 to 46.7 µA |
| fast_hot_low | 0.5979 to 0.6071 V | 0.5989 to 0.6118 V | 53.3 to 55.4 µA |

The worst of these, `vclamp` at +1.97% at fast_hot_low and 1.26 V, is just inside ±2%.

### Start, clamp and shutdown (`bias_start`)

Times are from `en` at 0.23 µs. A start time is the last entry into 0.600 V ± 2% for `vref` and `vclamp`, and into 2% of its settled value for `icp`.

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| `vref` start | 0.39 µs | 0.47 µs | 0.33 µs | 0.46 µs | 0.47 µs | 0.51 µs | 0.37 µs |
| `vclamp` start | 0.37 µs | 0.45 µs | 0.32 µs | 0.40 µs | 0.46 µs | 0.49 µs | 0.36 µs |
| `icp` start | 0.35 µs | 0.37 µs | 0.31 µs | 0.37 µs | 0.43 µs | 0.44 µs | 0.34 µs |
| Bypass released | 0.73 µs | 0.93 µs | 0.58 µs | 0.94 µs | 0.59 µs | 0.62 µs | 0.87 µs |
| `vref` peak during start | 0.71 V | 0.64 V | 0.85 V | 0.71 V | 0.74 V | 0.73 V | 0.68 V |
| `vref` while the clamp acts | 0.5995 to 0.5998 | 0.5966 to 0.5968 | 0.6019 to 0.6022 | 0.5941 to 0.5949 | 0.6035 to 0.6041 | 0.6016 to 0.6018 | 0.6003 to 0.6005 |
| `vclamp` lowest after the clamp closes | 0.449 V | 0.573 V | 0.480 V | 0.458 V | 0.430 V | 0.574 V | 0.488 V |
| `vclamp` back within ±2% | 0.86 µs | 0.54 µs | 0.52 µs | 1.24 µs | 0.77 µs | 0.32 µs | 0.77 µs |
| Tune within 20 mV of `vclamp` | 0.73 µs | 0.22 µs | 0.46 µs | 1.18 µs | 0.71 µs | 0.19 µs | 0.64 µs |
| Tune within 12 mV of `vclamp` | 0.90 µs | 0.47 µs | 0.59 µs | 1.49 µs | 0.87 µs | 0.37 µs | 0.83 µs |
| Supply current 2 µs after `en` falls | 0.35 µA | 1.37 µA | 0.05 µA | 0.05 µA | 2.12 µA | 0.33 µA | 2.34 µA |

Every output starts within 0.51 µs, against 1 µs. With mismatch (seeds 1 to 5 at typical, slow_cold and slow_passives_fast, `build/run/bias_start-CORNER-seedN`) the latest start is 0.54 µs, for `vref` at slow_passives_fast. The clamp times start from a tune node at 0 V, the far end of its range. They are set mostly by the pump's clamp switch (10 µm NMOS with 0.54 V of gate drive at 1.14 V) and the filter's 8.4 kΩ and 28 pF, whose time constant alone is 0.24 µs. At the slow process and −40 °C the switch is close to its threshold and the clamp is slowest.

### Supply rejection (`bias_psrr`)

Ripple gain from `vdd` in dB. For `icp` it is the ripple current relative to 50 µA per volt of ripple.

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| `vref` at 1 MHz | −54.5 | −54.8 | −53.8 | −55.9 | −52.5 | −52.7 | −55.8 |
| `vref` at 50 MHz | −57.2 | −58.0 | −56.1 | −58.3 | −55.7 | −56.2 | −57.9 |
| `vref`, worst from 1 to 50 MHz | −54.1 | −54.8 | −52.9 | −55.0 | −52.5 | −52.7 | −54.8 |
| `vclamp`, worst from 1 to 50 MHz | −18.4 | −21.3 | −15.5 | −14.9 | −20.9 | −21.2 | −15.3 |
| `vbg`, worst from 1 to 50 MHz | −15.9 | −18.2 | −13.3 | −12.9 | −18.4 | −18.6 | −12.7 |
| `icp`, worst from 1 to 50 MHz | −6.9 | −9.6 | −5.9 | −5.5 | −8.1 | −8.1 | −6.0 |

`vref` rejects ripple by at least 52.5 dB from 1 to 50 MHz, so behind a regulator's gain of 1/0.6 it adds at most −48 dB to the regulated rail. The level is flat from 100 kHz up, which points to capacitive coupling rather than the core: the regulator inputs' gate-drain capacitance, with their drains on `vdd` in the bench, against the 16 pF on `vref`. `vclamp` and `vbg` peak near 4 to 7 MHz, where the core loop runs out of gain. A 10 mV ripple moves `vclamp`, and tune during the band search, by at most 1.8 mV.

### Supply step (`bias_step`)

After a 10 mV step, `vbg` swings back below its final value by 0.02 (slow) to 0.35 (fast_passives_slow) of its first peak, and settles within about 0.3 µs. The first peak includes the step's direct coupling, so the ratio is a check on the loop's damping, not a phase margin. No loop-gain analysis was run.

### Supply ramp with `en` high (`bias_ramp`)

`en` must rise after `vdd` has reached its range. If `en` is tied to a supply that ramps from 0 V in 2 µs, the core and `vclamp` start normally, but the bypass timer runs during the ramp and releases `vref` before the core has settled. One microsecond after the ramp ends `vref` is 0.601 V at typical and 0.627 V at slow, but 0.495 V at fast, 0.586 V at slow_cold, 0.308 V at fast_hot_low, 0.329 V at slow_passives_fast and 0.417 V at fast_passives_slow. It then approaches 0.6 V with the filter's 8 µs time constant, and while it does, the 650 kΩ filter draws current from `vbg` and pulls it and `vclamp` down by up to 21 mV. In the architecture plan the sequencer raises `en`, so `en` follows the supply as long as the logic's reset holds it low during the ramp.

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

## Open items

- During start, `vref` peaks at 0.64 to 0.85 V between 0.17 and 0.35 µs after `en`, while the bypass ties it to a `vclamp` that follows the core's overshoot. The regulators see this as a reference step above its final value.
- The clamp's settling at slow_cold (1.18 µs to 20 mV from a tune node at 0 V) is set by the pump's clamp switch, not by `vclamp`.
- Supply current 2 µs after `en` falls is up to 2.3 µA at 125 °C. This is device leakage in the large mirrors.
- `en` must not rise before `vdd` is in range (see the supply ramp above). A supply detector on the bypass timer would remove this condition.
- Not run: `bias_op` mismatch at slow_passives_fast and fast_passives_slow, `bias_start` mismatch at the other corners, a loop-gain analysis of the core, and any layout.
