# bias

The bias cell sources every bias current of the PLL from one PMOS mirror and makes the two reference voltages `vref` (1.0 V) and `vclamp` (0.6 V). The currents are set by a voltage across an `rppd` resistor, so the pump current times the loop filter's `rppd` resistor holds over the resistor corners.

## Ports

| Port | Direction | Nominal | Consumer |
|---|---|---|---|
| `vdd` | supply | 1.2 V | |
| `en` | input | 1.2 V logic | high to run |
| `icp` | output, sourcing | 50 µA | cp ibias |
| `itail` | output, sourcing | 50 µA | vco ibias |
| `icml` | output, sourcing | 50 µA | cmldiv ibias |
| `ildo_osc` | output, sourcing | 10 µA | ldo_osc ibias |
| `ildo_clk` | output, sourcing | 10 µA | ldo_clk ibias |
| `vref` | output | 1.0 V, RC filtered | both LDOs |
| `vclamp` | output | 0.6 V, buffered | cp clamp switch |
| `vss` | supply | 0 V | |

Every current output expects a diode-connected NMOS at 0.4 to 0.6 V. The outputs are 1 µm long PMOS devices, so they stay in saturation with at least 0.5 V across them at 1.14 V.

## Design

A switched divider of three `rppd` resistors (10, 20 and 30 kΩ, 20 µA) sits on `vdd` and gives taps at 5/6 and 1/2 of the supply. The 1/2 tap is filtered by 15 kΩ and 3.7 pF (`f06`) and feeds two small five-transistor amplifiers:

- The current amplifier forces `f06` across `Rs` (60 kΩ `rppd`) through the master PMOS `Mm`, so the master carries 10 µA. The outputs are 5 times (`icp`, `itail`, `icml`) and 1 times (`ildo_osc`, `ildo_clk`) the master.
- The clamp buffer is a unity-gain follower of `f06` with 15 pF on its output. Its 40 µA tail slews a 30 pF tune node across 0.6 V in about 0.5 µs.

`vref` is the 5/6 tap through 650 kΩ and 12 pF (a corner near 20 kHz, 34 dB at 1 MHz). Because that filter takes about 8 µs to settle, `Mby` shorts its resistor for the first microsecond after `en` rises. Its gate `ds` rises through `Rd` and `Cd` from the switched divider top, so `Mby` turns off by itself and is reset when `en` falls.

The amplifier tails are mirrored from the master through `Mn` and `Mnd`, so the core is self-biased. `Mst`, a weak PMOS on while `en` is high, feeds the tail diode and pulls the core out of its zero-current state. When `en` is low, `Moff` holds the mirror gate at `vdd`, the divider switch opens, and `Mst` is off, so the cell draws no current.

The cell has 24 transistors, 7 `rppd`, 4 `cap_cmim` and 2 wire loads.

## Results

The results below come from schematic simulation of `bias_op` at typical, slow and fast. Because the other leaf netlists did not exist yet, the runs included only the `ldo` and `bias` netlists with the corner's models. The bench loads each output with a diode NMOS through an ammeter, raises `en` at 0.2 µs, closes a clamp switch onto 30 pF at 0 V at 3 µs, and runs an AC analysis of `vdd` ripple with `en` held high.

| Figure | typical | slow | fast |
|---|---|---|---|
| `icp`, `itail`, `icml` | 50.7 µA | 42.6 µA | 60.0 µA |
| `ildo_osc`, `ildo_clk` | 10.1 µA | 8.5 µA | 12.0 µA |
| Diode voltage, 50 µA / 10 µA loads | 0.406 / 0.420 V | 0.408 / 0.424 V | 0.391 / 0.403 V |
| `vref` | 0.997 V | 0.947 V | 1.047 V |
| `vclamp` | 0.591 V | 0.558 V | 0.624 V |
| Supply current | 266 µA | 221 µA | 318 µA |
| Currents within 5% of final, after `en` | 0.55 µs | 0.68 µs | 0.43 µs |
| `vref` within 2% of final, after `en` | 0.51 µs | 0.64 µs | 0.40 µs |
| Tune node within 20 mV of `vclamp`, after the clamp | 0.70 µs | 1.09 µs | 0.48 µs |
| `vdd` ripple at `vref`, 1 MHz / 50 MHz | −35.8 / −65.4 dB | −37.6 / −65.4 dB | −33.8 / −64.8 dB |
| `vdd` ripple at `vclamp`, 1 MHz / 50 MHz | −8.1 / −49.7 dB | −9.6 / −52.4 dB | −7.3 / −47.2 dB |

At the fast process, 125 °C and 1.14 V (`bias_op-fast-crossing`) the outputs give 52.3 µA and 10.4 µA, `vref` 0.947 V and `vclamp` 0.562 V, the currents start in 0.44 µs and `vref` rejects 1 MHz ripple by 33.6 dB. At the slow process, −40 °C and 1.14 V the operating point converges only with `.option rshunt=1e12` added to the bench (`bias_op-slow-crossing`). There the outputs give 44.2 µA and 8.8 µA, `vref` 0.942 V and `vclamp` 0.560 V, the currents start in 0.73 µs and `vref` in 0.68 µs.

The currents scale with the supply over the resistor (slow: 0.95/1.10 of nominal, fast: 1.05/0.90), which is the intended tracking of Icp·R. The currents and `vclamp` follow `vdd` at low frequency, and the loop filter and the pump's replica bias see that directly.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| `vclamp` stuck at 0 V | The follower's feedback went to the diode side of the mirror, which is the non-inverting input. | Swapped the inputs of `Ma1` and `Ma2`. |
| `vref` took over 5 µs to start | The 30 dB filter has an 8 µs time constant. | `Mby` bypasses the filter resistor until `ds` rises. With a 37 pF capacitor the bypass could not charge it before turning off, so the filter now uses 650 kΩ and 12 pF for the same corner. |
| `vref` 25 mV low at typical | The divider switch had about 1.5 kΩ in series with 60 kΩ. | Widened `Msw` to 20 µm. |
| Currents took 1.5 µs to start | The filter on `f06` (100 kΩ, 7.5 pF) and the divider, loaded by the `vref` bypass, delayed the current reference. | 15 kΩ and 3.7 pF, which leaves `vref` as the only heavily filtered node. |

## Open items

- `vref` is a divider of `vdd` at DC and lands at 0.946 V at slow and 1.046 V at fast. The 0.95 to 1.05 V window is exactly ±5% of the supply, so a divider cannot hold it with margin. A try with a diode NMOS plus a resistor fed from the mirror (about 0.42 V of Vgs plus 0.58 V of I·R) predicted 0.98 to 1.01 V over the three corners but settled at 0.915 V at slow because the output PMOS ran short of headroom, and it was not kept.
- The clamp settles in 1.09 µs at slow, just over 1 µs. A larger buffer tail or reservoir capacitor would shorten it.
- The slow-process crossing at −40 °C needs a 1 TΩ shunt on every node to find its operating point. The cause was not found.
- `vclamp` rejects `vdd` ripple by only 7 to 10 dB at 1 MHz. It is RC filtered ahead of the buffer, but the light filter and the buffer's own supply rejection dominate.
