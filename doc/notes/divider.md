# Divider and fabric clock path

The tank drives `cmldiv` directly, at its own common mode of vreg. `cmldiv` halves the oscillator on vreg, `fabbuf` turns its CML output into a CMOS clock on vclk, and `tspc1` halves it again to the 1.25 GHz fabric clock. `fabdrv` takes `q` of `tspc1` onto the 1.2 V rail and into the 200 fF fabric load. `tspc2` to `tspc4` divide `qb` of `tspc1` down to fb (÷32). `tspc5` divides fb by two for the loss-of-reference detector, and `tspc_ref` divides the reference for the logic. Every stage but `tspc_ref` runs on a regulated rail, and every one must work with that rail at 0.96 V, the lowest that the regulators guarantee.

## Chain

| Instance | Clock | q | qb | Supply |
|---|---|---|---|---|
| `tspc1` | div2 (from `fabbuf`) | div4, to `fabdrv` | div4b | vclk |
| `tspc2` | div4b | div8 | div8b | vclk |
| `tspc3` | div8b | tap (÷16) | tapb | vclk |
| `tspc4` | tapb | fbb | fb | vclk |
| `tspc5` | fbb | fb2 | fb2b | vclk |
| `tspc_ref` | ref | ref2 | ref2b | 1.2 V |

Each feedback stage is clocked by the previous `qb` and fb is taken from `qb` of `tspc4`, so the chain counts up and fb rises when the count wraps. While `hold` is high, `tspc2` to `tspc4` sit with `q` low and `qb` high, fb high, and the next rising fb edge comes eight `tspc1` periods after release, 31.5 to 38.4 oscillator periods in the `divider_chain` runs below. That is the state just after a rising fb edge. The reset holds because each held stage sees its clock high (`qb` of the stage before), and the reset discharges stage 2 on a high clock. `tspc2` sees div4b running during the loss and is held by its clock's high phases.

The first loop clocked each stage from the previous `q` and took fb from `q`. Its reset state was the one just before a rising fb edge: on release fb rose at the first div4 edge, within a nanosecond.

`fabdrv` takes `q` of `tspc1` and `tspc2` takes `qb`, and the cell drives `qb` from its internal node through its own pair of inverters, so the load and switching of `tspc2` never reach the fabric path. In the first loop both shared div4, and with no supply ripple clk_fab showed 3.4 ps on every other edge.

`tspc5` runs on vclk, because on 1.2 V at the fast process, 125 °C and 1.14 V it did not divide: fb2 came out at the rate of fb. Its clock high at vclk leaves its clock PMOS only 0.18 V short of its source, which is the likely cause (`divider_chain` at fast_hot_low, before the change). fb2, fb and the tap reach the logic at vclk levels.

## Cells

### cmldiv

`cmldiv` is a master-slave pair of CML latches on vreg. The usual three-level latch (tail, clock pair, data pair) does not fit under 1 V with the kit's low-voltage NMOS, whose threshold is near 0.5 V and rises steeply with source voltage. Each latch therefore has two mirrored tails, one under the data pair and one under the latch pair. The clock drives NMOS followers from vreg onto those tails: on its high half a follower lifts its tail above the data levels and cuts that pair off. This leaves only two levels under the loads.

| Device | Size | Reason |
|---|---|---|
| bias diode | 2/0.3 µm | one unit, takes the 50 µA from `ibias` |
| tails (4) | 20/0.3 µm, 10 fingers | 10 units, about 0.45 mA each, two a latch |
| clock followers (4) | 6/0.13 µm | input load about 14 fF a side |
| data and latch pairs | 8/0.13 µm | switch the tail current on the 0.4 V swing |
| loads | rppd 0.5 × 2.2 µm, about 1.2 kΩ | 0.4 V swing |

The master outputs carry 1 fF and 2 fF of wire load. The difference is deliberate, because a perfectly symmetric divider driven by a symmetric source sits at its balanced point forever in simulation. Keep it when the cell is drawn, or give the top-level deck its own start-up kick.

The cell is unchanged from the first loop. It was checked again at 0.96 V with 0.23 V a side, the design case, and its sensitivity is given under Results.

### fabbuf

At the slow process and −40 °C on 0.96 V, an inverter biased at its own trip point has both devices near or below threshold and too little gain at 2.8 GHz. The first loop's `fabbuf` (a self-biased inverter fed through a coupling capacitor) stopped there, and so did a version with a preamplifier in front of the same inverter (scratch runs). The new cell never biases a device at the trip point.

1. An NMOS pair with a mirrored tail and rppd loads amplifies the CML output on vclk. Its tail takes 12 units from the `cmldiv` bias diode, so `fabbuf` has an `ibias` port on the same node as `cmldiv`.
2. Each pair output drives an inverter whose NMOS and PMOS gates are coupled separately through 96 fF of `cap_cmim` and biased through 21 kΩ from two diode references, one NMOS and one PMOS, each at its own threshold. On the high half of the swing the NMOS conducts and on the low half the PMOS, each driven by the swing above its own threshold. The inverter devices are three times their references, so the quiescent currents of the two halves match at every corner.
3. One inverter of 18/6 µm drives the clock gates of `tspc1`.

| Device | Size | Reason |
|---|---|---|
| tail | 24/0.3 µm, 12 fingers | 12 units of the `cmldiv` bias diode, 0.6 mA |
| input pair | 8/0.13 µm | low load on `cmldiv`, whose swing is smallest at the slow process and 125 °C |
| loads | rppd 0.5 × 3.6 µm, about 2 kΩ | about 0.5 V swing at ss |
| references | NMOS 1/0.13 µm, PMOS 3/0.13 µm, each with rppd 0.5 × 20 µm (about 11 kΩ) | about 30 µA, just above threshold |
| coupling | `cap_cmim` 8 × 8 µm (96 fF), four | about 8 times the gate they drive |
| gate bias | rppd 0.5 × 40 µm (about 21 kΩ), four | 2.3 ns with the coupling, long against a 357 ps period |
| split-gate inverters | 9/0.13 µm PMOS, 3/0.13 µm NMOS, two | three times the references; the second is a matched load |
| output inverter | 18/6 µm | drives the 14 µm of `tspc1` clock gates |

Other variants were rejected on the way, all in scratch runs at 5.6 GHz. With the pair outputs DC-coupled into inverters, the pair's low level stayed at 0.41 to 0.50 V and ck stuck high at slow, slow_cold and fast_hot_low. With the split-gate inverter driving a 24/8 µm output stage, slow_passives_fast lost the clock's swing, and with one more inverter between them slow_cold lost `tspc1`, probably because the extra stage narrowed the short half of the clock. The final cell has the 18/6 µm output stage and a narrower input pair.

### tspc

The core is a nine-transistor true single-phase flip-flop with its internal output `x` fed back to its input, so every rising edge of `ck` toggles it. `q` is `x` inverted (4/2 µm). `qb` comes from `x` through its own pair (2/1 µm, then 4/2 µm), not from `q`. Reset is an NMOS in parallel with the stage-2 data device. While `rst` is high, every `ck` high discharges stage 2, which holds `x` high and `q` low. The reset path has no PMOS, so a 1.2 V `rst` works when the cell runs on vclk. Note that the reset acts on `ck` high, so `q` is held low only while `ck` runs or stays high. In the chain above both hold during a reference loss.

| Device | Size | Reason |
|---|---|---|
| stage 1 PMOS (2, stacked) | 4/0.13 µm | twice the NMOS for the stack |
| stage 1 NMOS | 2/0.13 µm | |
| stage 2 and 3 NMOS stacks | 3/0.13 µm | discharge in half a period at 2.8 GHz at ss |
| stage 2 and 3 PMOS | 4/0.13 µm | |
| reset NMOS | 1.5/0.13 µm | discharges stage 2 in one high clock phase |
| `q` inverter | 4/2 µm | drives `fabdrv` (18 µm) |
| `qb` pair | 2/1 µm, 4/2 µm | drives the next stage's 14 µm of clock gates |

The core sizes are those of the first loop. With a clean clock of 40 ps edges through 50 Ω, the core toggles at 2.8 GHz at the slow process and −40 °C on 0.96 V (a scratch run, not a project bench), so the core sizes were kept.

### fabdrv

The predriver runs on vclk (12/6 µm, then 56/28 µm), and a single inverter of 100/120 µm on vdd drives the load. That inverter is also the level-up stage: its input swings from 0 to vclk, which leaves its PMOS gate 0.18 to 0.30 V below vdd and costs about 1.4 µA of leakage at slow. Only this stage's delay sits on the unregulated rail. Its NMOS is wider than its PMOS because its gate rises only to vclk, and its fall at slow was 70 ps with 64 µm.

## Ports

| Cell | Ports | Supply |
|---|---|---|
| `cmldiv` | inp inn outp outn ibias vreg vss | vreg, `ibias` takes 50 µA into a diode |
| `fabbuf` | inp inn ck ibias vclk vss | vclk, mirrors 0.6 mA from the `cmldiv` diode on `ibias` |
| `tspc` | ck rst q qb vdd vss | vclk or 1.2 V, `rst` at 1.2 V logic |
| `fabdrv` | in out vclk vdd vss | vclk predriver, vdd output stage |

## Results

Every figure below comes from the schematics with estimated wire loads, run with `python3 -m menflat.run --corner CORNER bench/blocks/BENCH.spice` into `build/run/BENCH-CORNER`. Unless a bench says otherwise, vreg and vclk are 0.96 V sources behind 1 Ω, `ibias` is 50 µA, and the tank stand-in is a sine of 0.23 V a side around vreg behind 100 Ω. clk_fab drives a `cap_cmim` of 11.4 × 11.4 µm (200 fF) and fb a minimum inverter on 1.2 V.

### Division at the 0.96 V floor

Run `divider_chain` at 4.4, 5.0 and 5.6 GHz, holding `tspc2` to `tspc4` in reset for the first 2 ns. At every corner and crossing and every frequency, counted over the last 30 ns, ck divided by exactly 2, div4 and clk_fab by 4, the tap by 16, fb by 32 and fb2 by 64 (each to within 1 part in 10⁴, the resolution of the count). In reset fb sat at vclk and div8 at ground.

| Corner | Smallest peak (V) | Largest trough (V) | Release to first rising fb (oscillator periods) | clk_fab rise, 10 to 90% (ps) |
|---|---|---|---|---|
| typical | 1.000 | −0.027 | 33.5 to 35.0 | 49 |
| slow | 0.972 | 0.026 | 32.7 to 34.4 | 63 to 65 |
| fast | 1.005 | −0.030 | 31.8 to 33.0 | 39 |
| slow_cold | 1.012 | 0.028 | 35.0 to 35.6 | 58 to 70 |
| fast_hot_low | 0.974 | −0.014 | 31.5 to 32.8 | 41 |
| slow_passives_fast | 0.955 | 0.040 | 36.7 to 38.4 | 60 to 63 |
| fast_passives_slow | 1.003 | −0.030 | 31.9 to 33.1 | 40 |

The peak and trough are the highest and lowest levels of ck, div4, div8 and fb over the last 32 ns, the worst of the four signals and three frequencies, against a rail of 0.958 V after the 1 Ω. Overshoot takes some peaks above the rail. The 5.6 GHz case sets the worst levels. An earlier run of this bench with `tspc5` on 1.2 V failed at fast_hot_low (fb2 at the rate of fb); the runs in the table have it on vclk.

### cmldiv sensitivity

Run `cmldiv_range` drives `cmldiv`, loaded by `fabbuf`, at 4.4, 5.0 and 5.6 GHz with 0.23 V a side and lower, for 9 ns from the operating point. It counts the output's sign changes over the last 5 ns and counts the case as dividing when the ratio is 2 and the differential output peaks at 0.1 V or more, because a stalled output can still ripple at the output rate.

| Corner | Smallest swing that divides at 4.4 GHz (V a side) | at 5.0 GHz | at 5.6 GHz | Output at 0.23 V and 5.6 GHz, differential peak (V) |
|---|---|---|---|---|
| typical | 0.11 | 0.08 | 0.06 | 0.28 |
| slow_cold | 0.08 | 0.06 | 0.04 | 0.28 |
| slow_passives_fast | 0.18 | 0.14 | 0.14 | 0.22 |

The steps were 0.23, 0.18, 0.14, 0.11, 0.08, 0.06 and 0.04 V, and each figure is the smallest step at which that case and every larger one divided. Of the corners run, the sensitivity is worst at the low end of the range at the slow process and 125 °C, where 0.18 V a side is needed at 4.4 GHz: the design case of 0.23 V has 1.3 times that, and the oscillator's 0.35 V has 1.9 times. At typical the divider works down to 0.11 V a side over the whole range.

### Input capacitance

Run `cmldiv_input` projects the input current on the 5 GHz fundamental while the divider runs, with `fabbuf` as its load.

| Corner | C a side (fF) | G a side (mS) |
|---|---|---|
| typical | 14.4 | −0.009 |
| slow | 14.4 | −0.012 |
| fast | 14.8 | −0.008 |
| slow_cold | 14.5 | −0.005 |
| fast_hot_low | 14.5 | −0.016 |
| slow_passives_fast | 14.0 | −0.017 |
| fast_passives_slow | 14.9 | −0.004 |

This includes the 2 fF of wire on each input. The small negative conductance comes from the clock followers and is negligible against the tank.

### Fabric clock pattern

Run `divider_pattern` drives the chain at 5.0 GHz with quiet supplies and times 24 rising clk_fab edges from 24 ns, three fb periods. Each edge is taken against the ideal 800 ps grid, the mean and slope are removed, and the residuals are averaged over the three fb periods at each of the eight clk_fab positions in an fb period. The pattern is the peak-to-peak of those eight averages, and the alternation is the mean of the even positions less the odd ones, the ÷8-rate part that the first loop showed. vclk is held by 200 pF of `cap_cmim` behind its 1 Ω, the smallest output capacitor that a regulator cell has had.

| Corner | Pattern (ps pk-pk) | Alternation (ps) |
|---|---|---|
| typical | 0.24 | −0.15 |
| slow | 0.15 | −0.09 |
| fast | 0.23 | −0.14 |
| slow_cold | 0.15 | −0.07 |
| fast_hot_low | 0.16 | −0.09 |
| slow_passives_fast | 0.16 | 0.11 |
| fast_passives_slow | 0.23 | −0.13 |

The first loop's wiring gave 3.4 ps on every other edge. What remains falls on every fourth clk_fab edge, where `tspc2`, `tspc3` and `tspc4` switch in one ripple, and it shrinks with the capacitance on vclk. On 1 Ω alone, with no capacitor, the earlier runs of the same bench gave 0.31, 0.28 and 0.21 ps at typical, slow and fast, so the typical figure then sat just over 0.3 ps.

### Fabric driver

Run `fabdrv` drives the cell from the 4/2 µm `q` inverter of a `tspc` with a 1.4 GHz clock into 200 fF of `cap_cmim`. Delays are from the input at vclk/2 to the output at vdd/2, the output stage is timed from its input at vclk/2, edges are 10 to 90%, and the static vdd current is taken with the input high.

| Corner | Cell delay rise/fall (ps) | Output stage rise/fall (ps) | Edges rise/fall (ps) | Static on vdd (µA) |
|---|---|---|---|---|
| typical | 207 / 214 | 32 / 48 | 50 / 44 | 2.2 |
| slow | 255 / 256 | 49 / 56 | 64 / 53 | 1.4 |
| fast | 163 / 176 | 18 / 40 | 39 / 37 | 14 |
| slow_cold | 278 / 285 | 55 / 67 | 60 / 53 | 0.001 |
| fast_hot_low | 159 / 159 | 26 / 32 | 42 / 36 | 38 |
| slow_passives_fast | 252 / 253 | 46 / 54 | 61 / 51 | 1.4 |
| fast_passives_slow | 165 / 177 | 20 / 42 | 41 / 38 | 14 |

The output stage meets 60 ps at typical, slow and fast. At slow and −40 °C its fall is 67 ps.

### Supply currents

Run `divider_chain`, averaged over two fb periods, in mA. vreg feeds `cmldiv` alone. vclk feeds `fabbuf`, `tspc1` to `tspc5` and the `fabdrv` predriver, and vdd the `fabdrv` output stage, the fb load and the 50 µA of `ibias`.

| Supply | Frequency | typical | slow | fast |
|---|---|---|---|---|
| vreg | 4.4 GHz | 1.73 | 1.65 | 1.79 |
| vreg | 5.0 GHz | 1.72 | 1.65 | 1.78 |
| vreg | 5.6 GHz | 1.72 | 1.64 | 1.78 |
| vclk | 4.4 GHz | 1.64 | 1.53 | 1.75 |
| vclk | 5.0 GHz | 1.79 | 1.66 | 1.92 |
| vclk | 5.6 GHz | 1.93 | 1.74 | 2.08 |
| vdd | 4.4 GHz | 0.56 | 0.55 | 0.62 |
| vdd | 5.0 GHz | 0.63 | 0.62 | 0.69 |
| vdd | 5.6 GHz | 0.70 | 0.68 | 0.77 |

### Delay against supply

Run `divider_supply` holds vreg and vclk at 1.0 V, the regulators' target, with 0.35 V a side from the tank stand-in, and steps vclk, or the `fabdrv` vdd, by ±10 mV at 20 ns. It times the first clk_fab and fb rising edges after 26 ns. The sensitivities are the change of those edge times over the 20 mV span, because the tank stand-in's edges do not move. The path delays walk each edge back through the chain to the `cmldiv` output edge that launched it. A negative figure means that the path gets faster as the supply rises.

| Figure | typical | slow | fast |
|---|---|---|---|
| fabric path delay, `cmldiv` output to clk_fab (ps) | 510 | 617 | 423 |
| feedback path delay, `cmldiv` output to fb (ps) | 1069 | 1302 | 873 |
| `fabdrv` share of the fabric path (ps) | 195 | 243 | 153 |
| fabric path on vclk (ps/mV) | −0.93 | −1.03 | −0.74 |
| feedback path on vclk (ps/mV) | −2.41 | −2.78 | −1.90 |
| fabric path on vdd (ps/mV) | −0.065 | −0.085 | −0.050 |
| feedback path on vdd (ps/mV) | 0 | 0.005 | 0 |

At slow, 10 mV pk-pk on vdd moves clk_fab by 0.85 ps pk-pk, inside 1 ps. The feedback path is now twice as long as the fabric path, because each feedback stage is clocked through the two inverters of `qb`, and it carries 2.6 to 2.7 times the fabric path's vclk sensitivity. Inside the loop bandwidth the vclk ripple therefore reaches clk_fab as |d_fabric − H·d_feedback|, which is 1.48 ps/mV at typical and 1.75 ps/mV at slow with H = 1, and more where H peaks.
### Sign-off tuning at slow

`MENFLAT_WORKERS=1 signoff sim signoff/menflat.toml tuning --corner slow` (schematic, run folder `build/signoff/menflat.sim.tuning/spec/tuning/slow`) swept all 16 band codes with the first loop's regulators and bias cell, whose vreg sat near 0.94 V and vclk near 0.97 V, with the tank swinging about 0.25 V a side. It gave `divide_errors` = 2 against 28 in the first loop: codes 2 and 3 at tune 0.3 V each had one feedback period of 31 oscillator periods. Both are the first divide point, which starts 10 ns after the run. On code 2, fb was 21 ps early on that period, because the `fabbuf` delay was still settling with vreg (see Problems found and fixes). Every later point, including every point at 0.6 and 0.9 V, counted 32.

## Problems found and fixes

| Problem | Cause | Fix |
|---|---|---|
| First three-level `cmldiv` never divided at typical | tail at 0.09 V at the balanced point, too little loop gain to regenerate | two-level latch with clock followers on split tails |
| Divider stayed balanced after the fix | symmetric circuit and drive, nothing to break the tie in simulation | 1 fF of extra wire load on one master output |
| `tspc1` divided by 3 at slow and 5.5 GHz (first loop) | stage 2 precharged through a series reset PMOS while `ck` stopped 0.15 V short of ground | reset moved to an NMOS beside the stage-2 data device |
| `fabdrv` took 185 ps at typical, all of it on vdd | whole taper on the raw rail | taper moved to vclk, one stage on vdd |
| Slow miss of the first loop's `tuning`, `lock` and `lock_count` (28 of 48 points miscounted) | `tspc1` on the real vclk (0.98 V at slow) divided by 3; with vclk forced to 1.0 V the chain divided, and with vreg forced it still failed. `cmldiv` was not the cause | `fabbuf` redesigned for 0.96 V and the chain rewired; the chain now divides at 0.96 V at every corner and crossing (`divider_chain`) |
| `fabbuf` stopped at the slow process and −40 °C (first loop, and the first two redesigns) | an inverter biased at its own trip point has too little gain at 2.8 GHz on 0.96 V | preamplifier and split-gate inverter biased at each device's threshold |
| clk_fab delay alternated 580.2 and 583.6 ps on every other edge with no ripple | `fabdrv` and `tspc2` shared div4, whose load and current change with the state of `tspc2` | `fabdrv` on `q`, `tspc2` on `qb`, `qb` driven from `x` through its own pair |
| fb released from reset rose within a nanosecond | chain clocked from `q` with fb on `q`, so reset was the state just before a rising fb edge | chain clocked from `qb`, fb on `qb` of `tspc4` |
| `tspc5` on 1.2 V passed fb through undivided at the fast process, 125 °C and 1.14 V | clock high at vclk left its clock PMOS conducting | `tspc5` on vclk |
| `fabdrv` output stage fell in 70 ps at slow | NMOS gate driven only to vclk | NMOS 120 µm, predriver 56/28 µm |
| Sign-off `tuning` at slow counted 31 oscillator periods in one fb period on 2 of 48 points, both at tune 0.3 V (codes 2 and 3), the first point after start | As the first regulator's vreg settled (0.89 to 0.947 to 0.939 V over 6 to 24 ns), the `fabbuf` gate bias lagged the pair's output level through its 2.3 ns time constant, and the `fabbuf` delay drifted from 196 to 183 ps, moving fb by 21 and 12 ps in two periods (a scratch copy of the tank bench with the chain's nodes saved, code 2 at slow) | open. With a 5 kΩ gate bias the same scratch run moved fb by 6.5 and 0.8 ps, with the same settled delay of 183 ps, but in `divider_chain` at slow and 5.6 GHz the clock lost swing (clk_fab edge 108 ps against 65 ps, peaks 0.92 V), so 21 kΩ was kept |
| Whole-top and tank-deck operating points stopped converging at typical and fast (gmin and source stepping failed) with a resized chain that carried wire loads on every internal node | the fabbuf of that sizing drove `ck` from a second split-gate stage whose gates sat on the bias references through 21 kΩ; swapping that fabbuf alone for the one above made the held-tank start deck of the loop converge again, and the cause inside the stage was not isolated | the sizing was taken out; with it the chain divided at 6.2 GHz at every corner and crossing but slow_cold (5.6 GHz, `divider_chain`, schematic), and the wire loads and the 15% margin stay open |

## Open items

- `divider_range` at slow: 2 of 48 points miscount by one in the sign-off `tuning` run, from the `fabbuf` delay drifting by up to 21 ps per fb period while the first loop's vreg settles after start. A gate bias with a shorter time constant that keeps the clock's swing at slow and 5.6 GHz (10 kΩ, or 5 kΩ with larger split-gate devices) is the next step. The redesigned regulators, which hold vreg within 1%, may also shorten the settling.
- The feedback path carries 2.4 to 2.8 ps/mV of vclk against 0.74 to 1.03 ps/mV for the fabric path (`divider_supply`). Inside the loop bandwidth the two no longer cancel as they did in the first loop, where the figures were 2.1 and 1.45 ps/mV, and the supply jitter budget must take |d_fabric − H·d_feedback| from the new figures at each corner. A shorter feedback path (the `q` inverter instead of the `qb` pair in `tspc2` to `tspc4`) would need a second cell or a chain that counts down with a set instead of a reset, and was not tried.
- The `fabdrv` output stage falls in 67 ps at the slow process and −40 °C, a crossing, against 60 ps at slow.
- The `fabdrv` output PMOS, whose gate goes only to vclk, leaks up to 38 µA from vdd at the fast process and 125 °C.
- `cmldiv` was checked for sensitivity at the corners in its table only. Its weakest case is slow_passives_fast at 4.4 GHz, 0.18 V a side against the design's 0.23 V.
- The fabric clock pattern rests on the capacitance of vclk. The bench holds it with 200 pF, and the pattern grows to 0.31 ps at typical without it.
- The reset of `tspc2` to `tspc4` was checked in the middle of a run only at typical, in the whole top on the schematics (`make relock`, loop note, section Divider release on transistors). Each time it was asserted, fb went high and stayed high, and the first fb edge after the release came 6.3 to 7.3 ns later. It was not asserted mid-run at the other corners or crossings.
- After a release, fb rises seven ÷4 periods after the first div4b edge plus about 0.7 ns of chain delay at typical. With the logic's release delay on top, the first error after a reference loss spans about 0.2 to 1.0 ns over the return phase, against one ÷4 period. Holding `tspc2` with `q` high (one count later) would centre it, and needs a set input on that stage.
