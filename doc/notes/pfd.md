# pfd

The phase-frequency detector is a tristate detector built from two precharged edge flops whose data input is tied high. A rising `ref` edge sets `up`, a rising `fb` edge sets `dn`, and when both are set a NOR gate resets both flops. The NOR's own delay, with the flops' reset path, gives pulses of 140 to 240 ps at zero phase, so the pump switches fully even for the shortest pulses and the detector has no dead zone. The reset is then held for a further 0.34 to 0.48 ns by an RC delay cell, so that an edge which arrives just after a reset is absorbed and the detector cannot start in the wrong branch. A second small detector samples whether a pulse is still running about 0.5 ns after it started and reports it on `wide`.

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

The hold matters when the detector starts with a flop already set in the wrong branch. Started with `dn` set and `fb` 0.2 ns behind `ref`, the `ref` edge resets both flops, and without the hold the reset ended before the `fb` edge at the fast corner. The `fb` edge then set `dn` again, and `dn` stayed on for 6.4 ns of every cycle (−3.56 pC a cycle at the top code) with the detector locked into the wrong branch. With the hold, the late edge is absorbed and the next `ref` edge starts the normal pulses. The same applies to `up` set with `fb` ahead of `ref`.

The reset ends 0.60 ns (fast) to 0.94 ns (slow) after the edge that completed it. An edge that arrives in that time after its partner is ignored, so the detector's range is 2π less that time, about 10 to 15% of a cycle. Its frequency detection keeps the same sign.

### Pump drives

The pump drives come from `qb` through one inverter for `up` and `dn`, and through a light inverter and a driver for `upb` and `dnb`. The `up` inverter is smaller than the `upb` driver, so at the leading edge `up` and `upb` cross within 3 ps of each other at every corner. The `dn` inverter falls slowly on purpose (0.4 µm NMOS), so the sink stays on `tune` a little longer. Without it the pump delivered a net up charge of 35 fC per comparison at zero phase, about 60 ps of static phase offset at 566 µA, because the up switches break before they make while the down switches make before they break.

### Wide pulse flag

The `wide` detector takes `either` = NAND(`qbu`, `qbd`), which is high while any pulse runs. The first edge of `ref` or `fb` (NAND of the inverted inputs, `first`) clocks a true-single-phase flop that samples `either`, through a delay cell. In the cell, `first` pulls node `w1` low through the resistor `RW` (about 16 kΩ of `rppd`) onto the MOS capacitor `CWD`, and an inverter turns the slow fall into the sampling edge `late`. `w1` recovers through a PMOS directly, within the low half of the cycle. The RC sets most of the delay, so the threshold moves far less with the corner than the chain of long-channel inverters that it replaces. The MOS capacitor is smaller at the slow corner, where `RW` is larger, which takes out part of the resistor's spread. The flop's output is held until the next first edge, so `wide` stays valid for the whole comparison.

The cell has 64 transistors, 2 `rppd` resistors and 5 wire loads of 5 to 8 fF.

## Results

All figures come from schematic simulation. The benches drive `ref` from a 1.2 V pulse source and `fb` from a 1.0 V source, each with 40 ps edges through 50 Ω into two inverters of kit size on their own rail. The pfd drives the pump at its top code with `tune` held at 0.6 V. A positive offset means `ref` leads.

### Start states

The bench `pfd_start` runs twenty copies of detector and pump in one transient: five start states for each of four offsets (`fb` 0.2 and 0.4 ns behind `ref`, and 0.2 and 0.4 ns ahead of it). The start states are set by `.ic` on `qbu` and `qbd` in the bench only: idle, `up` set, `dn` set, both set, and the operating point with no `.ic`. Each copy's pulse widths (the time `up` and `dn` spend above mid-rail) and pump charge are taken in windows of ±3.2 ns around the first three `ref` edges, and compared with the idle copy's third window. A copy has reached its steady pulses when both widths are within 20 ps. The bench prints `start_failures`, the number of copies and windows after the first edge that miss, and `charge_unsettled`, the number whose charge is more than 10 fC away.

| Corner | Run | start_failures | charge_unsettled | Largest charge error, window 2 (fC) | Largest charge error, window 3 (fC) |
|---|---|---|---|---|---|
START_TABLE

Every start state reaches its steady pulses by the second `ref` edge at every corner and crossing, within 3 ps of the idle copy. The charge differs for a few cycles after a first pulse longer than 1 ns, because the pump needs more than one cycle to settle after such a pulse (see the pump note). With the hold removed (the first cell, run `pfd_start-fast` before the change), the `dn` start with `fb` 0.2 ns late and the `up` start with `fb` 0.2 ns early stayed in the wrong branch, with `dn` 6.39 ns and `up` 6.31 ns wide in every later window.

Because the operating point start is one of the cases above, a loop deck needs no `.ic` on the detector for starting errors up to 0.4 ns. For an offset larger than the hold, a start in the wrong branch is the ordinary ambiguity of a tristate detector, and in a closed loop it costs one slipped cycle.

### Pulses and charge

From `pfd_pulses` (runs `build/run/pfd_pulses-typical`, `-slow` and `-fast`). Each offset is a separate 20 ns transient, measured in the third reference cycle, with the flops started idle. Charge is the net charge into `tune` over one comparison.

PULSE_TABLE

Every `upb` pulse reaches the rail, so the tune switch closes fully. The charge per ns is about 95% of the pump's static current at each corner because the switch edges take part of each pulse.

The dynamic `dn` skew is intended, see the design section.

### Wide threshold

From `pfd_wide` (runs `build/run/pfd_wide-CORNER`). The offset is stepped by 50 ps from 0 to 0.6 ns on each side, and the pulse is the time `qbu` or `qbd` spends low in the second comparison. The table gives the widest pulse read as narrow and the narrowest read as wide. The sampling edge is from `pfd_pulses` at zero offset.

WIDE_TABLE

The flag therefore rises between 0.44 and 0.59 ns of pulse at every corner and crossing, against 0.3 ns (fast) to 0.7 ns (slow) for the inverter chain that it replaces. In offset terms it rises between 0.30 and 0.40 ns. The model should take 0.5 ns ± 0.1 ns of pulse.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The detector settled with `fb` apparently leading by 5.7 ns instead of `ref` leading by 0.7 ns | The dynamic `qb` nodes have no DC value, and the operating point left `dn` set, so the detector started in the other branch. | First the benches set both flops idle with `.ic`. The reset hold now brings every start state to the right branch by the second `ref` edge, for offsets up to 0.4 ns. |
| Started with `dn` set and `fb` 0.2 ns late, the detector never recovered at fast (−3.56 pC a cycle) | The reset ended 0.24 ns after `ref` at fast, before the `fb` edge arrived, so that edge set `dn` again. | The reset hold described above. |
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
