# ldo

The regulator drops the 1.2 V rail to 1.0 V through a PMOS pass device and follows `vref`. It is used twice: `ldo_osc` feeds the oscillator, the bank parking and the CML divider (about 6 mA), and `ldo_clk` feeds fabbuf and tspc1 to tspc4 (about 3 mA).

## Ports

| Port | Direction | Use |
|---|---|---|
| `vdd` | supply | 1.2 V rail, 1.14 to 1.26 V |
| `en` | input | 1.2 V logic, high to regulate |
| `vref` | input | 1.0 V from bias, gate load only |
| `ibias` | input | 10 µA sourced by bias into a diode NMOS |
| `vreg` | output | regulated 1.0 V |
| `vss` | supply | ground |

## Design

The error amplifier is an NMOS pair at the 1.0 V common mode, folded into a wide PMOS common-gate device so that the pair keeps about 0.3 V of drain headroom down to a 1.07 V rail. The folded current is mirrored 24 times into the pass-gate node `g`, which is loaded by a diode PMOS (`M8`). The pass device (1000 µm, minimum length) mirrors `M8` at about 50 times its width. All internal nodes are low impedance, so the loop has its dominant pole at the output, set by 200 pF of `cap_cmim` (`C1`, 334 units of 20 µm × 20 µm, about 134,000 µm²). The same capacitor holds the oscillator's and dividers' high-frequency current.

At 1.135 V the pass device has only 135 mV across it and sits at the edge of saturation, with an output conductance of about 17 mS against a transconductance of about 61 mS at 6 mA. A diode-referenced gate would follow `vdd` exactly, so the full 17 mS would reach the output and the loop alone cannot reject it. To cancel it, the gate is driven slightly above the supply ripple: `Minj` injects a current proportional to the ripple into `g`, because its gate (`vbf`) is held to ground by `Cb` above about 50 kHz while `Rb` ties it to its diode `Mdi` at DC. The gate then moves about 1.18 times the ripple, and the extra change in the pass device's gate-source voltage cancels most of its drain conductance. `Minj` has no effect at DC.

When `en` is low, `Moff` holds the pass gate at `vdd`, `Mdis` pulls `vreg` low, `Mbo` stops every mirror, and `Mpre` parks `vbf` at `vdd`. Note that after `en` rises the injection takes about 3 µs (the `Rb`·`Cb` time constant) to reach full strength. Until then the PSRR is lower and `vreg` sits up to 40 mV higher at light load.

The cell has 21 transistors, 2 `cap_cmim`, 1 `rppd` and a wire load, above the 10 to 16 devices first planned, because the injection needs its own bias diode, filter and pre-charge switch. It draws about 0.31 mA besides its load at typical, so the two regulators and the bias cell take about 1.1 mW against the 0.8 mW row of the power budget.

## Results

The results below come from schematic simulation of `ldo_psrr` and `ldo_start` at typical, slow and fast. Because the other leaf netlists did not exist yet, the runs included only the `ldo` and `bias` netlists with the corner's models. `ldo_psrr` drives `vref` and `ibias` from ideal sources with a 6 mA load, and measures small-signal PSRR, the rejection of a 10 mV pk-pk sine in a transient, and dropout.

PSRR at 6 mA (the 1.135 V rows at typical and slow are the R2 run of the design review):

| Corner | vdd | vreg | 1 MHz | 1.7 MHz | 5 MHz | 50 MHz |
|---|---|---|---|---|---|---|
| typical | 1.135 V | 0.967 V | 35.2 dB | 35.8 dB | 35.0 dB | 18.6 dB |
| typical | 1.14 V | 0.968 V | 32.9 dB | 33.3 dB | 32.8 dB | 18.6 dB |
| slow | 1.135 V | 0.963 V | 38.3 dB | 39.5 dB | 36.3 dB | 16.8 dB |
| slow | 1.14 V | 0.964 V | 43.6 dB | 50.2 dB | 39.1 dB | 16.9 dB |
| fast | 1.135 V | 0.972 V | 30.0 dB | 30.2 dB | 30.1 dB | 20.2 dB |
| fast | 1.14 V | 0.973 V | 29.0 dB | 29.1 dB | 29.0 dB | 20.1 dB |
| ss, −40 °C | 1.135 V | 0.953 V | 30.7 dB | 30.8 dB | 30.6 dB | 20.0 dB |
| ff, 125 °C | 1.135 V | 0.989 V | 41.1 dB | 51.4 dB | 38.3 dB | 14.7 dB |

The two crossing rows come from `ldo_psrr` run with the slow and fast models at the other end of the temperature range (`ldo_psrr-slow-crossing` and `ldo_psrr-fast-crossing`). The 10 mV sine at 1.135 V gives the same figures in the transient (typical 34.9, 35.6, 34.7 and 18.6 dB, slow 37.0, 38.8, 35.6 and 16.8 dB, fast 30.0, 30.1, 30.1 and 20.2 dB at 1, 1.7, 5 and 50 MHz), so the ripple troughs do not push the pass device out of regulation.

Dropout and margin at 6 mA. Dropout is taken where `vreg` has fallen 10 mV below its value at 1.135 V:

| Corner | Dropout | Margin at 1.135 V | Pass gate at 1.135 V |
|---|---|---|---|
| typical | 119 mV | 50 mV | 0.576 V |
| slow | 131 mV | 41 mV | 0.562 V |
| fast | 105 mV | 58 mV | 0.607 V |

The output impedance at 1.135 V and 6 mA (`ldo_psrr`) is flat up to about 10 MHz and peaks near the loop's crossover:

| Corner | 1 MHz | 50 MHz | Peak |
|---|---|---|---|
| typical | 8.3 Ω | 11.8 Ω | 13.5 Ω at 75 MHz |
| slow | 10.9 Ω | 14.7 Ω | 14.7 Ω at 53 MHz |
| fast | 6.5 Ω | 9.0 Ω | 13.3 Ω at 100 MHz |

Start and load steps come from `ldo_start`. Its first instance gets an ideal 1.0 V `vref` and 10 µA before `en` rises at 0.23 µs, then load steps of 1, 8, 1, 6, 3, 1 and 8 mA. Its second instance takes `vref` and `ibias` from the bias cell, with `en` shared, as in the chip.

| Figure | typical | slow | fast |
|---|---|---|---|
| Start to 0.95 V after `en`, ideal `vref` | 4 ns | 7 ns | 1 ns |
| Peak `vreg` during that start | 1.112 V | 1.092 V | 1.136 V |
| Inrush from the rail | 27 mA | 24 mA | 30 mA |
| With the bias cell: 98% of final after `en` | 0.52 µs | 0.66 µs | 0.40 µs |
| With the bias cell: peak, `vreg` at 3 µs | 0.998 V, 0.998 V | 0.941 V, 0.941 V | 1.054 V, 1.053 V |
| With the bias cell: inrush | 21 mA | 17 mA | 25 mA |
| `vreg` at 1 mA, 2.8 µs after `en` | 1.038 V | 1.054 V | 1.007 V |
| Dip on the 1 to 8 mA step at 3 µs | 0.976 V | 0.953 V | 0.952 V |
| Peak on the 8 to 1 mA step at 4 µs | 1.056 V | 1.071 V | 1.050 V |
| Ripple 0.3 to 1 µs after the 8 mA step (pk-pk) | 2.0 mV | 1.7 mV | 2.5 mV |
| `vreg` at 6 mA, 9 µs after the step | 0.977 V | 0.967 V | 0.985 V |
| `vreg` at 3 mA | 0.998 V | 0.998 V | 1.000 V |
| `vreg` at 1 mA, 21.8 µs after `en` | 1.012 V | 1.020 V | 1.011 V |
| `vreg` at 8 mA, 23.8 µs after `en` | 0.961 V | 0.942 V | 0.975 V |

The steps settle without ringing at every corner, so the loop is stable from 1 to 8 mA, although the impedance peaks show only a moderate phase margin.

With an ideal `vref` already at 1.0 V, the enable step lets the gate sink pull the pass device fully on before the loop closes. In the chip `vref` rises with the bias cell, and the second instance shows no overshoot. Its final value follows `vref`, which is 0.947 V at slow and 1.047 V at fast (see the bias note).

## Failures met

These failures were found in schematic trial runs of earlier versions of the cell.

| Failure | Cause | Fix |
|---|---|---|
| PSRR far below 30 dB at every frequency in the first cut | The pass device's drain conductance at 135 mV (15 to 20 mS) is of the same order as the loop's transconductance, and 200 pF only reaches 63 mS at 50 MHz. | Ripple injection into the gate through `Minj`, with its gate held to ground by `Rb` and `Cb`. |
| The error amplifier had no headroom (pair drains below the tail) | NMOS inputs at 1.0 V leave about 0.1 V for PMOS loads at 1.135 V. | Folded the pair into a wide common-gate PMOS biased from a long, narrow diode. |
| Regulation lost at light load | The folded current never reached zero, so the pass device carried at least 6 mA. | Tail raised to 40 µA against a 30 µA fold source. |
| Start took 3.7 µs | `vbf` started at 0 V, so `Minj` held the pass device off until `Cb` charged. | `Mpre` parks `vbf` at `vdd` while `en` is low, so the injection ramps in instead of out. |
| Output not off with `en` low | With the bias still on, the 240 µA gate sink overpowered `Moff`. | `Mbo` pulls `ibias` low when `en` is low. |
| No regulation at ff and 125 °C (PSRR 7 dB, 1.12 V at 1 mA) | With a 1 µm `Mpd` the fold node `a` sat 50 mV above the pair's tail, so `Ma` ran in triode and the fold current never reached zero. | `Mpd` and `Mps` doubled in width, which lifts `a` by about 0.1 V. |

## Open items

- PSRR at 50 MHz is 17 to 20 dB against the 30 dB row. The residual at 50 MHz is a quadrature current from the gate node's lag and the pass device's capacitances, so more injection makes it worse. A schematic trial with 500 pF instead of 200 pF barely helped.
- PSRR from 1 to 5 MHz is 29.0 to 30.2 dB at fast and 29.6 to 30.8 dB at ss and −40 °C, at the limit, because the injection is sized for typical and slow.
- The PSRR above is measured where the loop settles, 28 to 37 mV below `vref`, so the pass device has about 170 mV across it rather than 135 mV. A schematic trial that moved `vreg` to 1.00 V by halving `Ma` lowered PSRR from 1 to 5 MHz to 16 to 24 dB at typical and slow, and raising the injection did not recover it at every corner. The cancellation is a narrow optimum that depends on the pass device's headroom, so the DC offset and the injection have to be designed together.
- Dropout by the 10 mV criterion is 105 to 131 mV against 70 mV. The pass gate still has about 0.56 V of drive left at 1.135 V, so the pass device is not saturated. The sag comes from the loop's low DC gain (about 7), which also sets `vreg` 28 to 37 mV below `vref` at 6 mA (47 mV at ss and −40 °C).
- Load regulation is about 11 mV/mA at slow (1.020 V at 1 mA, 0.942 V at 8 mA).
- The regulator was not run with the bias cell at the crossings.
