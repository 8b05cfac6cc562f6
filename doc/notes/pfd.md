# pfd

The phase-frequency detector is a tristate detector built from two precharged edge flops whose data input is tied high. A rising `ref` edge sets `up`, a rising `fb` edge sets `dn`, and when both are set a NOR gate resets both flops. The NOR's own delay, with the flops' reset path, gives pulses of 140 to 240 ps at zero phase, so the pump switches fully even for the shortest pulses and the detector has no dead zone. A second small detector samples whether a pulse is still running about 0.5 ns after it started and reports it on `wide`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `ref` | input | 0 to 1.2 V | reference clock |
| `fb` | input | 0 to 1.0 V (vclk) | feedback clock from the TSPC divider, restored at the input |
| `up`, `upb` | output | 1.2 V | pump up drive and its complement |
| `dn`, `dnb` | output | 1.2 V | pump down drive and its complement |
| `wide` | output | 1.2 V | high when the last comparison had a pulse longer than the threshold below; holds until the next comparison |
| `vdd`, `vss` | supply | 1.2 V, 0 V | |

## Design

Each input passes two inverters. The first `fb` inverter has an NMOS twice as wide as its PMOS, so it switches near 0.5 V, and its PMOS sees at most 0.26 V of gate drive when `fb` is high, so it never turns on.

Each flop has five transistors. While its clock is low, node `y` is precharged. The rising edge pulls `qb` low through two series NMOS devices. Reset discharges `y`, which turns on the PMOS that pulls `qb` high again. The nodes `qb` and `y` are dynamic while the clock is low, which is at most 3.2 ns here.

The pump drives come from `qb` through one inverter for `up` and `dn`, and through a light inverter and a driver for `upb` and `dnb`. The `up` inverter is smaller than the `upb` driver, so at the leading edge `up` and `upb` cross within 3 ps of each other at every corner. The `dn` inverter falls slowly on purpose (0.4 µm NMOS), so the sink stays on `tune` a little longer. Without it the pump delivered a net up charge of 35 fC per comparison at zero phase, about 60 ps of static phase offset at 566 µA, because the up switches break before they make while the down switches make before they break.

The `wide` detector takes `either` = NAND(`qbu`, `qbd`), which is high while any pulse runs. The first edge of `ref` or `fb` (NAND of the inverted inputs) passes four inverters, three of them long-channel, and clocks a true-single-phase flop that samples `either`. The flop's output is held until the next first edge, so `wide` stays valid for the whole comparison.

The cell has 61 transistors and 5 wire loads of 5 to 8 fF.

## Results

All figures come from schematic simulation of `pfd_pulses` (runs `build/run/pfd_pulses-typical`, `-slow` and `-fast`). The bench drives `ref` from a 1.2 V pulse source and `fb` from a 1.0 V source, each with 40 ps edges through 50 Ω into two inverters of kit size on their own rail. The pfd drives the pump at its top code with `tune` held at 0.6 V. Each offset is a separate 20 ns transient, measured in the third reference cycle, and the flops start idle (`.ic` on `qbu` and `qbd`). A positive offset means `ref` leads. Charge is the net charge into `tune` over one comparison.

| Figure | typical | slow | fast |
|---|---|---|---|
| `up` pulse at zero offset (ps) | 139 | 171 | 114 |
| `upb` low time at zero offset (ps) | 184 | 240 | 141 |
| `dn` pulse at zero offset (ps) | 309 | 457 | 222 |
| Shortest `upb` low time, `fb` leading by 1 ns (ps) | 168 | 235 | 120 |
| Net charge at zero offset (fC) | +5.9 | −6.2 | +9.2 |
| Equivalent static phase offset at the top code (ps) | 10 | −11 | 15 |
| Charge per ns of offset, ±0.6 ns (fC/ns) | 540 | 522 | 568 |
| Skew of `upb` fall after `up` rise (ps) | 0.5 | 2.5 | 1.0 |
| Skew of `dnb` fall after `dn` rise (ps) | 72 | 103 | 54 |
| `wide` sampling edge after the `ref` edge (ps) | 655 | 953 | 473 |
| `wide` threshold, `ref` leading (ns of offset) | 0.25 to 0.35 | 0.45 to 0.60 | 0 to 0.25 |
| `wide` threshold, `fb` leading (ns of offset) | 0.35 to 0.45 | 0.45 to 0.60 | 0.25 to 0.35 |

Every `upb` pulse reaches the rail (−0.04 V at its lowest for the shortest pulse at slow and at fast), so the tune switch closes fully. The shortest `up` pulses reach 0.83 V (slow) and 0.92 V (fast), which is enough to turn the dump switch off, since its source sits near 0.74 V. The charge per ns is about 95% of the pump's static current at each corner because the switch edges take part of each pulse. At typical the `wide` threshold sits near a pulse width of 0.5 ns, as the lock rule asks, but the delay chain moves it to about 0.7 ns of pulse at slow and about 0.3 ns at fast.

The dynamic `dn` skew is intended, see the design section.

A shorter run at the two crossings (offsets −0.6, 0 and +0.6 ns, the same bench through a scratch copy of the run script, with typical resistors and capacitors) gave a net charge at zero offset of +8.0 fC with slow devices at −40 °C and 1.14 V, and −14.7 fC with fast devices at 125 °C and 1.14 V. `wide` was high at ±0.6 ns and low at zero in both.

Pulse widths and charge for each offset follow.

Typical:

| Offset (ns) | up (ps) | upb low (ps) | dn (ps) | wide | Charge (fC) |
|---|---|---|---|---|---|
| -1.00 | 99 | 168 | 1297 | 1 | -536.3 |
| -0.60 | 107 | 168 | 897 | 1 | -322.6 |
| -0.45 | 111 | 167 | 746 | 1 | -242.8 |
| -0.35 | 113 | 167 | 646 | 0 | -189.6 |
| -0.25 | 114 | 167 | 545 | 0 | -136.2 |
| +0.00 | 139 | 184 | 309 | 0 | +5.9 |
| +0.25 | 402 | 431 | 303 | 0 | +144.6 |
| +0.35 | 502 | 531 | 303 | 1 | +196.7 |
| +0.45 | 602 | 631 | 302 | 1 | +248.5 |
| +0.60 | 752 | 781 | 302 | 1 | +325.7 |
| +1.00 | 1152 | 1181 | 301 | 1 | +525.6 |

Slow:

| Offset (ns) | up (ps) | upb low (ps) | dn (ps) | wide | Charge (fC) |
|---|---|---|---|---|---|
| -1.00 | 140 | 235 | 1453 | 1 | -520.6 |
| -0.60 | 152 | 234 | 1052 | 1 | -318.1 |
| -0.45 | 156 | 234 | 901 | 0 | -242.0 |
| -0.35 | 159 | 233 | 800 | 0 | -191.0 |
| -0.25 | 160 | 233 | 701 | 0 | -140.2 |
| +0.00 | 171 | 240 | 457 | 0 | -6.2 |
| +0.25 | 442 | 479 | 439 | 0 | +132.5 |
| +0.35 | 542 | 579 | 438 | 0 | +183.2 |
| +0.45 | 642 | 679 | 437 | 0 | +233.4 |
| +0.60 | 792 | 829 | 437 | 1 | +307.7 |
| +1.00 | 1192 | 1229 | 435 | 1 | +498.6 |

Fast:

| Offset (ns) | up (ps) | upb low (ps) | dn (ps) | wide | Charge (fC) |
|---|---|---|---|---|---|
| -1.00 | 71 | 120 | 1206 | 1 | -570.4 |
| -0.60 | 77 | 119 | 806 | 1 | -341.5 |
| -0.45 | 79 | 119 | 655 | 1 | -256.5 |
| -0.35 | 81 | 119 | 555 | 1 | -200.1 |
| -0.25 | 83 | 119 | 455 | 0 | -143.7 |
| +0.00 | 114 | 141 | 222 | 0 | +9.2 |
| +0.25 | 370 | 390 | 219 | 1 | +151.5 |
| +0.35 | 470 | 490 | 219 | 1 | +205.7 |
| +0.45 | 570 | 590 | 218 | 1 | +259.6 |
| +0.60 | 720 | 740 | 218 | 1 | +339.7 |
| +1.00 | 1120 | 1140 | 218 | 1 | +547.8 |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The detector settled with `fb` apparently leading by 5.7 ns instead of `ref` leading by 0.7 ns | The dynamic `qb` nodes have no DC value, and the operating point left `dn` set, so the detector started in the other branch. | The bench sets both flops idle with `.ic`. A loop bench must do the same. |
| Pulses of 250 ps at zero phase | The reset path had a NOR and two inverters. | The NOR drives the reset devices directly. |
| `upb` trailed `up` by 65 ps, then by 97 ps | `upb` was made from `up`, which carries the pump gate load, and then from a small inverter driving a large one. | `up` and `upb` both start from `qb`, with the sizes above. Skew at typical is now under 1 ps for the up pair. |
| Net up charge of 35 fC at zero phase | Break-before-make on the up switches and make-before-break on the down switches. | The slow `dn` fall described above. |
| `wide` read high with `either` falling just before the sampling edge | The flop's first stage had 1 µm PMOS devices, too weak to follow a late fall. | Widened to 2 µm. |
| A charge of −713 fC at an offset of −1 ns against +526 fC at +1 ns | The bench's integration window reached the next `fb` edge. | The window ends at 18.9 ns, before the next edge. |

## Open issues

- The `wide` threshold is set by inverter delays and moves with the corner, see the table.
- The `dn` drive has a slow falling edge by design, so its pulse is wider than the `upb` pulse. The matching of the pump charge at zero phase has been checked at the corners and crossings, not with mismatch samples.
