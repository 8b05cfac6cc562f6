# cp

The charge pump is current-steering. The up source and the sink run all the time, and the pump's switch pairs steer each current either to `tune` or to a dump node that a rail-to-rail buffer holds at `tune`, so the source and sink drains never jump when a switch changes over. The up source is a single long PMOS with no cascode. The sink is servoed to it: a half-size replica of source, switches and sink is held at `tune` by an amplifier that drives the sink gates, so the sink current equals the source current at the present `tune` voltage.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `up`, `upb` | input | 1.2 V | from pfd; `upb` low connects the source to `tune`, `up` low connects it to the dump node |
| `dn`, `dnb` | input | 1.2 V | from pfd; `dn` high connects the sink to `tune`, `dnb` high to the dump node |
| `en` | input | 1.2 V logic | low stops both currents, so `tune` floats (tristate) |
| `clamp` | input | 1.2 V logic | high ties `tune` to `vclamp` and stops both currents |
| `trim1`, `trim0` | input | 1.2 V logic | pump current code, see below |
| `ibias` | inout | 50 µA sourced by bias | diode NMOS inside |
| `vclamp` | input | 0.6 V from bias | clamp level |
| `tune` | inout | 0.3 to 0.9 V | pump output and filter node |
| `vdd`, `vss` | supply | 1.2 V, 0 V | |

| trim1 trim0 | Target (µA) | typical, tune 0.6 V (µA) |
|---|---|---|
| 0 0 | 336 | 335.5 |
| 0 1 (reset) | 400 | 398.8 |
| 1 0 | 476 | 478.8 |
| 1 1 | 566 | 566.6 |

## Design

The trim is applied in the reference path, so the source and sink keep one size for every code. `ibias` feeds the diode `MB0`, and `MB1` mirrors it 1:1 into the source reference diode `MB4`. `trim0` adds `MB2` (0.19 of `MB1`) through the switch `MB3`. `trim1` low adds `MB5` (0.4161 of `MB4`) to the reference diode through `MB6`, which lowers the source current by 1.19². The two bits therefore multiply, and the codes step by 1.19 each.

| Device | Size (W/L, µm) | Role |
|---|---|---|
| `MS` | 540 / 0.5, 54 fingers | up source, Vov of 101 mV at the top code at slow |
| `MU1`, `MU2` | 40 / 0.13 | up switches to `tune` and dump |
| `MD1`, `MD2` | 20 / 0.13 | dn switches from `tune` and dump |
| `MK` | 300 / 2, 30 fingers | sink |
| `MKF` | 100 / 0.13 | sink footer, opened by `en` low |
| `MRS`, `MRU`, `MRD`, `MRK` | half of `MS`, `MU1`, `MD1`, `MK` | replica, switches held on |
| `MB4` | 63.4 / 0.5, 6 fingers | source reference, `MS` is 8.5 times it |
| `CC` | 0.5 pF | Miller capacitor from the sink gates to the replica node |
| `CD` | 1 pF | dump node reservoir |

The servo amplifier has an NMOS and a PMOS input pair whose outputs add on the sink gates (`vbn`), so it works with `tune` anywhere from 0.3 to 0.9 V. The NMOS half is folded through two PMOS mirrors and an NMOS mirror because the sink gates sit near 0.3 V, below the common-mode level that an unfolded NMOS pair can drive to at high `tune`. Its tails are 25 µA. The loop is compensated by `CC` across the replica sink, which splits the poles of the sink gates and the replica node.

The dump buffer is a unity-gain follower with the same complementary input pairs, unfolded, and 150 µA tails.

`en` low or `clamp` high pulls the source reference to `vdd` (`ME`, `MC1`), which stops the source and its replica. The servo then drives the sink gates to 0 V by itself, and `en` low also opens the footer `MKF` under the sink, because the 300 µm sink alone leaks 1.8 µA at slow with its gate at 0 V. The replica has a matching footer held on. `clamp` also turns on the 10 µm pass device `MC4` from `tune` to `vclamp`.

The cell has 48 transistors, 2 `cap_cmim` and 3 wire loads. At the top code a schematic operating point at typical gives 1.21 mA from `vdd`, the 50 µA reference included, most of it in the source and its replica.

## Results

All figures come from schematic simulation of `cp_currents` (runs `build/run/cp_currents-typical`, `-slow` and `-fast`). The bench holds `tune` with a source, sweeps it from 0.3 to 0.9 V in 50 mV steps, and measures the up current with `up` high and `dn` low, then the down current with `dn` high and `up` low, for every trim code. Mismatch is (Iup − Idn) / mean(Iup, Idn).

| Figure | typical | slow | fast |
|---|---|---|---|
| Worst mismatch, all codes, tune 0.3 to 0.9 V (%) | 0.16 | 0.37 | 0.12 |
| Source Vov at the top code, tune 0.9 V (mV) | 96 | 101 | 91 |
| Source Vsd at the top code, tune 0.9 V (mV) | 255 | 187 | 322 |

The up and down currents for every code follow, at three of the thirteen tune points. The worst mismatch column covers all thirteen.

| Corner | Code | Iup / Idn at 0.3 V (µA) | at 0.6 V (µA) | at 0.9 V (µA) | Worst mismatch (%) |
|---|---|---|---|---|---|
| typical | 0 | 337.8 / 337.8 | 335.3 / 335.7 | 320.1 / 320.6 | 0.16 |
| typical | 1 | 401.6 / 401.5 | 398.6 / 398.9 | 380.5 / 381.1 | 0.14 |
| typical | 2 | 482.1 / 481.9 | 478.6 / 478.9 | 456.8 / 457.4 | 0.12 |
| typical | 3 | 570.7 / 570.3 | 566.5 / 566.7 | 540.6 / 541.1 | 0.10 |
| slow | 0 | 323.9 / 323.9 | 321.7 / 321.9 | 306.7 / 307.8 | 0.37 |
| slow | 1 | 386.2 / 386.1 | 383.6 / 383.8 | 364.8 / 366.1 | 0.35 |
| slow | 2 | 461.0 / 460.8 | 457.8 / 458.0 | 434.0 / 435.4 | 0.32 |
| slow | 3 | 547.1 / 546.6 | 543.1 / 543.2 | 512.7 / 514.2 | 0.29 |
| fast | 0 | 360.7 / 360.8 | 357.6 / 358.1 | 340.2 / 340.6 | 0.12 |
| fast | 1 | 427.8 / 427.9 | 424.3 / 424.7 | 403.8 / 404.2 | 0.10 |
| fast | 2 | 516.7 / 516.6 | 512.4 / 512.8 | 488.2 / 488.6 | 0.08 |
| fast | 3 | 610.5 / 610.3 | 605.6 / 605.8 | 577.5 / 577.8 | 0.07 |

Vov is the source gate overdrive (Vsg − |Vth|) from the operating point. The current falls by about 5% towards tune 0.9 V (6% at slow) because the source approaches triode, and the sink follows it through the servo, so only the pump gain moves, not the matching.

### Mismatch samples

The same bench was run with the kit's mismatch sections (`mos_tt_mismatch`, `mos_ss_mismatch`, `mos_ff_mismatch`) for seeds 1 to 10 at each corner, with a scratch copy of the run script that swaps the MOS section and sets `.option seed`, because `menflat.run` has no mismatch option. The figure is the worst over all codes and tune points of each sample.

| Corner | Worst sample (%) | Median of 10 (%) |
|---|---|---|
| typical | 1.23 | 0.65 |
| slow | 1.24 | 0.83 |
| fast | 1.45 | 0.74 |

The limit is 5% (the specification's pump mismatch row), so the worst of 30 samples leaves a margin of 3.5 points.

The nominal bench was also run at the two crossings with typical resistors and capacitors, through the same scratch script. The worst mismatch was 0.23% with slow devices at −40 °C and 1.14 V, and 0.31% with fast devices at 125 °C and 1.14 V. The source Vov at the top code was 86 and 99 mV.

The pump's own capacitance on `tune` is 0.20 pF at typical (schematic AC run at 10 MHz, both switches to the dump node), which the filter's C2 allows for.

### Enable and clamp

The bench `cp_enable` (runs `build/run/cp_enable-typical`, `-slow` and `-fast`, schematic) puts the pump on the filter with both switches on the dump node, starts `tune` at 0.9 V with `clamp` high, releases `clamp` at 60 ns and raises `en` at 100 ns.

| Figure | typical | slow | fast |
|---|---|---|---|
| `tune` after 60 ns of clamp from 0.9 V (V) | 0.815 | 0.831 | 0.800 |
| Source reference while off (V) | 1.181 | 1.116 | 1.246 |
| Sink gates within 5% of final, after `en` rises (ns) | 51 | 106 | 38 |

With `en` low, schematic operating points with `tune` held at 0.6 V give the leakage into `tune` below.

| Leakage into `tune`, `en` low (nA) | typical | slow | fast |
|---|---|---|---|
| `up` held high | +3.1 | +134 | +0.3 |
| `dn` held high | −1.7 | −13.5 | −0.3 |

The clamp moves `tune` slowly because `vclamp` is a 10 kΩ source and the filter holds 29 pF, so the clamp time constant is about 0.3 µs. While `en` is low, `tune` moves only by charge sharing inside the filter. After `en` rises the source returns within 20 ns, but the servo needs 38 to 106 ns to bring the sink gates back from 0 V, and pulses in that time see a weak sink.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Mismatch of 7% at tune 0.9 V, nominal | The NMOS half of the servo could not pull the sink gates below tune − Vgs, so the replica node stopped 160 mV short of `tune`. | The NMOS half was folded through mirrors (the symmetric form), so its output range no longer depends on the input level. |
| Mismatch samples up to 6.7% at typical | A quarter-size replica, and a sink of 0.3 to 0.5 µm running in weak inversion, so a Vth difference of 1 mV between sink and replica sink moved the current by 2 to 3%. | Half-size replica, source length 0.5 µm, sink 300 / 2 µm. The worst of 30 samples fell to 2.0%, and to 1.5% in the final cell. |
| Trim currents 7 to 13% high | `MB1` sees 0.75 V on its drain against 0.40 V on its diode, and `MB4` had wider fingers than `MS`. | `MB4` and `MB5` use fingers of about 10 µm like `MS`, `MB4` is widened 12%, and `MB2` and `MB5` are widened for their single finger and series switch. |
| 1.8 µA out of `tune` at slow with `en` low and `dn` high, 0.6 µA in with `up` high | The sink's off leakage at 125 °C with its gate at 0 V, and `ME` (2 µm) holding the source reference only 0.1 V below `vdd` against `MB1`. | Footer `MKF` opened by `en`, with a replica footer held on, and `ME` and `MC1` widened to 8 µm. The leakage fell to 14 nA and 134 nA. |

## Open issues

- The servo recovery of up to 106 ns after `en` rises will disturb the first reference cycles of a relock. Servo tails four times larger gave the same recovery, so the servo's slew rate is not what limits it, and the cause is not yet found.
- The mismatch samples cover the DC currents only. The charge matching of pulses with mismatch has not been run.
- The pump takes 1.45 mW at the top code, against the plan's 0.9 mW for PFD, pump and logic together.
