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

The output capacitor is the dominant pole. `Co` is 3 nF of `sg13_lv_nmos` gate (240,000 µm² at about 12.5 fF/µm²) and holds the load's high-frequency current. Everything between the divider and the pass gate stays wideband, with its gain close to 10 above 1 MHz, so the loop crosses over at 2 to 45 MHz, rising with load, and the crossover is set by the pass device's transconductance against `Co`.

The error amplifier is an NMOS pair (`Min` on the divider tap `fb`, `Mref` on `vref`) with PMOS diode loads, folded into a symmetrical transconductor: `M5` copies the `Mref` side into node `x` and `M6`, `M9` and `M10` copy the `Min` side out of it, both at twice the pair current. `x` drives `M7`, which sinks the current of the gate diode `M8`. The pass device `Mp` is 31 times `M8`, so the gate node has the diode's low impedance and follows `vdd`, and `Mp`'s source-gate capacitance is also referred to `vdd`. There is no feed-forward path whose cancellation depends on a gm or gds.

Node `x` is loaded by the output resistance of `M5` and `M10` at DC and by `Rlo` (12 kΩ) above the lag zero, because `Clag` (53 pF of NMOS gate) holds the far end of `Rlo`. This lag doublet gives about 30 dB of gain at `x` at DC and about 17 dB above 250 kHz, so the DC loop gain is 39 to 56 dB (23 dB at the fast process, 125 °C and light load) while the gain near crossover is that of the wideband path. Its zero sits near 250 kHz and its pole about four times lower.

`Ct` and `Cb` make the divider capacitive in the same 3:5 ratio above its RC corner, so `Min`'s gate capacitance adds no pole in the loop. `Cvr` (1.9 pF) holds `vref` against the ripple that the pair's drains couple back through the 10 kΩ or more of the bandgap's output. `Mlim` in `M7`'s source limits `M7` to about 3 mA, and so the pass current while the output charges at start.

When `en` is low, `Moff` holds the pass gate at `vdd`, `Mbo` stops every mirror, `Mxz` holds `x` low and `Mdis` discharges `vreg`. The output then falls through its load (to 0.26 to 0.35 V 2 µs after `en` falls with 1 kΩ), or through `Mdis` alone with no load (0.31 to 0.67 V after 4 µs, so a restart may find `vreg` partly charged). The supply current with `en` low is at most 12 µA besides `ibias`, at fast_hot_low, and under 1.2 µA elsewhere (`ldo_dc`).

### Sizes

| Device | Size | Reason |
|---|---|---|
| `Mp` | 3000 µm / 0.2 µm | gm/gds of 5.7 at 6 mA and 9.2 at 3 mA with 140 mV across it at ss and 125 °C, where 2000 µm gave 4.0 and 7.0; longer devices gave less at the same gate area |
| `M8` | 96 µm / 0.2 µm | 1/31 of `Mp`: the gate pole stays about 2.5 times above crossover at 8 mA, at 3.2% of the load current |
| `M7` | 100 µm / 0.13 µm | weak inversion for gain, small enough that `x` stays above 100 MHz with `Rlo` |
| `Mlim` | 300 µm / 0.5 µm | 3 mA limit for `M7`; 1.5 mA halved the start current but cost 1.7 dB of rejection at 1 MHz by degenerating `M7` |
| `Min`, `Mref` | 20 µm / 0.5 µm | weak inversion at 27 µA, leaves 0.26 V across the tail at the 0.6 V common mode |
| `Mt` | 10.8 µm / 1 µm | 5.4 times `M0`, 54 µA |
| `M3`, `M4` | 8 µm / 0.5 µm | 0.3 V of drain headroom for the pair; 4 µm / 1 µm put the pair in triode |
| `M5`, `M6` | 16 µm / 0.5 µm | twice the loads; 1 µm length cost 20° of phase margin |
| `M9`, `M10` | 16 µm / 1 µm | sets `d3` inside the range that `x` spans from 0.5 to 8 mA, which centres the systematic offset |
| `Rlo`, `Clag` | 12 kΩ, 53 pF | gain of about 7 at `x` above the lag zero at 250 kHz |
| `Rt1` to `Rb3` | 5 × 18 kΩ, 1 µm wide | equal units for a ratio that tracks; about 11 µA |
| `Co` | 240,000 µm² NMOS gate | 3 nF, above the plan's 2 nF, because the rejection near crossover rests on `Co` against gds |

The cell draws 0.26 mA at 0.5 mA of load and 0.48 mA at 6 mA at typical (`ldo_dc-typical`), because the gate diode carries 1/31 of the load.

## Testbenches

Every bench drives `vref` from 0.6 V through 10 kΩ and `ibias` with 10 µA from `vdd`, and loads the output with a current sink (or a resistor where the output starts from 0 V). `make ldo` runs all five at the three corners and the four crossings. `ldo_loop` includes a copy of the netlist in which `Min`'s gate is a port of its own (`make build/netlist/ldo_open.spice`, which `make ldo` builds), and breaks the loop there with 1 kH and 1 F.

| Bench | What it measures |
|---|---|
| `ldo_dc` | `vreg` at 0.5, 1, 3, 6 and 8 mA at 1.14, 1.2 and 1.26 V, quiescent current, dropout at 6 mA (supply minus `vreg` where `vreg` has fallen 10 mV below its value at 1.14 V), shutdown |
| `ldo_loop` | loop gain, crossover and phase margin at the same loads at 1.14 and 1.26 V |
| `ldo_psrr` | rejection at 1.14 V from 0.1 to 100 MHz: `ldo_osc` at 6 mA (`rej1`), `ldo_clk` at 3 mA (`rej2`) and 1.1 mA (`rej3`), small signal only |
| `ldo_start` | `en` rising in 1 ns with 1 kΩ, 167 Ω and no load, start time to within 10 mV of final, peak supply current of the three, then `en` falling |
| `ldo_step` | the oscillator's start: 0 to 5 mA in 1 ns, droop and time to within 10 mV, then 5 to 0 mA |

## Results

Every figure comes from schematic simulation with the kit's devices, junction areas computed by the kit and the wire loads in the cell. Runs are named bench-corner and sit in `build/run/`.

| Corner | `vreg` 0.5 to 8 mA, 1.14 to 1.26 V | Dropout at 6 mA | Phase margin | DC loop gain | Loop gain at 1 MHz, 1 / 3 / 6 mA |
|---|---|---|---|---|---|
| typical | 0.9967 to 1.0044 V | 20 mV | 51.4 to 77.1° | ≥ 42.8 dB | 16.5 / 24.0 / 27.1 dB |
| slow | 0.9974 to 1.0083 V | 28 mV | 55.8 to 78.5° | ≥ 38.8 dB | 13.7 / 21.4 / 24.1 dB |
| fast | 0.9965 to 1.0027 V | 16 mV | 49.2 to 76.1° | ≥ 45.2 dB | 18.7 / 25.8 / 28.9 dB |
| slow_cold | 0.9951 to 1.0008 V | 17 mV | 40.3 to 73.7° | ≥ 45.9 dB | 20.7 / 27.7 / 30.6 dB |
| fast_hot_low | 0.9999 to 1.0240 V | 28 mV | 63.9 to 87.6° | ≥ 23.2 dB | 8.9 / 18.6 / 22.1 dB |
| slow_passives_fast | 0.9974 to 1.0083 V | 28 mV | 62.1 to 78.6° | ≥ 38.8 dB | 12.5 / 20.2 / 22.9 dB |
| fast_passives_slow | 0.9965 to 1.0027 V | 16 mV | 42.3 to 74.2° | ≥ 45.2 dB | 19.8 / 26.9 / 30.0 dB |

The smallest phase margins fall at 8 mA and 1.26 V, where the crossover reaches 38 to 45 MHz. The loop gain at 1 MHz is at least 8.5 (18.6 dB) from 3 mA up at every run. At 1 mA it is 8.9 to 20.7 dB and at 0.5 mA 2.5 to 15.5 dB.

Rejection at 1.14 V (`ldo_psrr`), in dB at 1, 5, 20 and 50 MHz:

| Corner | `ldo_osc`, 6 mA | `ldo_clk`, 3 mA | `ldo_clk`, 1.1 mA |
|---|---|---|---|
| typical | 30.3 / 31.1 / 28.5 / 27.2 | 33.2 / 34.3 / 30.6 / 32.8 | 35.8 / 36.7 / 34.7 / 39.9 |
| slow | 26.8 / 27.5 / 25.5 / 27.4 | 29.9 / 30.8 / 29.1 / 33.2 | 32.4 / 33.7 / 34.8 / 40.7 |
| fast | 32.5 / 33.4 / 30.8 / 27.4 | 35.1 / 36.3 / 32.1 / 32.3 | 37.7 / 38.7 / 34.7 / 39.0 |
| slow_cold | 33.2 / 34.6 / 31.1 / 25.4 | 35.7 / 37.5 / 32.1 / 30.7 | 38.6 / 40.2 / 33.9 / 38.1 |
| fast_hot_low | 25.5 / 26.0 / 25.8 / 28.6 | 27.4 / 28.2 / 29.8 / 34.0 | 26.5 / 30.3 / 35.2 / 40.4 |
| slow_passives_fast | 25.5 / 25.9 / 25.5 / 28.1 | 28.5 / 29.2 / 29.6 / 33.7 | 31.0 / 32.7 / 35.3 / 40.9 |
| fast_passives_slow | 33.7 / 35.3 / 31.3 / 26.2 | 36.4 / 38.4 / 32.1 / 31.5 | 39.2 / 40.5 / 34.0 / 38.7 |

The worst point of `ldo_clk` at 3 mA from 1 to 50 MHz is 30.2 dB at typical, 29.0 dB at slow and 27.3 to 30.8 dB at the other runs, near 20 to 30 MHz.

Start and load step (`ldo_start`, `ldo_step`, each at the corner's own supply):

| Corner | Start to within 10 mV, 1 / 6 mA | Start current, three cells | Droop, 0 to 5 mA | Within 10 mV after the step | Rise, 5 to 0 mA |
|---|---|---|---|---|---|
| typical | 0.39 / 0.70 µs | 281 mA | 39 mV | 0.57 µs | 19 mV |
| slow | 0.60 / 0.98 µs | 235 mA | 74 mV | 0.90 µs | 13 mV |
| fast | 0.24 / 0.49 µs | 341 mA | 26 mV | 0.31 µs | 14 mV |
| slow_cold | 0.51 / 0.74 µs | 262 mA | 31 mV | 0.46 µs | 17 mV |
| fast_hot_low | 0.25 / 0.67 µs | 263 mA | 69 mV | 0.59 µs | 14 mV |
| slow_passives_fast | 0.58 / 0.92 µs | 242 mA | 79 mV | 0.86 µs | 17 mV |
| fast_passives_slow | 0.23 / 0.46 µs | 329 mA | 24 mV | 0.24 µs | 12 mV |

The droop is measured from the unloaded level, which sits 6 to 45 mV above the 5 mA level because the output has only the divider's 11 µA to pull it down after an overshoot, so the droop below the loaded level is smaller than the figure. No step rings.

## Failures met

These were found in schematic trial runs of this version.

| Failure | Cause | Fix |
|---|---|---|
| Loop crossover at 90 to 300 MHz and negative phase margin in the first trial | The output MOS capacitor had its gate on the drain pin, which gave 0.08 fF/µm² instead of 12.5. | The kit's pin order is drain, gate, source, bulk; `Co` and `Clag` have their gate on the second pin. |
| Rejection of 16 to 24 dB at 20 and 50 MHz with 0.25 V/V of ripple at `x` even at 5 MHz | 4 µm / 1 µm diode loads left 0.1 V across the pair, which then ran in triode, and the two halves of the transconductor picked up unequal ripple. | Loads widened to 8 µm / 0.5 µm. |
| `vref` carried 37 mV/V of the supply ripple at 50 MHz | The pair's drain ripple reached the gate of `Mref` through its overlap capacitance against the 10 kΩ source. | `Cvr`, 1.9 pF of `cap_cmim`, on `vref` inside the cell. |
| Rejection at 20 MHz of `ldo_clk` at 3 mA 6 dB below the ratio of the output capacitor's admittance to gds | `Mp`'s drain overlap to the quiet output lets the gate follow `vdd` only to within 10 to 15%, so a part of gm adds to gds. Near crossover the loop cannot help. | `Co` raised from 2 to 3 nF; the rest is open (below). |
| 1.5% offset at the slow corner and 0.5 mA | `x` sits 0.2 V below the NMOS mirror's diode at light load, and the mirrors' output resistance is low. | `M9` and `M10` sized so that `d3` lies inside the range of `x`. Mirrors of 1 µm length halved the offset but cost 20° of phase margin. |
| 0.86 A from the rail at start for three cells, with 40 mV of overshoot | At start `fb` is 0 V and the transconductor drives `x`, and so `M7`, to the rail, and the pass current is 31 times `M7`'s. | `Mlim` limits `M7` to about 3 mA. |

The benches also had two faults of their own, both fixed: `alter` on a source was lost on the `reset` that followed, so `ldo_dc` first reported a shutdown at 1.01 V, and a `meas` on one edge of a band failed when the step never crossed that edge.

## Open items

- Rejection of `ldo_osc` at 6 mA from 1 to 5 MHz is 25.5 to 27.5 dB at slow, fast_hot_low and slow_passives_fast against 30 dB, and 30.3 dB at typical. It is set by the gain of about 10 times gm/gds of `Mp` (5.7 at slow), and more gain moves the crossover at 8 mA and 1.26 V past the gate pole. A larger `Co` would allow more gain at the same phase margin.
- Rejection of `ldo_clk` at 3 mA reaches 32 dB from 1 to 50 MHz at none of the seven runs; its worst point is 27.3 to 30.8 dB near 20 MHz, at crossover, where it rests on `Co` against gds and the gate's 10 to 15% tracking error.
- The phase margin falls to 40.3° at slow_cold and 42.3° at fast_passives_slow, both at 8 mA and 1.26 V.
- At fast_hot_low `vreg` reaches 1.024 V at 0.5 mA and 1.26 V, and 1.013 to 1.015 V at 1 mA. There, at 0.5 mA and 1.14 V, `x` sits at 0.15 V, where `M10` leaves saturation, and `M7` still carries 28 µA, so the pass carries 0.79 mA (an operating point of the trial deck `fhl`). The cell's supply current is 0.51 mA at light load, twice that at typical. A longer `M7` is the likely fix and has not been tried.
- The start current peaks at 235 to 341 mA for three cells (about 80 to 115 mA each). A lower limit costs rejection through `M7`'s degeneration.
- The benches load the regulator with current sinks and resistors, not with the oscillator and dividers, and `ldo_psrr` is small signal only.
- With the bias cell's present 1.0 V `vref` the regulator would aim at 1.67 V. It needs the 0.6 V bandgap.
