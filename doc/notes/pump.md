# cp

The charge pump is current-steering. The up source and the sink run all the time, and the pump's switch pairs steer each current either to `tune` or to a dump node that a rail-to-rail buffer holds at `tune`, so the source and sink drains never jump when a switch changes over. The up source is a single long PMOS with no cascode. The sink is servoed to it: a half-size replica of source, switches and sink is held at `tune` by an amplifier that drives the sink gates, so the sink current equals the source current at the present `tune` voltage.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `up`, `upb` | input | 1.2 V | from pfd; `upb` low connects the source to `tune`, `up` low connects it to the dump node |
| `dn`, `dnb` | input | 1.2 V | from pfd; `dn` high connects the sink to `tune`, `dnb` high to the dump node |
| `en` | input | 1.2 V logic | low stops the source and the sink, so `tune` floats (tristate); the replica and its servo keep running |
| `clamp` | input | 1.2 V logic | high ties `tune` to `vclamp` and stops the source and the sink as `en` low does |
| `trim1`, `trim0` | input | 1.2 V logic | pump current code, see below |
| `ibias` | inout | 50 µA sourced by bias | diode NMOS inside |
| `vclamp` | input | 0.6 V from bias | clamp level |
| `tune` | inout | 0.3 to 0.9 V | pump output and filter node |
| `vdd`, `vss` | supply | 1.2 V, 0 V | |

| trim1 trim0 | Target (µA) | typical, tune 0.6 V (µA) |
|---|---|---|
| 0 0 | 336 | 332.6 |
| 0 1 (reset) | 400 | 395.1 |
| 1 0 | 476 | 478.1 |
| 1 1 | 566 | 565.9 |

## Design

The trim is applied in the reference path, so the source and sink keep one size for every code. `ibias` feeds the diode `MB0`, and `MB1` mirrors it 1:1 into the source reference diode `MB4`. `trim0` adds `MB2` (0.19 of `MB1`) through the switch `MB3`. `trim1` low adds `MB5` (0.4161 of `MB4`) to the reference diode through `MB6`, which lowers the source current by 1.19². The two bits therefore multiply, and the codes step by 1.19 each.

| Device | Size (W/L, µm) | Role |
|---|---|---|
| `MS` | 540 / 0.5, 54 fingers | up source, Vov of 104 mV at the top code at slow |
| `MSH` | 540 / 0.13, 54 fingers | source header, 3.6 mV at the top code, off when the pump is stopped |
| `MU1`, `MU2` | 40 / 0.13 | up switches to `tune` and dump |
| `MD1`, `MD2` | 20 / 0.13 | dn switches from `tune` and dump |
| `MK` | 300 / 2, 30 fingers | sink |
| `MKF` | 100 / 0.13 | sink footer, off when the pump is stopped |
| `MRS`, `MRSH`, `MRU`, `MRD`, `MRK` | half of `MS`, `MSH`, `MU1`, `MD1`, `MK` | replica, header and switches held on |
| `MB4` | 63.4 / 0.5, 6 fingers | source reference, `MS` is 8.5 times it |
| `MB4H` | 63.4 / 0.13, 6 fingers | reference header, always on, so that `MB4`, `MRS` and `MS` see the same drop |
| `CC` | 0.5 pF | Miller capacitor from the sink gates to the replica node |
| `CD` | 1 pF | dump node reservoir |
| `CK` | 0.4 pF, 16 × 16 µm | from `run` to the sink gates, returns the charge that the sink's channel takes when the footer turns on |

The servo amplifier has an NMOS and a PMOS input pair whose outputs add on the sink gates (`vbn`), so it works with `tune` anywhere from 0.3 to 0.9 V. The NMOS half is folded through two PMOS mirrors and an NMOS mirror because the sink gates sit near 0.3 V, below the common-mode level that an unfolded NMOS pair can drive to at high `tune`. Its tails are 25 µA. The loop is compensated by `CC` across the replica sink, which splits the poles of the sink gates and the replica node.

The dump buffer is a unity-gain follower with the same complementary input pairs, unfolded, and 150 µA tails.

### Enable and clamp

A NAND of `en` and the inverted `clamp` gives `halt`, and two inverters give `run` and `stop`. `stop` turns off the header `MSH` over the source, and `run` turns off the footer `MKF` under the sink, so both output currents stop. The source gate stays on `vbp` and the replica, with its own headers and footer always on, keeps the servo and the sink gates at their operating point. When `en` rises, the source and sink start from a settled bias, and only the header, the footer and the drain nodes have to recover. As the footer turns on, the sink's channel forms and draws its charge from `vbn`, which pulled the sink gates from 0.342 to 0.247 V at slow before `CK` was added. `CK` couples the rising edge of `run` onto `vbn` and returns most of that charge. `clamp` also turns on the 10 µm pass device `MC4` from `tune` to `vclamp`.

The headers cost 3.6 mV of the source's headroom at the top code. `MB4H` gives the reference the same drop, so the trim ratios hold. The footer is needed because the 300 µm sink alone leaks 1.8 µA at slow with its gate at 0 V.

The cell has 57 transistors, 3 `cap_cmim` and 3 wire loads. At the top code a schematic operating point at typical gives 1.21 mA from `vdd`, the 50 µA reference included, most of it in the source and its replica.

## Results

All figures come from schematic simulation.

### Currents and mismatch

The sign-off bench `pump` (`python3 -m menflat.pump`, a command bench) holds `tune` with a source, sweeps it from 0.3 to 0.9 V in 50 mV steps, and measures the up current with `up` high and `upb` low (source to `tune`, sink to the dump node), then the down current with `dn` high and `dnb` low, for every trim code. The switch controls sit at the levels that the pfd drives, and each point is an operating point, so the replica loop and the dump buffer are settled as they are between pulses in lock. Mismatch is |Iup − Idn| over their mean, in %, and `pump.mismatch_pct` is the largest over codes and tune points.

DC currents with the switches held on are the figure that the specification's row names. They also set the charge of a pulse once its edges are over, and the edges are common to up and down pulses of the same width. The charge balance of real pulses at zero phase, edges included, is in the pfd note (net charge of −6 to +9 fC at the top code).

Nominal runs (`python3 -m menflat.pump --corner CORNER`, folders `build/run/pump-CORNER`):

| Corner | Code | Iup / Idn at 0.3 V (µA) | at 0.6 V (µA) | at 0.9 V (µA) | Worst mismatch, all 13 points (%) |
|---|---|---|---|---|---|
| typical | 0 | 335.0 / 335.0 | 332.6 / 332.9 | 317.8 / 318.3 | 0.155 |
| typical | 1 | 397.9 / 397.8 | 395.1 / 395.4 | 377.5 / 378.0 | 0.138 |
| typical | 2 | 481.5 / 481.4 | 478.1 / 478.4 | 456.9 / 457.4 | 0.117 |
| typical | 3 | 570.0 / 569.6 | 565.9 / 566.1 | 540.7 / 541.2 | 0.097 |
| slow | 0 | 321.0 / 321.1 | 318.9 / 319.2 | 304.3 / 305.4 | 0.365 |
| slow | 1 | 382.5 / 382.4 | 379.9 / 380.2 | 361.7 / 363.0 | 0.344 |
| slow | 2 | 460.6 / 460.3 | 457.4 / 457.6 | 434.1 / 435.5 | 0.320 |
| slow | 3 | 546.5 / 546.0 | 542.6 / 542.7 | 512.6 / 514.2 | 0.294 |
| fast | 0 | 358.0 / 358.1 | 355.0 / 355.4 | 338.0 / 338.4 | 0.122 |
| fast | 1 | 424.3 / 424.3 | 420.8 / 421.2 | 400.9 / 401.3 | 0.101 |
| fast | 2 | 515.9 / 515.8 | 511.8 / 512.1 | 488.1 / 488.5 | 0.082 |
| fast | 3 | 609.6 / 609.3 | 604.7 / 605.0 | 577.3 / 577.7 | 0.065 |

The current falls by about 5% towards tune 0.9 V (6% at slow) because the source approaches triode, and the sink follows it through the servo, so only the pump gain moves, not the matching.

Mismatch samples come from `signoff sim signoff/menflat.toml pump --corner typical,slow,fast` (ten samples at each corner with the kit's mismatch sections and seeds 1 to 10, folders `build/signoff/menflat.sim.pump/spec/pump/CORNER_sample_N`):

| Corner | Worst sample (%) | Median of 10 (%) |
|---|---|---|
| typical | 1.22 (sample 9) | 0.58 |
| slow | 1.31 (sample 8) | 0.62 |
| fast | 1.26 (sample 9) | 0.69 |

The specification's limit is 5%.

The planted fault `replica_finger` (the replica sink drawn with 14 fingers in place of 15) was applied to a copy of the project and run the same way. Every one of the 30 samples missed the row, from 5.80 to 7.86%.

The same figures from `cp_currents` (runs `build/run/cp_currents-CORNER`), with the source's overdrive from the operating point at the top code and tune 0.9 V. Vov is the source's Vsg − |Vth|, Vdsat is the model's `vdss`, and Vsd is measured from `vdd`, header included.

| Corner | Worst mismatch (%) | Vov (mV) | Vdsat (mV) | Vsd (mV) |
|---|---|---|---|---|
| typical | 0.15 | 98 | 148 | 255 |
| slow | 0.37 | 104 | 183 | 187 |
| fast | 0.12 | 92 | 125 | 322 |
| slow_cold | 0.22 | 89 | 121 | 193 |
| fast_hot_low | 0.30 | 101 | 184 | 203 |
| slow_passives_fast | 0.37 | 104 | 183 | 187 |
| fast_passives_slow | 0.12 | 92 | 125 | 322 |

The crossings change only the supply and temperature for this bench, since the cell has no resistor in its current path.

The pump's own capacitance on `tune` is 0.20 pF at typical (schematic AC run at 10 MHz, both switches to the dump node, before the headers were added), which the filter's C2 allows for.

### Enable and clamp

The bench `cp_enable` (runs `build/run/cp_enable-CORNER`) puts the pump on the filter with both switches on the dump node, starts `tune` at 0.9 V with `clamp` high, releases `clamp` at 60 ns and raises `en` at 100 ns. The recovery is the time from `en` (101 ns) until the sink's and the source's drain currents last cross 95% of their final values.

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| `tune` after 60 ns of clamp from 0.9 V (V) | 0.815 | 0.831 | 0.800 | 0.879 | 0.805 | 0.837 | 0.794 |
| Sink within 5%, after `en` (ns) | 18 | 32 | 14 | 18 | 25 | 34 | 16 |
| Source within 5%, after `en` (ns) | 16 | 20 | 14 | 16 | 18 | 21 | 16 |

Before these changes, the same measure gave 118 ns for the sink and 93 ns for the source at slow (the cell with `vbp` pulled to `vdd`). With the headers and without `CK` it gave 59 and 35 ns at slow, and 21 and 15 ns at typical. In scratch runs of the same bench, a `CK` of 20 × 20 µm gave 29 ns at slow but 21 ns at fast, where it over-corrects, so 16 × 16 µm was kept. The rest of the time at slow is the dump node: the source returns faster than the sink, the dump buffer cannot absorb the difference, and the dump node rises towards 1.0 V for about 30 ns.

The bench `cp_leakage` (runs `build/run/cp_leakage-CORNER`) takes operating points at tune 0.6 V and the top code. Positive current flows into `tune`.

| Leakage into `tune` (nA) | typical | slow | fast |
|---|---|---|---|
| Enabled, both switches on the dump node (in lock between pulses) | +0.03 | +2.1 | +0.06 |
| `en` low, `up` held high | +8.0 | +151 | +2.1 |
| `en` low, `dn` held high | −2.9 | −22 | −0.4 |

With `en` low the leakage comes through the header, which is off but not as far off as the source was with its gate on `vdd`. During calibration the detector keeps running, so `up` is high for a small share of each cycle and the mean leakage is far below the `up` held figure.

The clamp moves `tune` slowly because `vclamp` is a 10 kΩ source and the filter holds 29 pF, so the clamp time constant is about 0.3 µs.

### Settling after a long pulse

In `pfd_start` (pfd note), a first pulse longer than 1 ns leaves the charge of the next comparison up to 90 fC away from its steady value, and of the one after up to 36 fC, although the pulse widths are already steady. During a long `up` pulse the sink keeps drawing from the dump node while the source feeds `tune`, and the buffer's 150 µA cannot make up the 566 µA difference. The dump node and the sink's drain move. The likely cause is the sink gates, which the servo takes tens of ns to restore, but the node voltages have not been probed in this case. In lock the pulses are short, and this does not occur.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Mismatch of 7% at tune 0.9 V, nominal | The NMOS half of the servo could not pull the sink gates below tune − Vgs, so the replica node stopped 160 mV short of `tune`. | The NMOS half was folded through mirrors (the symmetric form), so its output range no longer depends on the input level. |
| Mismatch samples up to 6.7% at typical | A quarter-size replica, and a sink of 0.3 to 0.5 µm running in weak inversion, so a Vth difference of 1 mV between sink and replica sink moved the current by 2 to 3%. | Half-size replica, source length 0.5 µm, sink 300 / 2 µm. The worst of 30 samples fell to 2.0%, and to 1.3% in the present cell. |
| Trim currents 7 to 13% high | `MB1` sees 0.75 V on its drain against 0.40 V on its diode, and `MB4` had wider fingers than `MS`. | `MB4` and `MB5` use fingers of about 10 µm like `MS`, `MB4` is widened 12%, and `MB2` and `MB5` are widened for their single finger and series switch. |
| 1.8 µA out of `tune` at slow with `en` low and `dn` high, 0.6 µA in with `up` high | The sink's off leakage at 125 °C with its gate at 0 V, and the gate pull-up holding the source reference only 0.1 V below `vdd`. | Footer `MKF`, with a replica footer held on, and a wider gate pull-up. The leakage fell to 14 nA and 134 nA. |
| The sink took 106 ns at slow to recover after `en` (118 ns on its current) | `en` low pulled `vbp` to `vdd`, which stopped the replica too, so the servo drove the sink gates to 0 V. The servo then had to slew 7 pF of sink gates back to 0.34 V. | The source is stopped by its own header, and the replica keeps running, so `vbn` stays at its operating point. The recovery at slow fell to 59 ns. |
| The sink still took 59 ns at slow | The sink's channel, forming as the footer turns on, drew its charge from `vbn`, which fell 0.1 V. | `CK` from `run` to `vbn`. The recovery at slow is 32 ns. |
| A first try left the source gate switched instead, and the source then took 52 ns at slow | Reconnecting 3 pF of source gate to `vbp` had to be slewed by the 60 µA of the reference branch. | The header in the source's path, with matching headers in the replica and the reference. |

## Open issues

- The sink still needs up to 34 ns at slow after `en` rises (5% of its current), about five reference periods, set mostly by the dump node. A stronger dump buffer at turn-on would shorten it.
- The source's Vov is 104 mV at slow, but the model's Vdsat is 183 mV there, and at tune 0.9 V the source's Vsd is 183 mV. The source is therefore at the edge of saturation at slow, which is why its current falls 6% towards 0.9 V. The mismatch holds because the replica follows it.
- The mismatch samples cover the DC currents. The charge matching of pulses with mismatch has not been run.
- The pump takes 1.45 mW at the top code, against the plan's 0.9 mW for PFD, pump and logic together.
- The code 0 current is 1% under its target at typical since the reference header was added.
