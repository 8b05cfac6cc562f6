# lpf

The loop filter is a series `rppd` resistor and `cap_cmim` capacitor from `tune` to `vreg`, with a second `cap_cmim` from `tune` to `vreg` in shunt. Both capacitors return to `vreg` rather than to `vss`, so `tune` follows `vreg` and the varactors' bias (vreg − tune) holds when the regulator output moves.

## Ports

| Port | Direction | Nominal |
|---|---|---|
| `tune` | inout | 0.3 to 0.9 V, driven by the pump |
| `vreg` | inout | 1.0 V from ldo_osc |

## Design

| Element | Value | Device |
|---|---|---|
| R1 | 8.4 kΩ | `rppd`, 2 µm wide, 64.75 µm long, body on `vreg` |
| C1 | 28 pF | four `cap_cmim` of 68.27 × 68.27 µm (18,640 µm²) |
| C2 | 1.0 pF drawn | one `cap_cmim` of 25.8 × 25.8 µm |
| C3 | 20 fF | `cparasitic`, wiring of `tune` to pump and bank |

The loop plan asks for 1.4 pF on `tune` with the node's parasitics included. The other loads on `tune` were measured by schematic AC runs at typical (tune at 0.6 V, 10 MHz): the pump presents 0.20 pF (switch drains, clamp pass device and both amplifier input pairs), and the bank's present netlist 0.16 pF at code 0 and 0.27 pF at code 15. C2 is therefore drawn at 1.0 pF, and the node totals 1.39 to 1.50 pF with the wire load. If the bank changes, C2 should follow it.

The resistor body goes to `vreg` because the cell has no `vss` port. The resistor's substrate capacitance (a few tens of fF) then returns to `vreg` together with C1 and C2, which is where the loop wants it.

## Results

The values below come from schematic simulation of `lpf_values` (runs `build/run/lpf_values-typical`, `-slow` and `-fast`). The bench drives `tune` at 0.6 V with `vreg` at 1.0 V and reads R1 from the real part of the admittance at 100 MHz, C2 from its imaginary part at 1 GHz and the total capacitance at 1 kHz. C2 includes the 20 fF wire load.

| Figure | typical | slow | fast |
|---|---|---|---|
| R1 (kΩ) | 8.40 | 9.42 | 7.49 |
| C1 + C2 (pF) | 29.05 | 31.96 | 26.14 |
| C2 (pF) | 1.03 | 1.13 | 0.93 |

R1 moves with the `rppd` sheet corners (234, 260 and 286 Ω/sq) and its temperature coefficient, and the capacitors by ±10% with the `cap_cmim` corners. The bias cell sets the pump current through an `rppd` resistor of its own, so the product of pump current and R1 tracks over the resistor corners.

## Planted fault

The fault `filter_c1_unit` (`tests/faults/filter_c1_unit.patch`) leaves C1 at one `cap_cmim` unit (m=1) instead of
four. On a copy of the project the model bench at typical then fitted C1 at 6.97 pF and gave 4.58 dB of peaking
against the specification's 2.0 dB (model note, section Fault on a model row).

## Failures met

The first netlist tied the resistor body to `vss`, which the cell does not have as a port, so the body was a floating local net. It is now tied to `vreg`. C2 was first drawn at 1.2 pF on an estimate of 0.2 pF for the other loads, which the measured pump and bank loads exceeded.
