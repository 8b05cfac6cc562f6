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

The error amplifier is an NMOS pair at the 1.0 V common mode, folded into a wide PMOS common-gate device (`Mcg`) so that the pair keeps drain headroom down to a 1.07 V rail. The fold node `b` drives `M7`, which sinks current from the pass-gate node `g`. Node `g` is loaded by a diode PMOS (`M8`), and the pass device (1000 µm, minimum length) is 50 times `M8`. The loop has its dominant pole at the output, set by 200 pF of `cap_cmim` (`C1`, 334 units of 20 µm × 20 µm, about 134,000 µm²), which also holds the oscillator's and dividers' high-frequency current.

`M6` is a plain diode load on the fold node `b`, so the loop's DC gain is about 20 dB and `vreg` sits below `vref` by about 10 mV for each milliampere of load. A higher-gain version, with `M6` a diode only above 0.4 MHz, regulated well in the block bench but drifted off under the oscillator's load at slow and fast (see Failures met), and was taken back. `Mpc` matches `Mcg` and holds the drain of `Mpd` at the drain voltage of `Mps`, so the fold current follows `ibias` over the corners. When `en` is low, `Mbz` holds `b` low; without it, leakage lifts `b` and turns the pass device on.

At 1.135 V the pass device has 135 mV across it and sits at the edge of saturation, with an output conductance of 16 to 19 mS against a transconductance of 52 to 70 mS at 6 mA (`ldo_pass-typical`, `-slow`, `-fast`). A diode-referenced gate follows `vdd` exactly, so the full output conductance reaches the output. To cancel it, the gate is driven slightly above the supply ripple: `Minj` injects a current proportional to the ripple into `g`, because its gate (`vbf`) is held to ground by `Cb` above about 50 kHz while `Rb` ties it to its diode `Mdi` at DC. The gate then moves about 1.2 times the ripple. `Minj` carries about 85 µA at DC in a 50 µm device, so it runs deeper in weak inversion and gives more transconductance per microampere than the first version's 100 µA in 20 µm.

When `en` is low, `Moff` holds the pass gate at `vdd`, `Mdis` pulls `vreg` low, `Mbo` stops every mirror, and `Mpre` parks `vbf` at `vdd`. Note that after `en` rises the injection takes about 3 µs (the `Rb`·`Cb` time constant) to reach full strength.

The cell has 23 transistors, 2 `cap_cmim`, 1 `rppd` and a wire load.

## Results

Every figure below comes from schematic simulation of the benches named, with all leaf netlists included. Runs are named by bench and corner. `-slow-crossing` is the slow process at −40 °C and `-fast-crossing` the fast process at 125 °C, both with the corner's `vdd` at 1.14 V. `ldo_psrr` drives `vref` and `ibias` from ideal sources with a 6 mA load, and measures `vreg` and the quiescent current from 1 to 8 mA, small-signal PSRR, the rejection of a 10 mV pk-pk sine in a transient, output impedance and dropout.

### R2 run

Rejection at 1.135 V with 6 mA, with the plain diode on `b` (`ldo_psrr-typical` and `ldo_psrr-slow`, run again after the change). Dropout is taken where `vreg` has fallen 10 mV below its value at 1.135 V, and the margin is 1.135 V less the supply at that point.

| Corner | `vreg` at 1 / 6 / 8 mA | 1 MHz | 1.7 MHz | 5 MHz | 50 MHz | Dropout | Margin |
|---|---|---|---|---|---|---|---|
| typical | 1.003 / 0.952 / 0.932 V | 18.2 dB | 18.2 dB | 18.1 dB | 14.3 dB | 137 mV | 46 mV |
| slow | 1.022 / 0.966 / 0.945 V | 27.2 dB | 27.3 dB | 27.1 dB | 16.9 dB | 129 mV | 41 mV |

The 10 mV sine gives the same rejection in the transient (typical 18.1 dB at 1 MHz and 14.3 dB at 50 MHz, slow 27.2 and 16.9 dB). Every table below this one was measured on the higher-gain version that was taken back, and is kept as the record of that attempt.

### Rejection at the other corners

| Run | vdd | 1 MHz | 1.7 MHz | 5 MHz | 50 MHz |
|---|---|---|---|---|---|
| `ldo_psrr-typical` | 1.14 V | 29.7 dB | 31.1 dB | 31.8 dB | 18.8 dB |
| `ldo_psrr-fast` | 1.135 V | 25.6 dB | 25.9 dB | 26.0 dB | 18.9 dB |
| `ldo_psrr-fast` | 1.14 V | 24.6 dB | 24.7 dB | 24.7 dB | 18.4 dB |
| `ldo_psrr-slow-crossing` | 1.135 V | 28.5 dB | 29.2 dB | 29.5 dB | 20.6 dB |
| `ldo_psrr-fast-crossing` | 1.135 V | 40.8 dB | 41.8 dB | 36.1 dB | 13.5 dB |

### Accuracy, dropout and current

`vreg` at 1.135 V against an ideal 1.0 V `vref`, and the current drawn besides the load:

| Run | 1 mA | 3 mA | 6 mA | 8 mA | Quiescent, 1 / 6 / 8 mA | Dropout at 6 mA |
|---|---|---|---|---|---|---|
| `ldo_psrr-typical` | 0.9963 V | 0.9955 V | 0.9945 V | 0.9940 V | 0.20 / 0.35 / 0.42 mA | 21 mV |
| `ldo_psrr-slow` | 0.9993 V | 0.9981 V | 0.9967 V | 0.9959 V | 0.19 / 0.35 / 0.42 mA | 33 mV |
| `ldo_psrr-fast` | 0.9968 V | 0.9961 V | 0.9954 V | 0.9950 V | 0.20 / 0.36 / 0.42 mA | 12 mV |
| `ldo_psrr-slow-crossing` | 0.9881 V | 0.9874 V | 0.9867 V | 0.9862 V | 0.20 / 0.37 / 0.44 mA | 23 mV |
| `ldo_psrr-fast-crossing` | 1.0133 V | 1.0117 V | 1.0100 V | 1.0091 V | 0.19 / 0.35 / 0.41 mA | 10 mV |

From 1 to 8 mA `vreg` moves by 1.8 to 4.2 mV. The quiescent current follows the load, because the gate diode carries 1/50 of the pass current. The first version under the same conditions (`ldo_first-typical`, `ldo_first-slow`, trial deck) drew 0.35 mA at 6 mA and 0.40 to 0.41 mA at 8 mA, so the current is unchanged.

### Loop gain

Loop gain is measured by breaking the loop at the gate of `Ma` in a copy of the netlist with that gate brought out (`ldo_loop`, trial deck). The first version is `ldo_loop_first`.

| Run | DC gain, 1 / 6 / 8 mA | Crossover, 1 / 6 / 8 mA | Phase margin, 1 / 6 / 8 mA |
|---|---|---|---|
| `ldo_loop-typical` | 59 / 45 / 43 dB | 42 / 64 / 68 MHz | 37° / 48° / 52° |
| `ldo_loop-slow` | 55 / 40 / 38 dB | 32 / 47 / 48 MHz | 42° / 57° / 63° |
| `ldo_loop-fast` | 61 / 48 / 46 dB | 52 / 82 / 88 MHz | 33° / 42° / 45° |
| `ldo_loop-slow-crossing` | 59 / 47 / 45 dB | 43 / 70 / 75 MHz | 45° / 48° / 50° |
| `ldo_loop-fast-crossing` | 52 / 39 / 37 dB | 35 / 51 / 53 MHz | 35° / 57° / 65° |
| `ldo_loop_first-typical` | 35 / 20 / 17 dB | 53 / 62 / 60 MHz | 23° / 54° / 61° |
| `ldo_loop_first-fast` | 37 / 22 / 19 dB | 68 / 83 / 81 MHz | 14° / 46° / 53° |

The boost sits below 0.4 MHz, so the gain at 1 MHz and above is nearly that of the first version, and the phase margin at light load is better.

### Output impedance at 1.135 V and 6 mA

| Run | 1 MHz | 50 MHz | Peak |
|---|---|---|---|
| `ldo_psrr-typical` | 6.5 Ω | 11.8 Ω | 14.7 Ω at 75 MHz |
| `ldo_psrr-slow` | 8.2 Ω | 15.2 Ω | 15.5 Ω at 56 MHz |
| `ldo_psrr-fast` | 5.3 Ω | 9.1 Ω | 14.6 Ω at 94 MHz |

### Start and load steps

`ldo_start` gives its first instance an ideal 1.0 V `vref` and 10 µA before `en` rises at 0.23 µs, then load steps of 1, 8, 1, 6, 3, 1 and 8 mA, each in 10 ns. Its second instance takes `vref` and `ibias` from the bias cell with a 6 mA load, as in the chip. The supply is the corner's.

| Figure | typical | slow | fast | slow, −40 °C | fast, 125 °C |
|---|---|---|---|---|---|
| Start to 0.95 V after `en`, ideal `vref` | 9 ns | 11 ns | 7 ns | 22 ns | 5 ns |
| Peak `vreg` during that start | 1.099 V | 1.096 V | 1.099 V | 1.018 V | 1.123 V |
| `vreg` 1 µs after `en`, 1 mA | 1.007 V | 1.016 V | 1.006 V | 0.992 V | 1.029 V |
| Inrush from the rail | 23 mA | 24 mA | 23 mA | 15 mA | 29 mA |
| With the bias cell: 98% of final after `en` | 0.48 µs | 0.60 µs | 0.36 µs | 0.91 µs | 0.27 µs |
| With the bias cell: final `vreg` | 1.001 V | 0.956 V | 1.045 V | 0.953 V | 0.952 V |
| With the bias cell: peak | 1.001 V | 0.956 V | 1.045 V | 0.953 V | 0.970 V |
| Dip on the 1 to 8 mA step at 3 µs | 0.856 V | 0.829 V | 0.887 V | 0.835 V | 0.864 V |
| Peak on the 8 to 1 mA step at 4 µs | 1.073 V | 1.080 V | 1.062 V | 1.047 V | 1.103 V |
| Recovery within 5 mV after the 1 to 6 mA step | 1.17 µs | 1.66 µs | 0.83 µs | 1.30 µs | 1.10 µs |
| `vreg` settled at 1 / 3 / 6 / 8 mA | 0.9994 / 0.9986 / 0.9976 / 0.9966 V | 0.9995 / 0.9983 / 0.9967 / 0.9932 V | 1.0020 / 1.0014 / 1.0008 / 1.0003 V | 0.9883 / 0.9875 / 0.9866 / 0.9849 V | 1.0132 / 1.0117 / 1.0100 / 1.0085 V |

The runs are `ldo_start-typical`, `-slow`, `-fast`, `-slow-crossing` and `-fast-crossing`. Every step recovers without ringing. The step response has two parts: the fast path holds `vreg` within its own load regulation of about 10 mV/mA in the first nanoseconds, and the DC gain removes the rest with the `Rh`·`Ch` time constant, so a 7 mA step leaves a tail of 1 to 2 µs. The first step, 2.8 µs after `en`, also comes before `vbf` has settled.

With the bias cell, `vreg` follows `vref` to within 2 mV at the three corners. The bias cell's `vref` at the fast process and 125 °C is 0.943 V, below its window (see the bias note).

## Supply rejection at 50 MHz

At 50 MHz the output capacitor is 62.8 mS (16 Ω), and the pass device's output conductance is 17 mS at typical and 19 mS at slow. With the gate following `vdd` exactly and no loop, rejection would be |gds + jωC| / gds, which is 11.7 dB. The loop crosses over at 47 to 82 MHz at 6 mA and adds only a few dB there, so the injection does most of the work.

The injection must move the gate by k = 1 + gds/gm, which is 1.28 at typical and 1.37 at slow. Node `g` carries the gate capacitance of the pass device (about 1.5 to 2 pF) against the diode's 1/gm of 1.2 to 2 mS, so its pole sits at 200 to 300 MHz. With the loop broken (`ldo_gate_first-typical`, trial deck of the first version), the gate moves 1.16 times the ripple with a lag of 6.9° at 50 MHz. The lag leaves a quadrature current of gm·k·sin φ = 61 mS × 1.16 × 0.12 = 8.5 mS, against 65 mS of output admittance, which limits rejection to about 18 dB. This matches the 16 to 21 dB measured at 50 MHz at every corner.

For 30 dB the residual must be below 65 mS / 31.6 = 2.1 mS, so the lag must be under about 1.5°. The pole at `g` must then sit above 1.9 GHz, which needs about 20 mS in the gate diode, or about 1 mA, three times the regulator's whole current budget. Keeping the lag as it is, the output capacitor would have to reach 31.6 × 8.5 mS / (2π × 50 MHz) = 860 pF (about 580,000 µm²), and without any cancellation 1.7 nF. A wider or longer pass device lowers the output conductance only modestly (2000 µm: 13.9 mS, 4000 µm × 0.3 µm: 9.1 mS at typical, `ldo_pass-typical`) while it doubles or triples the gate capacitance, which lowers the pole at `g` in proportion. So 30 dB at 50 MHz is out of reach with a PMOS pass device on a 1.135 V rail and a sensible capacitor. The best figure is the 19.0 dB at typical and 15.9 dB at slow above. The 200 pF capacitor is kept, because a smaller one lowers the 50 MHz figure further in proportion.

## Failures met

These failures were found in schematic trial runs of this version.

| Failure | Cause | Fix |
|---|---|---|
| `vreg` 28 to 37 mV below `vref` at 6 mA and dropout of 105 to 131 mV in the first version | The loop's DC gain was about 7, set by diode loads on `b` and `g`. | `M6` made a diode only above 0.4 MHz through `Rh` and `Ch`, which raises the DC gain to 40 to 61 dB. |
| The DC gain placed on `g` instead of `b` wrecked the rejection from 1 to 5 MHz | With `M8` as a current source at low frequency, `Minj`'s ripple current met a high impedance at `g` and moved the gate far more than 1.2 times the ripple. | The high impedance was moved to the fold node `b`, so `g` stays a diode at every frequency. |
| `vreg` still 30 mV below `vref` | The fold source ran at 0.24 V drain voltage against 0.69 V on its diode, and the tail carried 47 µA, not 40 µA. | `Mpc` holds `Mpd` at the drain voltage of `Mps`, and `Mps` was sized at 3.2 times `Mpd`. |
| Rejection from 1 to 5 MHz fell to 20 to 25 dB with `vreg` at 1.00 V | The injection was sized for the 165 mV across the pass device that the first version's offset gave, and at 135 mV the output conductance is larger. | `Minj` raised to 50 µm on a 6 µm diode (85 µA), chosen from a sweep of 50 to 70 µm at five corners (`ldo_injection`). |
| `vreg` near 1.0 V with `en` low, then an overshoot to 1.17 V at start | `M6` is off with `en` low, so leakage through the fold lifted `b`, and `M7` pulled the gate down against `Moff`. | `Mbz` holds `b` low while `en` is low. |
| In the tuning bench (bias cell, oscillator and CML divider as the load) `vreg` fell from 0.96 V to 0.67 V in 20 ns at slow, with the pass gate at the rail, and rose to 1.23 V at fast, so the oscillator died at slow and every band was wrong at fast. The operating point was right at every corner. | The AC-only diode on `b` left the fold node at high impedance below 0.4 MHz, and the oscillator's start-up current moved `b` and `h` together through `Ch`; the loop did not pull back within the run. Not isolated further. | `M6` made a plain diode again and `Rh`, `Ch` removed. A 40 ns tank run at each corner, the tuning deck with only that change, then held `vreg` at 0.940, 0.975 and 1.015 V at slow, typical and fast. The cost is the first version's low gain: load regulation of about 10 mV/mA and less rejection (R2 run above). |

A replica of the pass device was also tried in place of the injection: `M8` had its drain held at `vreg`'s level by a cascode biased from `vref`, so its current carries the same output conductance as the pass device at every corner. It gave 30 to 40 dB from 1 to 5 MHz at typical, slow and fast with half the current, but the gate node lagged more and 50 MHz fell to 8 to 14 dB (`ldo_replica`). It was not kept.

## Open items

- The regulator needs a second gain stage with its own compensation, so that the DC gain is high without a slow internal node. Until then rejection is 18 dB at typical and 27 dB at slow from 1 to 5 MHz against a 30 dB target, dropout is 129 to 137 mV against 70 mV, and `vreg` moves about 10 mV/mA.
- The items below were found on the higher-gain version and still apply to the injection.

- Rejection from 1 to 5 MHz is 27.6 to 28.1 dB at slow and 25.6 to 26.0 dB at fast at 1.135 V, against 30 dB. The cancellation needs k − 1 = gds/gm, which is 0.23 at fast, 0.28 at typical and 0.37 at slow (`ldo_pass`), while the injection gives a fixed ratio. The first version's 30 to 40 dB came from the 28 to 37 mV offset, which left 165 mV across the pass device.
- Rejection at 50 MHz is 13.5 to 20.6 dB, for the reason above.
- The offset from `vref` is −6 to −1 mV at the three corners, −13 mV at the slow process and −40 °C and +10 mV at the fast process and 125 °C. The offset moves with temperature by about 25 mV over the range, and its cause was not isolated.
- The dip on a 1 to 8 mA step in 10 ns is 116 to 173 mV, against 62 mV at typical and 101 mV at slow in the first version (`ldo_start_first`, the first version in the same bench), whose 8 mA level then sat 55 to 83 mV below its 1 mA level. A trial with `Ch` at one unit (0.6 pF) shortened the recovery to 0.38 µs at typical and 0.55 µs at slow (`ldo_start_ch1`) but cost 1 to 3 dB at 1 MHz (`ldo_psrr_ch1`).
- The quiescent current reaches 0.42 mA at 8 mA.
- `ldo_psrr` uses an ideal 10 µA `ibias`. The bias cell gives 9 to 12 µA over the corners, which scales the injection with it.
