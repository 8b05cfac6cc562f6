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

Each feedback stage is clocked by the previous `qb` and fb is taken from `qb` of `tspc4`, so the chain counts up and fb rises when the count wraps. While `hold` is high, `tspc2` to `tspc4` sit with `q` low and `qb` high, fb high, and the next rising fb edge comes eight `tspc1` periods after release, 31.3 to 48.4 oscillator periods in the `divider_chain` runs below. That is the state just after a rising fb edge. The reset holds because each held stage sees its clock high (`qb` of the stage before), and the reset discharges stage 2 on a high clock. `tspc2` sees div4b running during the loss and is held by its clock's high phases.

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

Every internal node carries a wire-load estimate of the kit's `cparasitic`: 2 fF on each input and each tail, 4 fF on each output, and 3 fF and 4 fF on the master outputs. The 1 fF difference on the master is deliberate, because a perfectly symmetric divider driven by a symmetric source sits at its balanced point forever in simulation. Keep it when the cell is drawn, or give the top-level deck its own start-up kick.

The device sizes are unchanged from the first loop, so the clock followers' gate area on the tank is too. The tail loads sit on the followers' sources, and the input capacitance at typical moved from 14.44 to 14.43 fF a side with them (`cmldiv_input`, see Results).

### fabbuf

At the slow process and −40 °C on 0.96 V, an inverter biased at its own trip point has both devices near or below threshold and too little gain at 3.1 GHz. The cell therefore never biases a device at the trip point.

1. An NMOS pair with a mirrored tail and rppd loads amplifies the CML output on vclk. Its tail takes 12 units from the `cmldiv` bias diode, so `fabbuf` has an `ibias` port on the same node as `cmldiv`.
2. Each pair output drives an inverter whose NMOS and PMOS gates are coupled separately through 96 fF of `cap_cmim` and biased through 21 kΩ from two diode references, one NMOS and one PMOS, each at its own threshold. On the high half of the swing the NMOS conducts and on the low half the PMOS. The devices are 4.5 times their references, so the quiescent currents of the two halves match at every corner. The inverter on `y` feeds the output stage, and the one on `yb` is a matched load.
3. A second split-gate inverter of 18/6 µm, coupled from `y` through its own 96 fF and biased from the same references, drives `cki`. It switches on each half of the swing of `y` about its own mean, so the clock's duty cycle does not move with the corner.
4. A buffer of 14/10 µm drives `ck` into the clock gates of `tspc1` (18.5 µm). Its trip point lies below the level at which the split-gate stage rests.

The buffer sets the state of the chain when the divider has no input, as in every deck that starts from an operating point with the tank held at vreg. The split-gate stage then rests between the rails, because its two halves carry equal currents by design: `cki` sits at 0.49 to 0.62 V over the corners. Clocked at that level, `tspc1` is a three-stage ring at its balance point, and `tspc2` to `tspc5` follow it there, and ngspice found no operating point for the whole top (see Problems found and fixes). The buffer turns the resting `cki` into a low `ck`, and `tspc1` rests in a static state with stage 1 following `x` and stage 2 precharged. Note that `fabbuf` inverts, so a falling crossing of the `cmldiv` output launches each rising `ck`.

| Resting `ck` with no input (V) | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|---|
| `ck` | 0.028 | 0.043 | 0.013 | 0.379 | 0.024 | 0.030 | 0.017 |

These come from the operating point of `cmldiv`, `fabbuf` and a `tspc` with both inputs of `cmldiv` at 1.0 V and the rails at 1.0 V (scratch deck, schematic). At slow_cold the buffer's trip point comes closest to the resting `cki`, and `ck` rests at 0.38 V.

| Device | Size | Reason |
|---|---|---|
| tail | 24/0.3 µm, 12 fingers | 12 units of the `cmldiv` bias diode, 0.6 mA |
| input pair | 8/0.13 µm | low load on `cmldiv`, whose swing is smallest at the slow process and 125 °C |
| loads | rppd 0.5 × 3.6 µm, about 2 kΩ | about 0.5 V swing at ss |
| references | NMOS 1/0.13 µm, PMOS 3/0.13 µm, each with rppd 0.5 × 20 µm (about 11 kΩ) | about 30 µA, just above threshold |
| coupling | `cap_cmim` 8 × 8 µm (96 fF), six | several times the gate each drives |
| gate bias | rppd 0.5 × 40 µm (about 21 kΩ), six | 2.3 ns with the coupling, long against a 323 ps period |
| split-gate inverters | 13.5/0.13 µm PMOS, 4.5/0.13 µm NMOS, two | 4.5 times the references |
| output split-gate inverter | 18/6 µm | drives the buffer |
| buffer | 14/10 µm | drives `tspc1` rail to rail at 3.1 GHz and rests `ck` low |

Wire loads: 5 fF on `ck` (the route to `tspc1`), 4 fF on each pair output, 3 fF on `y` and `yb`, and 2 fF on `cki`, the tail, both references and every coupled gate.

Other variants were rejected in scratch runs at 5.6 GHz. With the pair outputs DC-coupled into inverters, the pair's low level stayed at 0.41 to 0.50 V and ck stuck high at slow, slow_cold and fast_hot_low. A plain inverter driven from `y` switches at its own trip point rather than at the middle of the swing of `y`, and the clock lost one half at one corner or another. The buffer after the second split-gate stage sees a clock of nearly full swing, so its trip point costs little of the duty cycle.

### tspc

The core is a nine-transistor true single-phase flip-flop with its internal output `x` fed back to its input, so every rising edge of `ck` toggles it. `q` is `x` inverted (6/3 µm). `qb` comes from `x` through its own pair (2/1 µm, then 4/2 µm), not from `q`. Reset is an NMOS in parallel with the stage-2 data device. While `rst` is high, every `ck` high discharges stage 2, which holds `x` high and `q` low. The reset path has no PMOS, so a 1.2 V `rst` works when the cell runs on vclk. Note that the reset acts on `ck` high, so `q` is held low only while `ck` runs or stays high. In the chain above both hold during a reference loss.

A small PMOS gated by `xn` keeps `x` high once it is high. While `ck` is low, `x` has no DC path but leakage, and the keeper holds the reset state, so a held stage settles within the 2 ns reset of `divider_chain`. It does not act while `x` is low, so a slow clock (fb for `tspc5`, the reference for `tspc_ref`) cannot disturb a held low `x`.

Stage 2 must pull `n2` down before stage 3 discharges `x`. When its stack was as wide as that of stage 3, `x` dipped to 0.17 V at slow_cold before each rise, and the `qb` pair passed the dip on to the next stage as a clock edge.

| Device | Size | Reason |
|---|---|---|
| stage 1 PMOS, data | 6/0.13 µm | twice the NMOS for the stack |
| stage 1 PMOS, clock | 4/0.13 µm | lighter clock load |
| stage 1 NMOS | 3/0.13 µm | |
| stage 2 precharge PMOS | 4/0.13 µm | lighter clock load |
| stage 2 NMOS stack | 6/0.13 µm | discharges `n2` ahead of stage 3 at slow_cold |
| stage 3 NMOS stack | 4.5/0.13 µm | discharges `x` in half a period at 3.1 GHz at ss with the wire loads |
| stage 3 PMOS | 6/0.13 µm | load of `x` |
| reset NMOS | 1.5/0.13 µm | discharges stage 2 in one high clock phase |
| keeper | PMOS 0.5/0.3 µm | holds `x` high with `ck` at rest, weak enough for `tspc1` to toggle at 6.2 GHz at slow |
| `q` inverter | 6/3 µm | drives `fabdrv` (18 µm) at 1.55 GHz at ss and −40 °C |
| `qb` pair | 2/1 µm, 4/2 µm | drives the next stage's 18.5 µm of clock gates |

Every internal node carries 1.5 fF of `cparasitic` and `q` and `qb` 2 fF each. The clock load is 18.5 µm. The `qb` pair keeps its first sizes: with a wider first inverter the next stage's clock load reached `x`, and the fabric pattern at typical grew from 0.23 to 0.35 ps (scratch runs of `divider_pattern`). A `qb` pair of 3/1.5 µm and 6/3 µm made the feedback chain divide at slow_cold before the stage-2 change, but clk_fab then peaked at 0.42 V.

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

Every figure below comes from the schematics with the wire loads above, run with `python3 -m menflat.run --corner CORNER bench/blocks/BENCH.spice` on this note's cells, unless the row names other cells. Unless a bench says otherwise, vreg and vclk are 0.96 V sources behind 1 Ω, `ibias` is 50 µA, and the tank stand-in is a sine of 0.23 V a side around vreg behind 100 Ω. clk_fab drives a `cap_cmim` of 11.4 × 11.4 µm (200 fF) and fb a minimum inverter on 1.2 V. "Before" is the chain of the main branch before this work, whose cells are those of commit e8362a8.

- `divider_chain` runs the chain at 4.4, 5.0, 5.6 and 6.2 GHz, holding `tspc2` to `tspc4` in reset for the first 2 ns, and counts every stage over the last 30 ns. A stage divides when its ratio is exact to 1 part in 10³. 6.2 GHz is 15% above 5.40 GHz, the top of the range at slow that the design review takes, and 6.31 GHz is 15% above the 5.484 GHz that the sign-off `tuning` run finds at slow. The peak and trough are the highest and lowest levels of ck, div4, div8 and fb over the last 32 ns, worst of the four signals and four frequencies, against a rail of 0.958 V after the 1 Ω.
- `divider_supply` holds vreg and vclk at 1.0 V with 0.35 V a side and steps vclk, or the `fabdrv` vdd, by ±10 mV. It times the first clk_fab and fb edges after the step, walks each back to the `cmldiv` output edge that launched it, and gives the change over the 20 mV span. A negative figure means that the path gets faster as the supply rises.
- `divider_pattern` times 24 clk_fab edges at 5.0 GHz with quiet supplies and vclk held by 200 pF. The pattern is the peak-to-peak of the eight positions in an fb period after the mean and slope are removed, and the alternation is the even positions less the odd ones.
- The operating-point rows copy the start deck of the loop bench (whole top, tank held at vreg, pump off, `hold` high) and its closed-loop deck (pump on, four reference edges) with the transient cut to its operating point, and run them with the kit's start-up file: `PDK=ihp-sg13g2 ngspice -b deck` (scratch folders, schematic, band code 8, tune 0.6 V).

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow | Run |
|---|---|---|---|---|---|---|---|---|
| Highest frequency swept at which ck, div4, clk_fab, tap, fb and fb2 all divide (GHz) | 6.2 | 6.2 | 6.2 | 6.2 | 6.2 | 6.2 | 6.2 | `divider_chain` |
| At 6.31 GHz, 15% above the top of the range at slow in the sign-off `tuning` run (5.484 GHz) | divides | divides | divides | tap, fb and fb2 miscount | divides | divides | divides | `divider_chain` swept at 6.31 GHz alone (scratch copy) |
| Smallest peak, largest trough (V) | 1.006, −0.032 | 0.989, −0.014 | 1.015, −0.032 | 0.997, −0.001 | 0.982, −0.020 | 0.992, −0.016 | 1.014, −0.031 | `divider_chain` |
| Release to first rising fb (oscillator periods) | 31.3 to 34.9 | 32.5 to 41.7 | 31.6 to 33.1 | 34.8 to 48.4 | 31.4 to 34.2 | 36.0 to 41.5 | 31.8 to 35.2 | `divider_chain` |
| div8 in reset, highest (V) | 0.018 | 0.001 | 0.020 | 0.018 | 0.002 | 0.000 | 0.020 | `divider_chain` |
| clk_fab rise at 5.0 GHz, 10 to 90% (ps) | 49 | 63 | 38 | 59 | 41 | 60 | 40 | `divider_chain` |
| vreg, vclk, vdd current at 5.0 GHz, before (mA) | 1.72, 1.79, 0.63 | 1.65, 1.66, 0.62 | | | | | | `divider_chain`, cells of e8362a8 |
| vreg, vclk, vdd current at 5.0 GHz (mA) | 1.72, 2.17, 0.63 | 1.65, 2.05, 0.61 | 1.78, 2.31, 0.69 | 1.58, 1.96, 0.59 | 1.86, 2.42, 0.70 | 1.66, 2.11, 0.56 | 1.77, 2.27, 0.75 | `divider_chain` |
| Fabric path delay, `cmldiv` output to clk_fab, before → now (ps) | 510 → 512 | 617 → 620 | | | | | | `divider_supply` |
| Feedback path delay, `cmldiv` output to fb, before → now (ps) | 1069 → 1138 | 1302 → 1393 | | | | | | `divider_supply` |
| `fabdrv` share of the fabric path, before → now (ps) | 195 → 186 | 243 → 234 | | | | | | `divider_supply` |
| Fabric path on vclk, before → now (ps/mV) | −0.925 → −0.845 | −1.025 → −0.940 | | | | | | `divider_supply` |
| Feedback path on vclk, before → now (ps/mV) | −2.41 → −2.53 | −2.775 → −2.895 | | | | | | `divider_supply` |
| Fabric path on vdd, before → now (ps/mV) | −0.065 → −0.060 | −0.085 → −0.085 | | | | | | `divider_supply` |
| Feedback path on vdd, before → now (ps/mV) | 0 → 0 | 0.005 → 0 | | | | | | `divider_supply` |
| Fabric pattern, alternation, before → now (ps) | 0.245, −0.153 → 0.263, 0.195 | | | | | | | `divider_pattern` |
| Start deck operating point | converges | converges | converges | converges | converges | converges | converges | loop start deck |
| Closed-loop deck operating point | converges | | converges | | | | | loop closed-loop deck |
| fb counting errors over 16 bands at tune 0.3, 0.6 and 0.9 V (`tuning.divide_errors`) | 0 | 0 | 0 | | | | | sign-off `tuning`, extracted bank, 17.6, 15.4 and 16.1 CPU-minutes |

The "before" figures of `divider_supply` at typical were rerun on the cells of the main branch and match those of e8362a8. The sign-off `tuning` row comes from `MENFLAT_WORKERS=2 signoff sim signoff/menflat.toml tuning --corner CORNER --out build/signoff/tuning-CORNER-final`, which found every tank deck's operating point at typical, slow and fast. Sign-off has no crossings, so the tank decks were not run at slow_cold. ngspice found each operating point by gmin stepping, except the start deck at fast_hot_low, which needed source stepping, as it does with the main branch's cells.

Power and supply sensitivity both grow, and a jitter estimate must take the new figures. At typical and 5.0 GHz the chain takes 4.48 mW against 4.12 mW before (0.958 V on vreg and vclk, 1.2 V on vdd): vclk carries 0.38 mA more for the wider core, the wire loads and the buffer. Inside the loop bandwidth the vclk ripple reaches clk_fab as |d_fabric − H·d_feedback|, which with H = 1 grows from 1.49 to 1.69 ps/mV at typical and from 1.75 to 1.96 ps/mV at slow, because the feedback path is longer and the fabric path a little less sensitive. The fabric pattern at typical stays under 0.3 ps. Neither the sign-off `model` bench nor `make budget` was rerun with these cells.

`cmldiv` and the input pair of `fabbuf` are those of commit 666d32c, so the runs of `cmldiv_range` and `cmldiv_input` made there still stand: at slow_passives_fast, the weakest case, the smallest swing that divides is 0.18 V a side at 4.4 GHz and 0.14 V at 5.0 and 5.6 GHz, and the input capacitance at typical is 14.43 fF a side. `fabdrv` is unchanged, and its table is in this note's history at commit e8362a8.

## Problems found and fixes

| Problem | Cause | Fix |
|---|---|---|
| First three-level `cmldiv` never divided at typical | tail at 0.09 V at the balanced point, too little loop gain to regenerate | two-level latch with clock followers on split tails |
| Divider stayed balanced after the fix | symmetric circuit and drive, nothing to break the tie in simulation | 1 fF of extra wire load on one master output |
| `tspc1` divided by 3 at slow and 5.5 GHz (first loop) | stage 2 precharged through a series reset PMOS while `ck` stopped 0.15 V short of ground | reset moved to an NMOS beside the stage-2 data device |
| `fabdrv` took 185 ps at typical, all of it on vdd | whole taper on the raw rail | taper moved to vclk, one stage on vdd |
| Slow miss of the first loop's `tuning`, `lock` and `lock_count` (28 of 48 points miscounted) | `tspc1` on the real vclk (0.98 V at slow) divided by 3 | `fabbuf` redesigned for 0.96 V and the chain rewired |
| `fabbuf` stopped at the slow process and −40 °C (first loop, and the first two redesigns) | an inverter biased at its own trip point has too little gain at 2.8 GHz on 0.96 V | preamplifier and split-gate inverter biased at each device's threshold |
| clk_fab delay alternated 580.2 and 583.6 ps on every other edge with no ripple | `fabdrv` and `tspc2` shared div4, whose load and current change with the state of `tspc2` | `fabdrv` on `q`, `tspc2` on `qb`, `qb` driven from `x` through its own pair |
| fb released from reset rose within a nanosecond | chain clocked from `q` with fb on `q`, so reset was the state just before a rising fb edge | chain clocked from `qb`, fb on `qb` of `tspc4` |
| `tspc5` on 1.2 V passed fb through undivided at the fast process, 125 °C and 1.14 V | clock high at vclk left its clock PMOS conducting | `tspc5` on vclk |
| `fabdrv` output stage fell in 70 ps at slow | NMOS gate driven only to vclk | NMOS 120 µm, predriver 56/28 µm |
| With wire loads on every internal node, the chain stopped at 6.2 GHz at slow: `ck` peaked at 0.51 V and `tspc1` stopped | the split-gate stage drove the output inverter with a near-sine whose middle sat above that inverter's trip point | split-gate devices 4.5 times their references, and a second split-gate stage from `y` |
| `tspc1` divided by 3 at 6.2 GHz at slow and `tspc2` stopped at 3.1 GHz (scratch runs) | 1.5 fF on each dynamic node against the first loop's 3 µm stacks | core 1.5 times wider and the `q` inverter 6/3 µm |
| With the second split-gate stage driving `tspc1` directly, the whole top's and the tank decks' operating points failed at typical and fast: gmin stepping, source stepping and the transient operating point all failed, with every node at NaN (loop start deck) | with the tank held, the split-gate stage rests `ck` at 0.49 to 0.62 V, because its halves carry equal currents. `tspc1` clocked there is a three-stage ring at its balance point, and `tspc2` to `tspc5` follow. With the clock of `tspc1` on ground, or on an ideal 0.1, 0.25 or 0.9 V, the start deck converged, and on 0.555 or 0.75 V it failed | a buffer after the split-gate stage whose trip point lies below the resting level, so `ck` rests low. With the buffer, the start deck and the tank decks of band codes 1, 2, 3 and 5 at typical also converge without the keeper of `tspc` |
| Skewing the output stage to rest `ck` at a rail instead of adding a buffer | with the NMOS at 12 µm `ck` rested at 0.09 V, but the start deck still failed at typical, and the chain stopped at 6.2 GHz at slow (`ck` peaked at 0.69 V). Taps on the NMOS reference and a weaker PMOS bias did the same. Skews the other way (PMOS 21 to 36 µm or NMOS 3 to 5 µm) rested `ck` at 0.68 to 0.91 V and `tspc1` miscounted at slow (scratch runs) | not adopted. The split-gate stage's gate swing leaves no room for a skew at slow |
| A keeper on `x` alone made the start deck converge at every corner, but the sign-off `tuning` run at typical found no operating point on band code 1 | `tspc2` to `tspc4` are not held in the tank decks, so a `tspc1` at its balance point still takes them along. Stronger keepers (0.6/0.2 µm and up) stopped `tspc1` or `tspc3` at slow, and a PMOS always on (0.3/0.5 µm) raised a held low `x` and stopped `tspc5` at typical and fast | the buffer, with the 0.5/0.3 µm keeper gated by `xn` |
| `tspc3` miscounted at slow_cold at 5.9 GHz, while `tspc2` still counted | `x` of `tspc2` dipped to 0.17 V before each rise, because stage 3 discharged it before stage 2 pulled `n2` down, and the `qb` pair passed the dip on as a clock edge | stage-2 stack 6 µm, stage 3 kept at 4.5 µm. A stage-3 stack of 3 µm stopped `tspc1` at slow |
| At slow_cold and 6.2 GHz `tspc2` stopped with the clock PMOS of the 1.5 times core (6 µm) | clock load of 21 µm on the `qb` pair | clock PMOS 4 µm, clock load 18.5 µm with the wider stage-2 stack |
| div8 reached 0.37 to 0.60 V in the reset window at four corners with the 1.5 times core | the wider core held its reset more slowly after the start | the keeper on `x`, and div8 stays under 0.021 V |
| `divider_supply` gave a fabric path of 312 ps at typical after the buffer was added | the bench walked `ck` back to the rising `cmldiv` crossing, but `fabbuf` now inverts and its delay of 181 ps (212 ps at slow) comes near half a div2 period | the bench takes the falling crossing, and so does the model's walk back at the input of `fabbuf` |
| The sign-off `model` bench at slow gave `model.dj_ps` = 4.04 ps from vclk sensitivities of +9.1 and +16.9 ps/mV | the walk back took the last clock edge of either direction, and the wider `tspc1`'s clock-to-q delay came within a few ps of the falling clock edge | the walk back takes the rising edge at every `tspc` clock (model note, section Block runs) |

## Open items

- At slow_cold the feedback chain divides at 6.2 GHz but not at 6.31 GHz, 15% above the top of the range that the sign-off `tuning` run finds at slow (5.484 GHz): `tspc3` miscounts. Three changes were tried in scratch copies of `divider_chain`: a stage-3 stack of 4 µm divided at 6.31 GHz but miscounted at 5.0 and 5.6 GHz, a stage-2 data device of 7.5 µm alone still miscounted at 6.31 GHz, and a stage-2 stack of 7.5 µm divided at 6.31 GHz but `tspc1` miscounted at 5.6 GHz. Every other corner and crossing divides at 6.31 GHz.
- At slow_cold `ck` rests at 0.38 V, against 0.013 to 0.043 V at the other corners, because the buffer's trip point comes closest to the resting `cki` there. The start deck converged at slow_cold, but the tank decks were run at typical, slow and fast only, because sign-off has no crossings.
- The supply sensitivity grew: |d_fabric − H·d_feedback| is 1.69 ps/mV at typical and 1.96 ps/mV at slow with H = 1, against 1.49 and 1.75 before. The sign-off `model` bench and the random-jitter estimate were not rerun. A shorter feedback path (the `q` inverter instead of the `qb` pair in `tspc2` to `tspc4`) would need a second cell or a chain that counts down with a set instead of a reset, and was not tried.
- The chain takes 0.38 mA more from vclk at typical than before, which takes ldo_clk's load from about 1.8 to 2.2 mA.
- The closed-loop deck of the whole top was checked for its operating point only. Neither the loop nor the relock bench was run with these cells.
- The `fabdrv` output stage falls in 67 ps at the slow process and −40 °C, a crossing, against 60 ps at slow.
- The `fabdrv` output PMOS, whose gate goes only to vclk, leaks up to 38 µA from vdd at the fast process and 125 °C.
- `cmldiv` needs 0.18 V a side at slow_passives_fast and 4.4 GHz against the design's 0.23 V, with and without the wire loads.
- The fabric clock pattern rests on the capacitance of vclk. The bench holds it with 200 pF, and the pattern grew to 0.31 ps at typical without it (commit e8362a8).
- The reset of `tspc2` to `tspc4` was checked in the middle of a run only at typical, in the whole top on the schematics of the first-loop core (`make relock`, loop note, section Divider release on transistors).
- After a release, fb rises seven ÷4 periods after the first div4b edge plus about 0.7 ns of chain delay at typical. With the logic's release delay on top, the first error after a reference loss spans about 0.2 to 1.0 ns over the return phase, against one ÷4 period. Holding `tspc2` with `q` high (one count later) would centre it, and needs a set input on that stage.
