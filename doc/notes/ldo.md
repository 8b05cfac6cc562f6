# ldo

The regulator drops the 1.2 V rail to 1.0 V through a PMOS pass device. It compares a 3:5 `rppd` divider of its output with the 0.6 V `vref` of the bandgap, so `vreg` is `vref` / 0.6. It is used twice: `ldo_osc` feeds the oscillator and the CML divider (about 6 mA), and `ldo_clk` feeds fabbuf and tspc1 to tspc4 (1.1 to 3 mA).

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd` | supply | 1.2 V rail, 1.14 to 1.26 V |
| `en` | input | 1.2 V logic, high to regulate |
| `vref` | input | 0.6 V from the bandgap, gate load and 1.9 pF only |
| `ibias` | input | 10 µA sourced by bias into a diode NMOS |
| `vreg` | output | regulated 1.0 V |
| `vss` | supply | ground |

## Design

The output capacitor is the dominant pole. `Co` is 5 nF of `sg13_lv_nmos` gate (400,000 µm² at about 12.5 fF/µm²) and holds the load's high-frequency current. Everything between the divider and the pass gate stays wideband, with a gain of about 10 above 1 MHz, so the loop crosses over at 3 to 41 MHz, rising with load. The crossover is set by the pass device's transconductance against `Co`.

The error amplifier is an NMOS pair (`Min` on the divider tap `fb`, `Mref` on `vref`) with PMOS diode loads, folded into a symmetrical transconductor: `M5` copies the `Mref` side into node `x`, and `M6`, `M9` and `M10` copy the `Min` side out of it, both at twice the pair current. `x` drives `M7`, which sinks the current of the gate diode `M8`. The pass device `Mp` is 20 times `M8`, so the gate node has the diode's low impedance and follows `vdd`, and most of `Mp`'s gate capacitance is referred to `vdd` as well. There is no feed-forward path whose cancellation depends on a gm or gds.

Node `x` is loaded by the output resistance of `M5` and `M10` at DC, and by `Rlo` (38 kΩ) above the lag zero, because `Clag` (53 pF of NMOS gate) holds the far end of `Rlo`. This lag doublet, with its zero near 80 kHz, raises the DC loop gain to 32 to 58 dB while the gain near crossover is that of the wideband path.

`Ct` and `Cb` make the divider capacitive in the same 3:5 ratio above its RC corner, so `Min`'s gate capacitance adds no pole in the loop. `Cvr` (1.9 pF) holds `vref` against the ripple that the pair's drains couple back through the 10 kΩ or more of the bandgap's output. `Mlim` in `M7`'s source limits `M7` to about 3 mA, and so the pass current while the output charges at start.

When `en` is low, `Moff` holds the pass gate at `vdd`, `Mbo` stops every mirror, `Mxz` holds `x` low and `Mdis` discharges `vreg`. The output then falls through its load (to 0.49 to 0.56 V 2 µs after `en` falls with 1 kΩ), or through `Mdis` alone with no load (0.55 to 0.79 V after 4 µs), so a restart may find `vreg` partly charged. With `en` low and no load `vreg` settles at 14 mV or less and the cell draws at most 19 µA besides `ibias` (`ldo_dc`).

### Sizes

| Device | Size | Reason |
|---|---|---|
| `Mp` | 5000 µm / 0.2 µm | gm/gds of 8.1 at 6 mA and 11.9 at 3 mA with 140 mV across it at ss and 125 °C, against 4.0 and 7.0 for 2000 µm; at the same gate area longer devices gave less |
| `M8` | 250 µm / 0.2 µm | 1/20 of `Mp`, so the gate pole stays above crossover at 8 mA and 1.26 V at 5% of the load current |
| `M7` | 50 µm / 0.13 µm | needs `x` above 0.2 V at light load at the fast process and 125 °C, where `M10` must stay saturated |
| `Mlim` | 300 µm / 0.5 µm | 3 mA limit for `M7`; 1.5 mA halved the start current but cost 1.7 dB of rejection by degenerating `M7` |
| `Min`, `Mref` | 20 µm / 0.5 µm | 38 µA each, wide enough to leave the tail its drain headroom at the 0.6 V common mode |
| `Mt` | 15.12 µm / 1 µm | 7.56 times `M0`, 76 µA |
| `M3`, `M4` | 8 µm / 0.5 µm | drain headroom for the pair; 4 µm / 1 µm put the pair in triode |
| `M5`, `M6` | 16 µm / 0.5 µm | twice the loads; a 1 µm length cost 20° of phase margin |
| `M9`, `M10` | 22 µm / 1 µm | `d3` inside the range that `x` spans from 0.5 to 8 mA, which centres the systematic offset between the corners |
| `Rlo`, `Clag` | 38 kΩ, 53 pF | `Rlo` sets the gain above the lag zero, and with it the rejection below 5 MHz |
| `Rt1` to `Rb3` | 5 × 18 kΩ, 1 µm wide | equal units for a ratio that tracks, about 11 µA |
| `Co` | 400,000 µm² NMOS gate | 5 nF, above the plan's 2 nF: the phase margin at the cold corners and the rejection below 5 MHz at the hot ones both rest on `Co`, because more capacitance allows more gain for the same crossover |

The cell draws 0.38 mA besides a 0.5 mA load and 0.71 mA besides 6 mA at typical (`ldo_dc-typical`). At the fast process and 125 °C this rises to 0.77 and 1.06 mA, mostly gate leakage of `Co` (about 0.35 mA in a trial deck with 4 nF).

## Testbenches

Every bench drives `vref` from 0.6 V through 10 kΩ and `ibias` with 10 µA from `vdd`. All but `ldo_oscload` load the output with a current sink, or a resistor where the output starts from 0 V. `make ldo` runs all but `ldo_oscload` at the three corners and the four crossings. `ldo_loop` includes a copy of the netlist in which `Min`'s gate is a port of its own (`build/netlist/ldo_open.spice`, which `make ldo` builds), and breaks the loop there with 1 kH and 1 F.

| Bench | What it measures |
|---|---|
| `ldo_dc` | `vreg` at 0.5, 1, 3, 6 and 8 mA at 1.14, 1.2 and 1.26 V, quiescent current, dropout at 6 mA (supply minus `vreg` where `vreg` has fallen 10 mV below its value at 1.14 V), shutdown |
| `ldo_loop` | loop gain, crossover and phase margin at the same loads at 1.14 and 1.26 V |
| `ldo_psrr` | rejection at 1.14 V from 0.1 to 100 MHz: `ldo_osc` at 6 mA (`rej1`), `ldo_clk` at 3 mA (`rej2`) and 1.1 mA (`rej3`), small signal |
| `ldo_ripple` | the same with 10 mV pk-pk of sine on 1.14 V at 1, 5, 20 and 50 MHz, `ldo_osc` at 6 mA and `ldo_clk` at 3 mA, in a transient |
| `ldo_start` | `en` rising in 1 ns with 1 kΩ, 167 Ω and no load, start time to within 10 mV of final, peak supply current of the three, then `en` falling |
| `ldo_step` | the oscillator's start, 0 to 5 mA in 1 ns: droop, time to within 10 and 2 mV, then 5 to 0 mA |
| `ldo_oscload` | `ldo_osc` started by `en` with the oscillator, bank, coil and CML divider (into fabbuf) as its load and their bias currents starting with `en`, then a 1 ns kick that starts the tank at 0.3 µs; about 5 minutes a corner |
| `ldo_system_psrr` | both instances on the real bias cell (`ildo_osc`, `ildo_clk` and `vref` from `bias`, the other bias outputs into diode loads, `en` on `vdd`), 1.14 V at every corner: rejection of `vreg` at 6 mA, `vclk` at 3 mA and then 1.1 mA, and of `vref`, from 0.1 to 100 MHz |
| `ldo_system_start` | the same pair started by `en` at 0.2 µs through 1 kΩ with a 30 ns edge, `vreg` into 167 Ω and `vclk` into 909 Ω: peaks of `vbg`, `vref`, `vreg` and `vclk`, time above 1.05 V, and the start to within 1% of the value at 4.2 µs |

## Results

Every figure comes from schematic simulation with the kit's devices, junction areas computed by the kit and the wire loads in the cell. Runs are named bench-corner and sit in `build/run/`.

| Corner | `vreg` at 0.5 to 8 mA and 1.14 to 1.26 V | Dropout at 6 mA | Phase margin | DC loop gain | Loop gain at 1 MHz, 1 / 3 / 6 mA |
|---|---|---|---|---|---|
| typical | 0.9911 to 1.0013 V | 26 mV | 55.1 to 77.0° | ≥ 41.8 dB | 17.5 / 23.9 / 27.3 dB |
| slow | 0.9906 to 1.0040 V | 39 mV | 57.5 to 78.7° | ≥ 38.5 dB | 15.1 / 21.9 / 25.1 dB |
| fast | 0.9916 to 1.0000 V | 20 mV | 54.4 to 76.0° | ≥ 43.3 dB | 19.2 / 25.1 / 28.5 dB |
| slow_cold | 0.9901 to 0.9984 V | 23 mV | 48.3 to 74.1° | ≥ 43.8 dB | 20.2 / 26.4 / 29.8 dB |
| fast_hot_low | 0.9928 to 1.0073 V | 35 mV | 63.2 to 83.9° | ≥ 32.1 dB | 14.1 / 20.7 / 23.8 dB |
| slow_passives_fast | 0.9906 to 1.0040 V | 39 mV | 61.5 to 79.3° | ≥ 38.5 dB | 14.4 / 21.1 / 24.3 dB |
| fast_passives_slow | 0.9916 to 1.0001 V | 20 mV | 50.8 to 74.5° | ≥ 43.3 dB | 19.7 / 25.7 / 29.1 dB |

The smallest phase margins fall at 8 mA and 1.26 V. The loop gain at 1 MHz is at least 8.5 (18.6 dB) from 3 mA up at every run. It is 14.1 to 20.2 dB at 1 mA and 9.3 to 15.9 dB at 0.5 mA.

Rejection at 1.14 V (`ldo_psrr`), in dB at 1, 5, 20 and 50 MHz, and the worst point over the range that the specification asks of each instance:

| Corner | `ldo_osc`, 6 mA | worst 1 to 5 MHz | `ldo_clk`, 3 mA | worst 1 to 50 MHz | `ldo_clk`, 1.1 mA | worst 1 to 50 MHz |
|---|---|---|---|---|---|---|
| typical | 34.6 / 36.6 / 34.4 / 33.1 | 34.6 | 37.3 / 40.1 / 36.2 / 37.6 | 35.6 | 40.9 / 44.2 / 38.9 / 43.6 | 38.7 |
| slow | 31.6 / 33.2 / 31.4 / 32.9 | 31.6 | 34.8 / 37.1 / 34.4 / 37.8 | 34.3 | 38.6 / 40.9 / 38.8 / 44.5 | 37.9 |
| fast | 36.1 / 38.1 / 36.5 / 33.5 | 36.1 | 38.5 / 41.2 / 37.7 / 37.4 | 36.3 | 41.9 / 45.6 / 39.2 / 42.8 | 39.2 |
| slow_cold | 35.6 / 38.0 / 35.6 / 32.2 | 35.6 | 38.0 / 41.2 / 37.0 / 36.5 | 35.4 | 41.5 / 45.8 / 38.8 / 42.4 | 38.7 |
| fast_hot_low | 31.5 / 32.8 / 32.1 / 33.7 | 31.5 | 34.2 / 36.0 / 34.9 / 38.0 | 34.2 | 36.1 / 38.6 / 38.7 / 43.5 | 36.1 |
| slow_passives_fast | 30.9 / 32.1 / 31.5 / 33.4 | 30.9 | 34.1 / 35.8 / 34.8 / 38.1 | 34.1 | 37.7 / 40.0 / 39.2 / 44.6 | 37.7 |
| fast_passives_slow | 36.8 / 39.6 / 36.4 / 32.9 | 36.8 | 39.2 / 43.1 / 37.4 / 37.0 | 35.8 | 42.7 / 47.4 / 38.7 / 42.6 | 38.7 |

The 10 mV pk-pk transient (`ldo_ripple`) gives the same rejection as the small-signal figures to within 0.1 dB at every frequency and run, for example 30.9 dB for `ldo_osc` and 34.0 dB for `ldo_clk` at 1 MHz at slow_passives_fast.

Below 5 MHz the rejection is the gain of about 10 times `Mp`'s gm/gds times the divider's 0.6, which falls at 125 °C because the pair's transconductance does. Above the crossover it is `Co`'s admittance against `Mp`'s gds, plus the part of gm that the gate's 10 to 15% tracking error lets through (`Mp`'s drain overlap to the quiet output).

Start and load step (`ldo_start`, `ldo_step`, each at the corner's own supply):

| Corner | Start to within 10 mV, 1 / 6 mA | Start current, three cells | Droop, 0 to 5 mA | Below the loaded level | Within 2 mV | Rise, 5 to 0 mA |
|---|---|---|---|---|---|---|
| typical | 0.16 / 0.18 µs | 185 mA | 20 mV | 6.8 mV | 1.9 µs | 4.8 mV |
| slow | 0.22 / 0.39 µs | 171 mA | 32 mV | 9.7 mV | 2.7 µs | 4.7 mV |
| fast | 0.13 / 0.13 µs | 200 mA | 14 mV | 4.9 mV | 1.3 µs | 3.6 mV |
| slow_cold | 0.17 / 0.18 µs | 165 mA | 17 mV | 5.7 mV | 1.6 µs | 3.2 mV |
| fast_hot_low | 0.16 / 0.23 µs | 189 mA | 24 mV | 6.8 mV | 2.0 µs | 5.5 mV |
| slow_passives_fast | 0.23 / 0.63 µs | 171 mA | 34 mV | 12.1 mV | 2.7 µs | 6.9 mV |
| fast_passives_slow | 0.15 / 0.15 µs | 200 mA | 13 mV | 4.1 mV | 1.0 µs | 2.6 mV |

With the oscillator and divider as its load (`ldo_oscload-typical` and `ldo_oscload-slow`, 5.6 and 5.5 mA from the rail), `vreg` is 0.985 and 0.980 V 0.25 µs after `en` and rises to 0.987 and 0.984 V by 0.75 µs with the lag doublet, and at typical to 0.991 V by 1.95 µs (a 2 µs run of the same deck, `oscload2`, trial). The oscillator's start, with 1.25 and 1.06 V pk-pk differential at the end, moves `vreg` up by 3 to 4 mV and never below its level before the kick, because the tail current flows from the moment `vreg` rises.

In `ldo_step` the droop is taken from the unloaded level, which sits 9 to 22 mV above the 5 mA level. After the step `vreg` is within 10 mV of its loaded level in under 12 ns, or after 0.33 µs at slow_passives_fast. The last 10 mV settle with the lag doublet, in 1.2 to 2.7 µs to within 2 mV. No step rings.

### With the bias cell

The other benches hold `vref` at an ideal 0.6 V behind 10 kΩ. In the system the bandgap's own supply ripple reaches `vref` and is multiplied by 1/0.6 at both outputs, and its start-up transient reaches the rails. The table gives both system benches with the bias cell before and after its followers got a tail bias of their own (commit `471d7f7`, see the bias note), as runs `ldo_system_psrr-v4-CORNER` and `ldo_system_start-v4-CORNER` before and `-v5-CORNER` after, all schematic. Rejection is the worst point from 1 to 5 MHz for `vreg` and from 1 to 50 MHz for `vclk`, and falls at 1 MHz in every run. The start is the later of `vreg` and `vclk`. The last column comes from the model's own regulator deck, run by hand as `regulators-v4-CORNER` and `regulators-v5-CORNER`: the bias start (`vref` within 2% and `icp` within 5%) and the regulator start (both outputs within 2%), each from `en`.

| Corner | `vreg`, 6 mA, dB | `vclk`, 3 mA, dB | `vclk`, 1.1 mA, dB | Peak `vreg` / `vclk` | Time above 1.05 V | Start to 1% | Model's bias + regulator start |
|---|---|---|---|---|---|---|---|
| typical | 32.11 → 32.11 | 33.97 → 33.97 | 36.1 → 36.1 | 0.989 / 0.996 → 0.989 / 0.996 V | 0 → 0 ns | 0.33 → 0.48 µs | 308 + 309 → 330 + 384 ns |
| slow | 30.25 → 30.26 | 32.68 → 32.69 | 35.3 → 35.3 | 0.982 / 0.991 → 0.982 / 0.991 V | 0 → 0 ns | 0.94 → 0.90 µs | 501 + 678 → 446 + 572 ns |
| fast | 32.69 → 32.68 | 34.11 → 34.10 | 35.9 → 35.9 | 1.047 / 1.054 → 1.020 / 1.026 V | 55 → 0 ns | 0.48 → 0.43 µs | 416 + 411 → 381 + 367 ns |
| slow_cold | 32.97 → 32.98 | 34.56 → 34.56 | 36.6 → 36.6 | 1.080 / 1.088 → 0.980 / 0.985 V | 228 → 0 ns | 0.75 → 0.48 µs | 587 + 579 → 349 + 413 ns |
| fast_hot_low | 29.99 → 29.99 | 31.95 → 31.95 | 33.3 → 33.3 | 0.987 / 0.996 → 0.989 / 1.001 V | 0 → 0 ns | 0.61 → 0.42 µs | 489 + 552 → 353 + 368 ns |
| slow_passives_fast | 29.32 → 29.33 | 31.77 → 31.78 | 34.5 → 34.4 | 0.992 / 1.004 → 1.027 / 1.040 V | 0 → 0 ns | 0.36 → 0.63 µs | 397 + 360 → 577 + 549 ns |
| fast_passives_slow | 33.53 → 33.53 | 35.03 → 35.03 | 37.0 → 37.0 | 0.993 / 1.000 → 0.993 / 0.999 V | 0 → 0 ns | 0.34 → 0.53 µs | 310 + 331 → 448 + 479 ns |

Neither rail passes 1.05 V at any corner or crossing. The highest peak is 1.040 V on `vclk` at slow_passives_fast, where the followers get the most start current. Five mismatch samples there reach 1.047 V, and at the other end of the supply range, which the corners do not cover, the rails reach 1.056 V at slow_passives_fast with 1.26 V and 1.058 V at fast with 1.14 V (see the bias note). Rejection is unchanged to within 0.01 dB, so `vreg` still misses 30 dB at slow_passives_fast (29.33 dB) and fast_hot_low (29.99 dB), and `vclk` at 3 mA misses 32 dB there (31.78 and 31.95 dB). With an ideal `vref` the same cell gives 30.9 and 31.5 dB for `vreg` there (`ldo_psrr`), so the shortfall is the bias cell's ripple together with the regulator's own margin.

The sequencer raises `en_bias` and `en_ldo` together and starts the band search 128 logic cycles later, 1.65 µs at 155.52 MHz, since the logic clock is the reference divided by two (it waited 96 cycles, 1.23 µs, until the oscillator's tail filter was shorted during the search, vco note). The model sets its regulators ready `bias_start` + `ldo_start` after `en` and only then starts its oscillator. Both times come from the same deck and count from the same `en` edge, so the sum counts the bias start twice and is a conservative bound. At slow it is 0.45 + 0.57 µs, against 0.50 + 0.68 µs before, and the model's cold start locks in 7.14 µs (bench `model` at commit `471d7f7`, schematic cells with the extracted bank). With 9.7 pF for `C2` the slow sum was 0.73 + 0.84 µs and the model's cold start ended without lock.

## Failures met

These were found in schematic trial runs of this version.

| Failure | Cause | Fix |
|---|---|---|
| Loop crossover at 90 to 300 MHz and negative phase margin in the first trial | The output MOS capacitor had its gate on the drain pin, which gave 0.08 fF/µm² instead of 12.5. | The kit's pin order is drain, gate, source, bulk; `Co` and `Clag` have their gate on the second pin. |
| Rejection of 16 to 24 dB at 20 and 50 MHz, with 0.25 V/V of ripple at `x` at 5 MHz | 4 µm / 1 µm diode loads left 0.1 V across the pair, which then ran in triode, and the two halves of the transconductor picked up unequal ripple. | Loads widened to 8 µm / 0.5 µm. |
| `vref` carried 37 mV/V of the supply ripple at 50 MHz | The pair's drain ripple reached the gate of `Mref` through its overlap capacitance against the 10 kΩ source. | `Cvr`, 1.9 pF of `cap_cmim`, on `vref` inside the cell. |
| 0.86 A from the rail at start for three cells, with 40 mV of overshoot | At start `fb` is at 0 V, the transconductor drives `x`, and so `M7`, to the rail, and the pass current is a multiple of `M7`'s. | `Mlim` limits `M7` to about 3 mA. |
| With 3 nF, a 3000 µm pass and 12 kΩ in `Rlo`: rejection of `ldo_osc` 25.5 to 27.5 dB at the hot corners, of `ldo_clk` 27.3 to 30.8 dB near 20 MHz, phase margin 40° at slow_cold | The gain that the rejection below 5 MHz needs moved the crossover at 8 mA past the gate pole. | `Co` raised to 4.5 nF, the pass to 4000 µm at 20 times `M8`, `Rlo` to 34 kΩ and the tail to 76 µA. |
| With 4.5 nF, `ldo_osc` at slow_passives_fast had 30.0 dB at 1 MHz in both the AC and the transient bench | Same trade as above, at the hot corner with fast resistors. | `Co` to 5 nF, the pass to 5000 µm and `Rlo` to 38 kΩ, which gave 0.9 dB there at the same smallest phase margin. |
| `vreg` 2.4% high at light load at fast_hot_low | `x` sat at 0.15 to 0.18 V, where `M10` leaves saturation, because a 100 µm `M7` still carried 28 to 47 µA there. | `M7` halved to 50 µm. A 0.2 µm length made it worse, since the kit's devices lose threshold with length. |
| A lag made of a PMOS diode with its own current sources instead of `Rlo` gave 37 dB at 1 MHz at typical | The PMOS current source from `vdd` coupled supply ripple into `x` that happened to cancel the pass device's. With a 2 µm source the rejection fell to 27 dB. | Not kept, because it is a cancellation that depends on a gds. |
| 1.5% offset at the slow corner and 0.5 mA | `x` sits 0.2 V below the NMOS mirror's diode at light load and the mirrors' output resistance is low. | `M9` and `M10` sized so that `d3` lies inside the range of `x`. Mirrors of 1 µm length halved the offset but cost 20° of phase margin. |
| With the bias cell, the rails reached 1.088 V at slow_cold (0.23 µs above 1.05 V) and 1.054 V at fast during start (`ldo_system_start-v4-slow_cold`, `-fast`) | The regulators follow `vref`, and `vref` followed the bias cell's start-up overshoot to 0.662 V. A start-up floor on the bias cell's mirror gate (1.001 V) and a 9.7 pF second filter capacitor (1.030 V) both pushed the model's bias and regulator start past the sequencer's wait at slow. | The bias cell's followers got a tail bias of their own behind `rhigh`, which limits their start current at the cold corners (see the bias note). The rails now peak at 1.040 V at worst. |

The benches had faults of their own, all fixed: `alter` on a source was lost on the `reset` that followed, so `ldo_dc` first reported a shutdown at 1.01 V, and a `meas` on a band edge failed when the step never crossed it.

## Open items

- The accuracy holds with little margin: `vreg` spans 0.9901 to 1.0073 V over every corner, load and supply, and reaches its low end at slow_cold, 8 mA and 1.14 V. Centring it more (a 19 µm `M9` and `M10`, trial deck) put fast_hot_low over 1% at 1.26 V. The bandgap's own ±2% comes on top.
- The rejection of `ldo_osc` has 0.9 to 1.6 dB of margin at slow, fast_hot_low and slow_passives_fast, and the smallest phase margin is 48.3° (slow_cold, 8 mA, 1.26 V). With 10% less `ibias` (9 µA, the bias cell's figure at slow today) the rejection falls by about 0.15 dB and `vreg` by about 0.7 mV (trial deck of the 4.5 nF version at slow, slow_passives_fast and fast_hot_low).
- `Co` takes 0.40 mm², two and a half times the plan's 0.16 mm², so the two regulators need 0.80 mm² of MOS capacitance.
- The cell draws 0.71 mA besides 6 mA at typical, more than the plan's power line for the regulators and bias.
- The start current peaks at 165 to 200 mA for three cells (about 55 to 67 mA each). A lower limit costs rejection through `M7`'s degeneration.
- Only `ldo_oscload` loads the regulator with the oscillator and divider, at typical and slow; the other benches use current sinks and resistors. `ldo_clk` has not been run with fabbuf and the TSPC stages as its load.
- The last 1% of the start settles with the lag doublet: with the oscillator as load `vreg` is 1.5 to 2% below 1.000 V 0.25 µs after `en`, 1.3 to 1.6% below at 0.75 µs and 0.9% below at 1.95 µs (typical), where `ldo_dc` puts the settled level near 0.993 V. Start within 1 µs holds for 10 mV (`ldo_start`) but not for the 1% window.
- With the bias cell in place, rejection misses 30 dB on `vreg` and 32 dB on `vclk` at fast_hot_low and slow_passives_fast (29.33 dB on `vreg` and 31.78 dB on `vclk` at slow_passives_fast, `ldo_system_psrr-v5-slow_passives_fast`). The rails' start peak is 1.040 V at worst (`ldo_system_start-v5-slow_passives_fast`), 10 mV inside 1.05 V.
