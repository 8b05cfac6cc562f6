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

A switched divider of three `rppd` resistors (10, 20 and 10 kΩ) over a diode NMOS (`Mdd`, 4 µm × 1 µm) carries about 20 µA from `vdd`. The diode's 0.45 V offsets the divider, so `vref` follows the supply by 0.78 and `vclamp` by 0.37, instead of 5/6 and 1/2, and the currents change by 6.9% from 1.14 to 1.26 V (`bias_slope-typical`, trial deck). At the slow and fast corners the diode's process and temperature shifts largely cancel, because the slow process runs hot and the fast process cold.

The 0.6 V tap is filtered by 15 kΩ and 3.7 pF (`f06`) and feeds two small five-transistor amplifiers:

- The current amplifier forces `f06` across `Rs` (60 kΩ `rppd`) through the master PMOS `Mm`, so the master carries 10 µA. The outputs are 5 times (`icp`, `itail`, `icml`) and 1 times (`ildo_osc`, `ildo_clk`) the master.
- The clamp buffer is a unity-gain follower of `f06` with 15 pF on its output. Its 60 µA tail slews a 30 pF tune node across 0.6 V in about 0.3 µs.

`vref` is the 1.0 V tap through 650 kΩ and 12 pF (a corner near 20 kHz). Because that filter takes about 8 µs to settle, `Mby` shorts its resistor for the first microsecond after `en` rises. Its gate `ds` rises through `Rd` and `Cd` from the switched divider top, so `Mby` turns off by itself and is reset when `en` falls.

The amplifier tails are mirrored from the master through `Mn` and `Mnd`, so the core is self-biased. `Mst`, a weak PMOS on while `en` is high, feeds the tail diode and pulls the core out of its zero-current state. When `en` is low, `Moff` holds the mirror gate at `vdd`, the divider switch opens, and `Mst` is off, so the cell draws no current.

The cell has 25 transistors, 7 `rppd`, 4 `cap_cmim` and 2 wire loads.

## Results

Every figure below comes from schematic simulation of `bias_op`, with all leaf netlists included. Runs are named by bench and corner, and `-slow-crossing` is the slow process at −40 °C and `-fast-crossing` the fast process at 125 °C, both at 1.14 V. The bench loads each output with a diode NMOS through an ammeter, raises `en` at 0.2 µs (fully high at 0.23 µs), closes a clamp switch sized as the pump's (10 µm × 0.13 µm NMOS) onto 30 pF at 0 V at 3 µs, and runs an AC analysis of `vdd` ripple with `en` held high. Times are from `en` at 0.23 µs.

| Figure | typical | slow | fast | slow, −40 °C | fast, 125 °C |
|---|---|---|---|---|---|
| `icp`, `itail`, `icml` | 52.0 µA | 44.9 µA | 59.1 µA | 49.1 µA | 51.0 µA |
| `ildo_osc`, `ildo_clk` | 10.4 µA | 9.0 µA | 11.8 µA | 9.8 µA | 10.2 µA |
| Diode voltage, 50 µA / 10 µA loads | 0.408 / 0.423 V | 0.414 / 0.430 V | 0.390 / 0.402 V | 0.463 / 0.480 V | 0.341 / 0.352 V |
| `vref` | 1.002 V | 0.957 V | 1.044 V | 0.966 V | 0.943 V |
| `vclamp` | 0.600 V | 0.577 V | 0.612 V | 0.613 V | 0.543 V |
| Supply current | 292 µA | 245 µA | 338 µA | 270 µA | 287 µA |
| Currents within 5% of final | 0.45 µs | 0.58 µs | 0.35 µs | 0.41 µs | 0.37 µs |
| `vref` within 2% of final | 0.46 µs | 0.59 µs | 0.35 µs | 0.62 µs | 0.36 µs |
| Tune node within 20 mV of `vclamp`, after the clamp | 0.54 µs | 0.86 µs | 0.37 µs | 0.90 µs | 0.52 µs |
| `vdd` ripple at `vref`, 1 MHz / 50 MHz | −36.2 / −65.6 dB | −38.0 / −65.5 dB | −34.3 / −65.0 dB | −37.8 / −66.5 dB | −34.0 / −64.2 dB |
| `vdd` ripple at `vclamp`, 1 MHz / 50 MHz | −10.3 / −46.1 dB | −10.5 / −45.9 dB | −10.2 / −44.7 dB | −11.0 / −46.7 dB | −9.3 / −44.0 dB |

The runs are `bias_op-typical`, `-slow`, `-fast`, `-slow-crossing` and `-fast-crossing`. `vref` now sits 7 mV inside the 0.95 to 1.05 V window at slow and 6 mV inside at fast, where the first version's divider gave 0.947 and 1.047 V in the same bench. With the 4 µm clamp switch of the first bench, the clamp settles in 0.59, 0.94 and 0.39 µs at typical, slow and fast, and in 1.63 µs at the slow process and −40 °C (`bias_op_switch4`, trial deck with the same cell), so the larger tail alone brings the slow corner under 1 µs. The 60 µA tail adds 20 µA to the supply current.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| `vclamp` stuck at 0 V | The follower's feedback went to the diode side of the mirror, which is the non-inverting input. | Swapped the inputs of `Ma1` and `Ma2`. |
| `vref` took over 5 µs to start | The 30 dB filter has an 8 µs time constant. | `Mby` bypasses the filter resistor until `ds` rises. With a 37 pF capacitor the bypass could not charge it before turning off, so the filter now uses 650 kΩ and 12 pF for the same corner. |
| `vref` 25 mV low at typical | The divider switch had about 1.5 kΩ in series with 60 kΩ. | Widened `Msw` to 20 µm. |
| Currents took 1.5 µs to start | The filter on `f06` (100 kΩ, 7.5 pF) and the divider, loaded by the `vref` bypass, delayed the current reference. | 15 kΩ and 3.7 pF, which leaves `vref` as the only heavily filtered node. |
| `vref` at 0.947 V at slow and 1.047 V at fast | A pure divider moves `vref` by 5/6 of the ±5% supply, which is exactly the ±5% window. | The bottom resistor was cut to 10 kΩ and returned through `Mdd`, so `vref` moves 0.78 times the supply. |
| The clamp took 1.09 µs at slow | The 40 µA tail slewed the 30 pF node, then the follower settled slowly at the hot corner. | Tail raised to 60 µA (`Ma5`). |
| The operating point at the slow process and −40 °C converged only with `.option rshunt=1e12` | The bench's tune node had only a capacitor and an off switch on it, and at −40 °C the switch's leakage is too small for the solver. | The bench ties tune to ground through 1 GΩ. The cell needed no change. |

## Open items

- At the fast process and 125 °C `vref` is 0.943 V, below the window, and at the slow process and −40 °C it is 0.966 V. A crossing at 1.14 V moves the diode's voltage with process and temperature together, and without a bandgap the cell cannot hold the window there.
- `vclamp` follows the diode at the crossings (0.543 to 0.613 V), and the currents now scale less with the supply than in the first version, so Icp·R tracks the resistor corners and the diode's voltage.
- `vclamp` rejects `vdd` ripple by only 9 to 11 dB at 1 MHz. It is RC filtered ahead of the buffer, but the light filter and the buffer's own supply rejection dominate.
