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

The output capacitor is the dominant pole. `Co` is 4.5 nF of `sg13_lv_nmos` gate (360,000 µm² at about 12.5 fF/µm²) and holds the load's high-frequency current. Everything between the divider and the pass gate stays wideband, with a gain of about 10 above 1 MHz, so the loop crosses over at 3 to 43 MHz, rising with load. The crossover is set by the pass device's transconductance against `Co`.

The error amplifier is an NMOS pair (`Min` on the divider tap `fb`, `Mref` on `vref`) with PMOS diode loads, folded into a symmetrical transconductor: `M5` copies the `Mref` side into node `x`, and `M6`, `M9` and `M10` copy the `Min` side out of it, both at twice the pair current. `x` drives `M7`, which sinks the current of the gate diode `M8`. The pass device `Mp` is 20 times `M8`, so the gate node has the diode's low impedance and follows `vdd`, and most of `Mp`'s gate capacitance is referred to `vdd` as well. There is no feed-forward path whose cancellation depends on a gm or gds.

Node `x` is loaded by the output resistance of `M5` and `M10` at DC, and by `Rlo` (34 kΩ) above the lag zero, because `Clag` (53 pF of NMOS gate) holds the far end of `Rlo`. This lag doublet, with its zero near 90 kHz, raises the DC loop gain to 32 to 58 dB while the gain near crossover is that of the wideband path.

`Ct` and `Cb` make the divider capacitive in the same 3:5 ratio above its RC corner, so `Min`'s gate capacitance adds no pole in the loop. `Cvr` (1.9 pF) holds `vref` against the ripple that the pair's drains couple back through the 10 kΩ or more of the bandgap's output. `Mlim` in `M7`'s source limits `M7` to about 3 mA, and so the pass current while the output charges at start.

When `en` is low, `Moff` holds the pass gate at `vdd`, `Mbo` stops every mirror, `Mxz` holds `x` low and `Mdis` discharges `vreg`. The output then falls through its load (to 0.45 to 0.52 V 2 µs after `en` falls with 1 kΩ), or through `Mdis` alone with no load (0.51 to 0.76 V after 4 µs), so a restart may find `vreg` partly charged. With `en` low and no load `vreg` settles at 11 mV or less and the cell draws at most 16 µA besides `ibias` (`ldo_dc`).

### Sizes

| Device | Size | Reason |
|---|---|---|
| `Mp` | 4000 µm / 0.2 µm | gm/gds of 7.0 at 6 mA and 10.8 at 3 mA with 140 mV across it at ss and 125 °C, against 4.0 and 7.0 for 2000 µm; at the same gate area longer devices gave less |
| `M8` | 200 µm / 0.2 µm | 1/20 of `Mp`, so the gate pole stays above crossover at 8 mA and 1.26 V at 5% of the load current |
| `M7` | 50 µm / 0.13 µm | needs `x` above 0.2 V at light load at the fast process and 125 °C, where `M10` must stay saturated |
| `Mlim` | 300 µm / 0.5 µm | 3 mA limit for `M7`; 1.5 mA halved the start current but cost 1.7 dB of rejection by degenerating `M7` |
| `Min`, `Mref` | 20 µm / 0.5 µm | 38 µA each, wide enough to leave the tail its drain headroom at the 0.6 V common mode |
| `Mt` | 15.12 µm / 1 µm | 7.56 times `M0`, 76 µA |
| `M3`, `M4` | 8 µm / 0.5 µm | drain headroom for the pair; 4 µm / 1 µm put the pair in triode |
| `M5`, `M6` | 16 µm / 0.5 µm | twice the loads; a 1 µm length cost 20° of phase margin |
| `M9`, `M10` | 22 µm / 1 µm | `d3` inside the range that `x` spans from 0.5 to 8 mA, which centres the systematic offset between the corners |
| `Rlo`, `Clag` | 34 kΩ, 53 pF | `Rlo` sets the gain above the lag zero; 12 kΩ left the rejection below 5 MHz 3 to 4 dB short at the hot corners |
| `Rt1` to `Rb3` | 5 × 18 kΩ, 1 µm wide | equal units for a ratio that tracks, about 11 µA |
| `Co` | 360,000 µm² NMOS gate | 4.5 nF, above the plan's 2 nF: the phase margin at the cold corners and the rejection near crossover both rest on `Co` |

The cell draws 0.37 mA besides a 0.5 mA load and 0.71 mA besides 6 mA at typical (`ldo_dc-typical`). At the fast process and 125 °C this rises to 0.72 and 1.02 mA, which includes the gate leakage of `Co`.

## Testbenches

Every bench drives `vref` from 0.6 V through 10 kΩ and `ibias` with 10 µA from `vdd`, and loads the output with a current sink (or a resistor where the output starts from 0 V). `make ldo` runs all five at the three corners and the four crossings. `ldo_loop` includes a copy of the netlist in which `Min`'s gate is a port of its own (`build/netlist/ldo_open.spice`, which `make ldo` builds), and breaks the loop there with 1 kH and 1 F.

| Bench | What it measures |
|---|---|
| `ldo_dc` | `vreg` at 0.5, 1, 3, 6 and 8 mA at 1.14, 1.2 and 1.26 V, quiescent current, dropout at 6 mA (supply minus `vreg` where `vreg` has fallen 10 mV below its value at 1.14 V), shutdown |
| `ldo_loop` | loop gain, crossover and phase margin at the same loads at 1.14 and 1.26 V |
| `ldo_psrr` | rejection at 1.14 V from 0.1 to 100 MHz: `ldo_osc` at 6 mA (`rej1`), `ldo_clk` at 3 mA (`rej2`) and 1.1 mA (`rej3`), small signal only |
| `ldo_start` | `en` rising in 1 ns with 1 kΩ, 167 Ω and no load, start time to within 10 mV of final, peak supply current of the three, then `en` falling |
| `ldo_step` | the oscillator's start, 0 to 5 mA in 1 ns: droop, time to within 10 and 2 mV, then 5 to 0 mA |

## Results

Every figure comes from schematic simulation with the kit's devices, junction areas computed by the kit and the wire loads in the cell. Runs are named bench-corner and sit in `build/run/`.

| Corner | `vreg` at 0.5 to 8 mA and 1.14 to 1.26 V | Dropout at 6 mA | Phase margin | DC loop gain | Loop gain at 1 MHz, 1 / 3 / 6 mA |
|---|---|---|---|---|---|
| typical | 0.9910 to 1.0013 V | 28 mV | 55.4 to 78.2° | ≥ 41.1 dB | 18.0 / 24.4 / 27.6 dB |
| slow | 0.9905 to 1.0040 V | 41 mV | 57.9 to 79.9° | ≥ 37.6 dB | 15.6 / 22.3 / 25.3 dB |
| fast | 0.9915 to 1.0001 V | 22 mV | 54.5 to 77.1° | ≥ 42.8 dB | 19.6 / 25.6 / 29.0 dB |
| slow_cold | 0.9901 to 0.9984 V | 25 mV | 48.0 to 75.2° | ≥ 43.4 dB | 20.8 / 26.9 / 30.3 dB |
| fast_hot_low | 0.9927 to 1.0075 V | 37 mV | 63.8 to 84.7° | ≥ 32.1 dB | 14.4 / 21.0 / 24.0 dB |
| slow_passives_fast | 0.9905 to 1.0040 V | 41 mV | 62.1 to 80.4° | ≥ 37.6 dB | 14.8 / 21.5 / 24.5 dB |
| fast_passives_slow | 0.9915 to 1.0001 V | 22 mV | 50.7 to 75.6° | ≥ 42.9 dB | 20.3 / 26.2 / 29.6 dB |

The smallest phase margins fall at 8 mA and 1.26 V. The loop gain at 1 MHz is at least 8.5 (18.6 dB) from 3 mA up at every run. It is 14.4 to 20.8 dB at 1 mA and 9.7 to 16.4 dB at 0.5 mA.

Rejection at 1.14 V (`ldo_psrr`), in dB at 1, 5, 20 and 50 MHz, and the worst point over the range that the specification asks of each instance:

| Corner | `ldo_osc`, 6 mA | worst 1 to 5 MHz | `ldo_clk`, 3 mA | worst 1 to 50 MHz | `ldo_clk`, 1.1 mA | worst 1 to 50 MHz |
|---|---|---|---|---|---|---|
| typical | 33.9 / 35.7 / 34.1 / 32.7 | 33.9 | 36.7 / 39.3 / 36.4 / 37.3 | 35.7 | 40.3 / 44.0 / 39.3 / 43.3 | 39.2 |
| slow | 30.8 / 32.3 / 30.9 / 32.3 | 30.8 | 34.1 / 36.3 / 34.3 / 37.3 | 34.1 | 38.0 / 40.8 / 38.9 / 44.0 | 38.0 |
| fast | 35.6 / 37.4 / 36.3 / 33.3 | 35.6 | 38.0 / 40.5 / 38.0 / 37.3 | 36.5 | 41.4 / 45.2 / 39.8 / 42.6 | 39.7 |
| slow_cold | 35.2 / 37.4 / 35.5 / 32.0 | 35.2 | 37.6 / 40.7 / 37.2 / 36.3 | 35.5 | 41.0 / 45.5 / 39.3 / 42.1 | 39.2 |
| fast_hot_low | 30.6 / 31.9 / 31.6 / 33.2 | 30.6 | 33.4 / 35.2 / 34.9 / 37.7 | 33.4 | 35.5 / 38.3 / 38.9 / 43.2 | 35.5 |
| slow_passives_fast | 30.0 / 31.1 / 31.0 / 32.9 | 30.0 | 33.3 / 35.0 / 34.7 / 37.7 | 33.3 | 37.0 / 39.7 / 39.4 / 44.1 | 37.0 |
| fast_passives_slow | 36.3 / 38.9 / 36.3 / 32.7 | 36.3 | 38.7 / 42.4 / 37.7 / 36.8 | 36.0 | 42.2 / 47.4 / 39.3 / 42.4 | 39.2 |

Below 5 MHz the rejection is the gain of about 10 times `Mp`'s gm/gds times the divider's 0.6, which falls at 125 °C because the pair's transconductance does. Above the crossover it is `Co`'s admittance against `Mp`'s gds, plus the part of gm that the gate's 10 to 15% tracking error lets through (`Mp`'s drain overlap to the quiet output).

Start and load step (`ldo_start`, `ldo_step`, each at the corner's own supply):

| Corner | Start to within 10 mV, 1 / 6 mA | Start current, three cells | Droop, 0 to 5 mA | Below the loaded level | Within 2 mV | Rise, 5 to 0 mA |
|---|---|---|---|---|---|---|
| typical | 0.16 / 0.20 µs | 182 mA | 21 mV | 7.6 mV | 2.0 µs | 5.6 mV |
| slow | 0.24 / 0.54 µs | 166 mA | 34 mV | 10.9 mV | 2.7 µs | 5.7 mV |
| fast | 0.12 / 0.13 µs | 196 mA | 14 mV | 5.5 mV | 1.4 µs | 4.2 mV |
| slow_cold | 0.17 / 0.19 µs | 162 mA | 18 mV | 6.3 mV | 1.8 µs | 3.8 mV |
| fast_hot_low | 0.17 / 0.35 µs | 185 mA | 26 mV | 7.9 mV | 2.1 µs | 6.5 mV |
| slow_passives_fast | 0.30 / 0.76 µs | 166 mA | 36 mV | 13.6 mV | 2.7 µs | 8.2 mV |
| fast_passives_slow | 0.15 / 0.16 µs | 196 mA | 14 mV | 4.6 mV | 1.2 µs | 3.2 mV |

The droop is taken from the unloaded level, which sits 9 to 23 mV above the 5 mA level. After the step `vreg` is within 10 mV of its loaded level in under 10 ns, or after 0.21 µs at slow and 0.50 µs at slow_passives_fast. The last 10 mV settle with the lag doublet, in 1.2 to 2.7 µs to within 2 mV. No step rings.

## Failures met

These were found in schematic trial runs of this version.

| Failure | Cause | Fix |
|---|---|---|
| Loop crossover at 90 to 300 MHz and negative phase margin in the first trial | The output MOS capacitor had its gate on the drain pin, which gave 0.08 fF/µm² instead of 12.5. | The kit's pin order is drain, gate, source, bulk; `Co` and `Clag` have their gate on the second pin. |
| Rejection of 16 to 24 dB at 20 and 50 MHz, with 0.25 V/V of ripple at `x` at 5 MHz | 4 µm / 1 µm diode loads left 0.1 V across the pair, which then ran in triode, and the two halves of the transconductor picked up unequal ripple. | Loads widened to 8 µm / 0.5 µm. |
| `vref` carried 37 mV/V of the supply ripple at 50 MHz | The pair's drain ripple reached the gate of `Mref` through its overlap capacitance against the 10 kΩ source. | `Cvr`, 1.9 pF of `cap_cmim`, on `vref` inside the cell. |
| 0.86 A from the rail at start for three cells, with 40 mV of overshoot | At start `fb` is at 0 V, the transconductor drives `x`, and so `M7`, to the rail, and the pass current is a multiple of `M7`'s. | `Mlim` limits `M7` to about 3 mA. |
| With 3 nF, a 3000 µm pass and 12 kΩ in `Rlo`: rejection of `ldo_osc` 25.5 to 27.5 dB at the hot corners, of `ldo_clk` 27.3 to 30.8 dB near 20 MHz, phase margin 40° at slow_cold | The gain that the rejection below 5 MHz needs moved the crossover at 8 mA past the gate pole. | `Co` raised to 4.5 nF, the pass to 4000 µm at 20 times `M8`, `Rlo` to 34 kΩ and the tail to 76 µA. |
| `vreg` 2.4% high at light load at fast_hot_low | `x` sat at 0.15 to 0.18 V, where `M10` leaves saturation, because a 100 µm `M7` still carried 28 to 47 µA there. | `M7` halved to 50 µm. A 0.2 µm length made it worse, since the kit's devices lose threshold with length. |
| A lag made of a PMOS diode with its own current sources instead of `Rlo` gave 37 dB at 1 MHz at typical | The PMOS current source from `vdd` coupled supply ripple into `x` that happened to cancel the pass device's. With a 2 µm source the rejection fell to 27 dB. | Not kept, because it is a cancellation that depends on a gds. |
| 1.5% offset at the slow corner and 0.5 mA | `x` sits 0.2 V below the NMOS mirror's diode at light load and the mirrors' output resistance is low. | `M9` and `M10` sized so that `d3` lies inside the range of `x`. Mirrors of 1 µm length halved the offset but cost 20° of phase margin. |

The benches had faults of their own, all fixed: `alter` on a source was lost on the `reset` that followed, so `ldo_dc` first reported a shutdown at 1.01 V, and a `meas` on a band edge failed when the step never crossed it.

## Open items

- The accuracy holds with little margin: `vreg` spans 0.9901 to 1.0075 V over every corner, load and supply, and reaches its low end at slow_cold, 8 mA and 1.14 V. Centring it more (a 19 µm `M9` and `M10`, trial deck) put fast_hot_low over 1% at 1.26 V. The bandgap's own ±2% comes on top.
- `ldo_osc` at 6 mA has 30.0 dB at 1 MHz at slow_passives_fast and 30.6 to 30.8 dB at slow and fast_hot_low.
- `Co` takes 0.36 mm², more than twice the plan's 0.16 mm².
- The start current peaks at 162 to 196 mA for three cells (about 55 to 65 mA each). A lower limit costs rejection through `M7`'s degeneration.
- The benches load the regulator with current sinks and resistors, not with the oscillator and dividers, and `ldo_psrr` is small signal only.
- With the bias cell's present 1.0 V `vref` the regulator would aim at 1.67 V. It needs the 0.6 V bandgap.
