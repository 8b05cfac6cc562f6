# pfd

The phase-frequency detector is a tristate detector built from two precharged edge flops whose data input is tied high. A rising `ref` edge sets `up`, a rising `fb` edge sets `dn`, and when both are set a NOR gate resets both flops. The NOR's own delay, with the flops' reset path, gives pulses of 140 to 240 ps at zero phase, so the pump switches fully even for the shortest pulses and the detector has no dead zone. The reset is then held for a further 0.34 to 0.48 ns by an RC delay cell, so that an edge which arrives just after a reset is absorbed and a detector started in the wrong branch returns to the right one. A second small detector samples whether a pulse is still running about 0.5 ns after it started and reports it on `wide`.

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

### Reset hold

The NOR output `rst` drives the reset devices `MU2` and `MD2` directly, so the pulses stay short. A hold cell copies `rst` onto `rsth`, which drives a second pair of reset devices (`MU6`, `MD6`) in parallel. `rsth` rises about 60 to 120 ps after `rst` through a wide NMOS, well before `rst` falls, and falls only after node `hb` has charged through `RH` (about 7 kΩ of `rppd`) onto the 40 fF MOS capacitor `CH`. While `rsth` is high, `y` is held low, so a clock edge that arrives in that time cannot set its flop. After the hold, `y` stays low until the clock falls, so that edge is lost for good.

The hold matters when the detector starts with a flop already set in the wrong branch. Started with `dn` set and `fb` 0.2 ns behind `ref`, the `ref` edge resets both flops, and without the hold the reset ended before the `fb` edge at the fast corner. The `fb` edge then set `dn` again, and `dn` stayed on for 6.4 ns of every cycle (about −3.56 pC a cycle at the top code) with the detector locked into the wrong branch. With the hold, the late edge is absorbed and the next `ref` edge starts the normal pulses. The same applies to `up` set with `fb` ahead of `ref`.

The reset ends 0.60 ns (fast) to 0.94 ns (slow) after the edge that completed it (timing runs of the detector and pump at zero offset at each corner and crossing, from a scratch deck that was not kept; the hold alone is 0.34 to 0.48 ns). An edge that arrives in that time after its partner is ignored, so the detector's range is 2π less that time, about 10 to 15% of a cycle.

### Pump drives

The pump drives come from `qb` through one inverter for `up` and `dn`, and through a light inverter and a driver for `upb` and `dnb`. The `up` inverter is smaller than the `upb` driver, so at the leading edge `up` and `upb` cross within 3 ps of each other at every corner. The `dn` inverter falls slowly on purpose (0.4 µm NMOS), so the sink stays on `tune` a little longer. Without it the pump delivered a net up charge of 35 fC per comparison at zero phase, about 60 ps of static phase offset at 566 µA, because the up switches break before they make while the down switches make before they break.

### Wide pulse flag

The `wide` detector takes `either` = NAND(`qbu`, `qbd`), which is high while any pulse runs. The first edge of `ref` or `fb` (NAND of the inverted inputs, `first`) clocks a true-single-phase flop that samples `either`, through a delay cell. In the cell, `first` pulls node `w1` low through the resistor `RW` (about 16 kΩ of `rppd`) onto the MOS capacitor `CWD`, and an inverter turns the slow fall into the sampling edge `late`. `w1` recovers through a PMOS directly, within the low half of the cycle. The RC sets most of the delay, so the threshold moves far less with the corner than the chain of long-channel inverters that it replaces. In scratch runs with an earlier resistor value, the sampling edge spread 214 ps over the three corners with the MOS capacitor against 323 ps with a `cap_cmim` of the same delay, so the MOS capacitor was kept. The flop's output is held until the next first edge, so `wide` stays valid for the whole comparison.

The cell has 63 transistors, 2 MOS capacitors, 2 `rppd` resistors and 5 wire loads of 5 to 8 fF.

## Results

All figures come from schematic simulation. The benches drive `ref` from a 1.2 V pulse source and `fb` from a 1.0 V source, each with 40 ps edges through 50 Ω into two inverters of kit size on their own rail. The pfd drives the pump at its top code with `tune` held at 0.6 V. A positive offset means `ref` leads.

### Start states

The bench `pfd_start` runs twenty copies of detector and pump in one transient: five start states for each of four offsets (`fb` 0.2 and 0.4 ns behind `ref`, and 0.2 and 0.4 ns ahead of it). The start states are set by `.ic` on `qbu` and `qbd` in the bench only: idle, `up` set, `dn` set, both set, and the operating point with no `.ic`. Each copy's pulse widths (the time `up` and `dn` spend above mid-rail) and pump charge are taken in windows of ±3.2 ns around the first three `ref` edges, and compared with the idle copy's third window. A copy has reached its steady pulses when both widths are within 20 ps. The bench prints `start_checked`, the number of windows after the first edge that were measured (40), `start_failures`, the number of those that miss, and `charge_unsettled`, the number whose charge is more than 10 fC away. The `start_checked` line was added after the runs at typical, slow, fast, fast_hot_low and slow_passives_fast, whose logs were read for all 40 windows instead.

| Corner | Run | start_failures | charge_unsettled | Largest width error, windows 2 and 3 (ps) | Largest charge error, window 2 (fC) | Largest charge error, window 3 (fC) |
|---|---|---|---|---|---|---|
| typical | `build/run/pfd_start-typical` | 0 | 8 | 2.2 | 82 | 28 |
| slow | `build/run/pfd_start-slow` | 0 | 10 | 4.4 | 67 | 29 |
| fast | `build/run/pfd_start-fast` | 0 | 7 | 1.5 | 90 | 24 |
| slow_cold | `build/run/pfd_start-slow_cold` | 1 | 10 | 2283.3 | 71 | 27 |
| fast_hot_low | `build/run/pfd_start-fast_hot_low` | 0 | 9 | 3.4 | 69 | 36 |
| slow_passives_fast | `build/run/pfd_start-slow_passives_fast` | 0 | 10 | 3.8 | 67 | 29 |
| fast_passives_slow | `build/run/pfd_start-fast_passives_slow` | 0 | 8 | 1.8 | 89 | 23 |

The runs at slow and fast were made with `RW` at 18 µm and without the pump's `CK`, before the wide threshold was moved, and neither part takes part in the start. Every start state reaches its steady pulses by the second `ref` edge at every corner and crossing, within 5 ps of the idle copy, with one exception. At slow_cold, the operating-point start with `fb` 0.4 ns late still has a 2.76 ns `dn` pulse in the second window and is steady only from the third `ref` edge. Its first window has a 4.1 ns `dn` pulse and a 1.6 ns `up` pulse, so the operating point there starts with `dn` set, and why the second window still holds a long `dn` pulse has not been traced. This case stays in the bench as a miss (`start_failures = 1` at slow_cold). The charge differs for a few cycles after a first pulse longer than 1 ns, because the pump needs more than one cycle to settle after such a pulse (see the pump note). In the cell without the hold (an earlier `pfd_start` run at fast with the 0.2 ns offsets only, whose folder has since been overwritten), the `dn` start with `fb` 0.2 ns late and the `up` start with `fb` 0.2 ns early stayed in the wrong branch, with `dn` 6.39 ns and `up` 6.31 ns wide in every later window.

A loop deck therefore needs no `.ic` on the detector for starting errors up to 0.4 ns, except at slow_cold with `fb` late, where one extra cycle passes before the pulses are steady. For an offset larger than the hold, a start in the wrong branch is the ordinary ambiguity of a tristate detector, and in a closed loop it costs one slipped cycle.

### Pulses and charge

From `pfd_pulses` (runs `build/run/pfd_pulses-typical`, `-slow` and `-fast`, made before `CK` was added to the pump, which joins two nodes that are static while the pump runs). Each offset is a separate 20 ns transient, measured in the third reference cycle, with the flops started idle. Charge is the net charge into `tune` over one comparison. The static phase offset is the net charge at zero offset over the pump's current at the top code and tune 0.6 V.

| Figure | typical | slow | fast |
|---|---|---|---|
| `up` pulse at zero offset (ps) | 184 | 237 | 144 |
| `upb` low time at zero offset (ps) | 218 | 287 | 166 |
| `dn` pulse at zero offset (ps) | 346 | 507 | 249 |
| Net charge at zero offset (fC) | +6.1 | -5.7 | +9.1 |
| Equivalent static phase offset at the top code (ps) | +11 | -11 | +15 |
| Charge per ns of offset, ±0.6 ns (fC/ns) | 534 | 515 | 560 |
| Skew of `upb` fall after `up` rise (ps) | 0.5 | 2.2 | 1.1 |
| Skew of `dnb` fall after `dn` rise (ps) | 72 | 103 | 54 |
| `wide` sampling edge after the `ref` edge (ps) | 744 | 841 | 650 |

Typical:

| Offset (ns) | up (ps) | upb low (ps) | dn (ps) | wide | Charge (fC) |
|---|---|---|---|---|---|
| -1.00 | 151 | 202 | 1331 | 1 | -529.6 |
| -0.60 | 157 | 201 | 930 | 1 | -316.9 |
| -0.45 | 159 | 201 | 780 | 1 | -237.5 |
| -0.35 | 161 | 201 | 679 | 0 | -184.5 |
| -0.25 | 162 | 201 | 579 | 0 | -131.3 |
| +0.00 | 184 | 218 | 346 | 0 | +6.1 |
| +0.25 | 435 | 464 | 340 | 0 | +141.6 |
| +0.35 | 535 | 564 | 339 | 1 | +194.0 |
| +0.45 | 635 | 664 | 338 | 1 | +246.2 |
| +0.60 | 785 | 814 | 337 | 1 | +324.1 |
| +1.00 | 1185 | 1214 | 334 | 1 | +526.8 |

Slow:

| Offset (ns) | up (ps) | upb low (ps) | dn (ps) | wide | Charge (fC) |
|---|---|---|---|---|---|
| -1.00 | 212 | 281 | 1499 | 1 | -515.2 |
| -0.60 | 221 | 280 | 1098 | 1 | -313.4 |
| -0.45 | 224 | 280 | 947 | 1 | -237.5 |
| -0.35 | 226 | 279 | 847 | 1 | -186.7 |
| -0.25 | 228 | 279 | 747 | 0 | -135.8 |
| +0.00 | 237 | 287 | 507 | 0 | -5.7 |
| +0.25 | 487 | 524 | 489 | 0 | +128.3 |
| +0.35 | 587 | 623 | 488 | 1 | +179.3 |
| +0.45 | 687 | 723 | 487 | 1 | +229.9 |
| +0.60 | 837 | 873 | 485 | 1 | +305.0 |
| +1.00 | 1237 | 1273 | 481 | 1 | +499.1 |

Fast:

| Offset (ns) | up (ps) | upb low (ps) | dn (ps) | wide | Charge (fC) |
|---|---|---|---|---|---|
| -1.00 | 108 | 144 | 1230 | 1 | -561.5 |
| -0.60 | 112 | 144 | 829 | 1 | -334.1 |
| -0.45 | 114 | 143 | 679 | 1 | -249.7 |
| -0.35 | 115 | 143 | 578 | 0 | -193.7 |
| -0.25 | 116 | 143 | 478 | 0 | -137.6 |
| +0.00 | 144 | 166 | 249 | 0 | +9.1 |
| +0.25 | 394 | 413 | 245 | 0 | +148.8 |
| +0.35 | 494 | 513 | 244 | 1 | +203.2 |
| +0.45 | 594 | 613 | 244 | 1 | +257.5 |
| +0.60 | 744 | 763 | 243 | 1 | +338.4 |
| +1.00 | 1143 | 1163 | 241 | 1 | +549.3 |

Every `upb` pulse reaches the rail, so the tune switch closes fully. The charge per ns is about 95% of the pump's static current at each corner because the switch edges take part of each pulse.

The dynamic `dn` skew is intended, see the design section.

### Wide threshold

From `pfd_wide` (runs `build/run/pfd_wide-CORNER`). The offset is stepped by 50 ps from 0 to 0.6 ns on each side, and the pulse is the time `qbu` or `qbd` spends low in the second comparison. The table gives the widest pulse read as narrow and the narrowest read as wide. The sampling edge comes 0.65 to 0.84 ns after `ref` (table above) because the pulse itself starts after `ref` and the flop needs `either` settled before its clock, so the threshold in pulse width lands near 0.5 ns.

| Corner | `up` pulse read narrow, widest (ns) | `up` pulse read wide, narrowest (ns) | `dn` pulse read narrow, widest (ns) | `dn` pulse read wide, narrowest (ns) | Offset at the step, `ref` leading / `fb` leading (ns) |
|---|---|---|---|---|---|
| typical | 0.484 | 0.534 | 0.502 | 0.552 | 0.30 to 0.35 / 0.35 to 0.40 |
| slow | 0.532 | 0.582 | 0.535 | 0.585 | 0.30 to 0.35 / 0.30 to 0.35 |
| fast | 0.442 | 0.492 | 0.448 | 0.498 | 0.30 to 0.35 / 0.35 to 0.40 |
| slow_cold | 0.540 | 0.590 | 0.561 | 0.611 | 0.30 to 0.35 / 0.35 to 0.40 |
| fast_hot_low | 0.443 | 0.493 | 0.456 | 0.506 | 0.30 to 0.35 / 0.30 to 0.35 |
| slow_passives_fast | 0.433 | 0.483 | 0.438 | 0.486 | 0.20 to 0.25 / 0.20 to 0.25 |
| fast_passives_slow | 0.592 | 0.642 | 0.548 | 0.598 | 0.45 to 0.50 / 0.45 to 0.50 |

At the three corners the flag therefore rises between 0.44 and 0.59 ns of pulse, against 0.3 ns (fast) to 0.7 ns (slow) for the inverter chain that it replaces. At the crossings, where the resistor and capacitor corners oppose the transistors, it rises between 0.43 and 0.64 ns. In offset terms it rises between 0.20 and 0.50 ns. The model should take 0.44 to 0.59 ns of pulse at the corners, and 0.43 to 0.64 ns to cover the crossings.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The detector settled with `fb` apparently leading by 5.7 ns instead of `ref` leading by 0.7 ns | The dynamic `qb` nodes have no DC value, and the operating point left `dn` set, so the detector started in the other branch. | First the benches set both flops idle with `.ic`. The reset hold now brings every start state to the right branch by the second `ref` edge, for offsets up to 0.4 ns. |
| Started with `dn` set and `fb` 0.2 ns late, the detector never recovered at fast (−3.56 pC a cycle) | The reset ended 0.24 ns after `ref` at fast, before the `fb` edge arrived, so that edge set `dn` again. | The reset hold described above. |
| `pfd_start` at slow_cold stopped at its operating point (gmin and source stepping failed, trouble at `refr`) | At −40 °C and the slow process the dynamic nodes of twenty copies had almost no DC path. | `.option rshunt=1e12` in the bench, which adds 1 pA per volt on each node. The runs at typical, slow, fast, fast_hot_low and slow_passives_fast were made before it. |
| Pulses of 250 ps at zero phase | The reset path had a NOR and two inverters. | The NOR drives the reset devices directly, and the hold acts through its own devices. |
| A gap between `rst` falling and `rsth` rising at slow in the first hold cell | `rsth` rose 216 ps after `rst`, whose own pulse lasted 191 ps, because a 1 µm NMOS discharged `hb`. | A 4 µm NMOS, so `rsth` rises 64 to 122 ps after `rst`. |
| `wide` flagged pulses from 0.3 ns (fast) to 0.7 ns (slow) | The sampling delay came from long-channel inverters, which move with the process. | An RC delay cell with a MOS capacitor, and a shorter chain of gates around it. |
| `upb` trailed `up` by 65 ps, then by 97 ps | `upb` was made from `up`, which carries the pump gate load, and then from a small inverter driving a large one. | `up` and `upb` both start from `qb`, with the sizes above. Skew at typical is now under 1 ps for the up pair. |
| Net up charge of 35 fC at zero phase | Break-before-make on the up switches and make-before-break on the down switches. | The slow `dn` fall described above. |
| `wide` read high with `either` falling just before the sampling edge | The flop's first stage had 1 µm PMOS devices, too weak to follow a late fall. | Widened to 2 µm. |
| A charge of −713 fC at an offset of −1 ns against +526 fC at +1 ns | The bench's integration window reached the next `fb` edge. | The window ends at 18.9 ns, before the next edge. |

## Open issues

- The `dn` drive has a slow falling edge by design, so its pulse is wider than the `upb` pulse. The matching of the pump charge at zero phase has been checked at the corners and crossings, not with mismatch samples.
- The start-state bench covers offsets up to 0.4 ns. Beyond the hold, a start in the wrong branch costs a slipped cycle, which the loop's start-up must allow for.
- At slow_cold the operating-point start with `fb` 0.4 ns late reaches its steady pulses only at the third `ref` edge. A weak pull-up that gives the flops an idle DC state would make the operating point idle, but it has not been tried.
