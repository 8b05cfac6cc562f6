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

Each feedback stage is clocked by the previous `qb` and fb is taken from `qb` of `tspc4`, so the chain counts up and fb rises when the count wraps. While `hold` is high, `tspc2` to `tspc4` sit with `q` low and `qb` high, fb high, and the next rising fb edge comes eight `tspc1` periods after release, 31.0 to 40.5 oscillator periods in the `divider_chain` runs below. That is the state just after a rising fb edge. The reset holds because each held stage sees its clock high (`qb` of the stage before), and the reset discharges stage 2 on a high clock. `tspc2` sees div4b running during the loss and is held by its clock's high phases.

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

At the slow process and −40 °C on 0.96 V, an inverter biased at its own trip point has both devices near or below threshold and too little gain at 2.8 GHz. The first loop's `fabbuf` (a self-biased inverter fed through a coupling capacitor) stopped there, and so did a version with a preamplifier in front of the same inverter (scratch runs). The new cell never biases a device at the trip point.

1. An NMOS pair with a mirrored tail and rppd loads amplifies the CML output on vclk. Its tail takes 12 units from the `cmldiv` bias diode, so `fabbuf` has an `ibias` port on the same node as `cmldiv`.
2. Each pair output drives an inverter whose NMOS and PMOS gates are coupled separately through 96 fF of `cap_cmim` and biased through 21 kΩ from two diode references, one NMOS and one PMOS, each at its own threshold. On the high half of the swing the NMOS conducts and on the low half the PMOS, each driven by the swing above its own threshold. The inverter devices are 4.5 times their references, so the quiescent currents of the two halves match at every corner.
3. The output stage of 18/6 µm, which drives the clock gates of `tspc1`, is a second split-gate inverter. Its gates are coupled from `y` through their own 96 fF and biased from the same references. A plain inverter after `y` switches where `y` crosses its own trip point, which is not the middle of the swing of `y`, and the clock's duty cycle then moves with the corner (see Problems found and fixes).

| Device | Size | Reason |
|---|---|---|
| tail | 24/0.3 µm, 12 fingers | 12 units of the `cmldiv` bias diode, 0.6 mA |
| input pair | 8/0.13 µm | low load on `cmldiv`, whose swing is smallest at the slow process and 125 °C |
| loads | rppd 0.5 × 3.6 µm, about 2 kΩ | about 0.5 V swing at ss |
| references | NMOS 1/0.13 µm, PMOS 3/0.13 µm, each with rppd 0.5 × 20 µm (about 11 kΩ) | about 30 µA, just above threshold |
| coupling | `cap_cmim` 8 × 8 µm (96 fF), four | about 8 times the gate they drive |
| gate bias | rppd 0.5 × 40 µm (about 21 kΩ), four | 2.3 ns with the coupling, long against a 357 ps period |
| split-gate inverters | 13.5/0.13 µm PMOS, 4.5/0.13 µm NMOS, two | 4.5 times the references; the second is a matched load |
| output coupling | `cap_cmim` 8 × 8 µm (96 fF), two, and rppd 0.5 × 40 µm, two | the first stage's coupling and bias, repeated |
| output split-gate inverter | 18/6 µm | drives the 21 µm of `tspc1` clock gates rail to rail at 3.1 GHz |

Wire loads: 5 fF on `ck` (the route to `tspc1`), 4 fF on each pair output, 3 fF on `y` and `yb`, and 2 fF on the tail, both references and every coupled gate.

Other variants were rejected on the way, all in scratch runs at 5.6 GHz. With the pair outputs DC-coupled into inverters, the pair's low level stayed at 0.41 to 0.50 V and ck stuck high at slow, slow_cold and fast_hot_low. With the split-gate inverter driving a 24/8 µm output stage, slow_passives_fast lost the clock's swing, and with one more inverter between them slow_cold lost `tspc1`, probably because the extra stage narrowed the short half of the clock. The final cell has the 18/6 µm output stage and a narrower input pair.

### tspc

The core is a nine-transistor true single-phase flip-flop with its internal output `x` fed back to its input, so every rising edge of `ck` toggles it. `q` is `x` inverted (6/3 µm). `qb` comes from `x` through its own pair (2/1 µm, then 4/2 µm), not from `q`. Reset is an NMOS in parallel with the stage-2 data device. While `rst` is high, every `ck` high discharges stage 2, which holds `x` high and `q` low. The reset path has no PMOS, so a 1.2 V `rst` works when the cell runs on vclk. Note that the reset acts on `ck` high, so `q` is held low only while `ck` runs or stays high. In the chain above both hold during a reference loss.

| Device | Size | Reason |
|---|---|---|
| stage 1 PMOS (2, stacked) | 6/0.13 µm | twice the NMOS for the stack |
| stage 1 NMOS | 3/0.13 µm | |
| stage 2 and 3 NMOS stacks | 4.5/0.13 µm | discharge in half a period at 3.1 GHz at ss with the wire loads |
| stage 2 and 3 PMOS | 6/0.13 µm | |
| reset NMOS | 1.5/0.13 µm | discharges stage 2 in one high clock phase |
| `q` inverter | 6/3 µm | drives `fabdrv` (18 µm) at 1.55 GHz at ss and −40 °C |
| `qb` pair | 2/1 µm, 4/2 µm | drives the next stage's 21 µm of clock gates |

Every internal node carries 1.5 fF of `cparasitic` and `q` and `qb` 2 fF each. The core is 1.5 times that of the first loop. With these loads the first-loop core divided by 3 at 6.2 GHz at slow on a clock of 0.07 to 0.89 V from `fabbuf`, and behind a sharp 3.1 GHz clock its second stage (`tspc2`) stopped (scratch runs). The clock load is now 21 µm. The `qb` pair keeps its first sizes: with 4/2 and 8/4 µm the next stage's clock load reached `x` through the wider first inverter, and the fabric pattern at typical grew from 0.23 to 0.35 ps (scratch runs of `divider_pattern`).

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

Every figure below comes from the schematics with the wire loads above, run with `python3 -m menflat.run --corner CORNER bench/blocks/BENCH.spice`. The earlier figures come from the same benches on the schematics of commit e8362a8, which had no wire loads on the internal nodes of `tspc` and `fabbuf`. Unless a bench says otherwise, vreg and vclk are 0.96 V sources behind 1 Ω, `ibias` is 50 µA, and the tank stand-in is a sine of 0.23 V a side around vreg behind 100 Ω. clk_fab drives a `cap_cmim` of 11.4 × 11.4 µm (200 fF) and fb a minimum inverter on 1.2 V.

- `divider_chain` runs the chain at 4.4, 5.0, 5.6 and 6.2 GHz, holding `tspc2` to `tspc4` in reset for the first 2 ns, and counts every stage over the last 30 ns. A stage divides when its ratio is exact to 1 part in 10³. 6.2 GHz is 15% above the top band at slow (5.40 GHz). The peak and trough are the highest and lowest levels of ck, div4, div8 and fb over the last 32 ns, worst of the four signals and of the frequencies that divide, against a rail of 0.958 V after the 1 Ω.
- `divider_supply` holds vreg and vclk at 1.0 V with 0.35 V a side and steps vclk, or the `fabdrv` vdd, by ±10 mV. It times the first clk_fab and fb edges after the step, walks each back to the `cmldiv` output edge that launched it, and gives the change over the 20 mV span. A negative figure means that the path gets faster as the supply rises.
- `divider_pattern` times 24 clk_fab edges at 5.0 GHz with quiet supplies and vclk held by 200 pF. The pattern is the peak-to-peak of the eight positions in an fb period after the mean and slope are removed, and the alternation is the even positions less the odd ones.
- `cmldiv_input` projects the input current on the 5 GHz fundamental while the divider runs, with `fabbuf` as its load.
- The sign-off `tuning` bench (`signoff sim signoff/menflat.toml tuning --corner slow`, extracted bank) counts fb on every band at tune 0.3, 0.6 and 0.9 V with the regulators and bias cell in the deck.

| Figure | typical | slow | fast | slow_cold | fast_hot_low | slow_passives_fast | fast_passives_slow | Run |
|---|---|---|---|---|---|---|---|---|
| Highest frequency swept at which ck, div4, tap, fb and fb2 divide (GHz) | 6.2 | 6.2 | 6.2 | 5.6 | 6.2 | 6.2 | 6.2 | `divider_chain` |
| Highest frequency swept at which clk_fab divides (GHz) | 6.2 | 6.2 | 6.2 | 6.2 | 6.2 | 6.2 | 6.2 | `divider_chain` |
| Smallest peak, largest trough (V) | 0.971, 0.003 | 0.915, 0.059 | 0.971, −0.005 | 0.979, −0.005 | 0.958, 0.034 | 0.917, 0.059 | 0.972, −0.005 | `divider_chain` |
| Release to first rising fb (oscillator periods) | 31.9 to 35.4 | 33.3 to 37.0 | 32.1 to 35.5 | 35.7 to 36.1 | 31.0 to 35.2 | 35.1 to 40.5 | 32.3 to 35.7 | `divider_chain` |
| clk_fab rise, 10 to 90% (ps) | 49 | 63 to 66 | 38 | 59 | 41 | 60 to 61 | 40 | `divider_chain` |
| vreg, vclk, vdd current at 5.0 GHz, e8362a8 (mA) | 1.72, 1.79, 0.63 | 1.65, 1.66, 0.62 | | | | | | `divider_chain` |
| vreg, vclk, vdd current at 5.0 GHz (mA) | 1.72, 2.02, 0.63 | 1.65, 1.90, 0.62 | 1.78, 2.16, 0.69 | 1.58, 1.82, 0.59 | 1.86, 2.27, 0.70 | 1.66, 1.96, 0.56 | 1.77, 2.11, 0.75 | `divider_chain` |
| Fabric path delay, `cmldiv` output to clk_fab, e8362a8 → now (ps) | 510 → 490 | 617 → 593 | | | | | | `divider_supply` |
| Feedback path delay, `cmldiv` output to fb, e8362a8 → now (ps) | 1069 → 1143 | 1302 → 1400 | | | | | | `divider_supply` |
| `fabdrv` share of the fabric path, e8362a8 → now (ps) | 195 → 186 | 243 → 233 | | | | | | `divider_supply` |
| Fabric path on vclk, e8362a8 → now (ps/mV) | −0.925 → −0.805 | −1.025 → −0.900 | | | | | | `divider_supply` |
| Feedback path on vclk, e8362a8 → now (ps/mV) | −2.41 → −2.52 | −2.775 → −2.94 | | | | | | `divider_supply` |
| Fabric path on vdd, e8362a8 → now (ps/mV) | −0.065 → −0.060 | −0.085 → −0.085 | | | | | | `divider_supply` |
| Feedback path on vdd, e8362a8 → now (ps/mV) | 0 → 0 | 0.005 → 0 | | | | | | `divider_supply` |
| Fabric pattern, alternation, e8362a8 → now (ps) | 0.245, −0.153 → 0.231, 0.169 | 0.148, −0.092 → 0.145, 0.089 | | | | | | `divider_pattern` |
| `cmldiv` input C and G a side, e8362a8 → now (fF, mS) | 14.44, −0.009 → 14.43, −0.011 | | | | | | | `cmldiv_input` |
| fb counting errors over 16 bands at tune 0.3, 0.6 and 0.9 V (`tuning.divide_errors`) | | 0 | | | | | | sign-off `tuning`, extracted bank, 22.2 CPU-minutes |

At slow_cold and 6.2 GHz `tspc2` stopped after the release, with div8 held at vclk, while ck, div4 and clk_fab still divided. A scratch copy of the chain bench at that crossing divided fb at 5.9 GHz. The wire loads and the wider chain cost 0.23 mA more from vclk at typical and 0.24 mA at slow, about 0.23 mW, which takes ldo_clk's load from about 1.8 to 2.0 mA. Inside the loop bandwidth the vclk ripple reaches clk_fab as |d_fabric − H·d_feedback|, which with H = 1 grows from 1.49 to 1.72 ps/mV at typical and from 1.75 to 2.04 ps/mV at slow, because the feedback path is longer and the fabric path shorter. The sign-off `model` bench at slow on the extracted bank (`signoff sim signoff/menflat.toml model --corner slow`, 13.4 CPU-minutes) measures the same paths at −0.91 and −3.12 ps/mV and gives `model.dj_ps` = 1.86 ps pk-pk against 3.0 ps and `model.rj_ps` = 0.93 ps rms against 1.5 ps, where its clean-clone run of d13a85b gave 1.91 and 0.81 ps.

In the reset window of `divider_chain` (1 to 2 ns after the start) div8 reached 0.37 to 0.60 V at typical, fast, slow_cold and fast_passives_slow, against under 0.02 V before, while fb stayed at vclk. With the reset held for 8 ns in a scratch copy of the bench, div8 stayed under 0.022 V and `x` of `tspc2` above 0.63 V from 3 to 8 ns at fast_passives_slow and slow_cold, so the reset holds once it has settled.

`cmldiv_range` (the divider's input sensitivity, steps of 0.23, 0.18, 0.14, 0.11, 0.08, 0.06 and 0.04 V a side) was rerun at slow_passives_fast, its weakest case, and found the same as before the wire loads: the smallest swing that divides is 0.18 V a side at 4.4 GHz and 0.14 V at 5.0 and 5.6 GHz, and the output at 0.23 V and 5.6 GHz peaks at 0.22 V differential. `fabdrv` was not rerun, its cell being unchanged, `cmldiv_input` was run at typical only, and `cmldiv_range` at the other corners was not rerun. Their earlier tables are in this note's history at commit e8362a8.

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
| Sign-off `tuning` at slow counted 31 oscillator periods in one fb period on 2 of 48 points, both at tune 0.3 V (codes 2 and 3), the first point after start | As the first regulator's vreg settled (0.89 to 0.947 to 0.939 V over 6 to 24 ns), the `fabbuf` gate bias lagged the pair's output level through its 2.3 ns time constant, and the `fabbuf` delay drifted from 196 to 183 ps, moving fb by 21 and 12 ps in two periods (a scratch copy of the tank bench with the chain's nodes saved, code 2 at slow) | the gate bias was kept at 21 kΩ (a 5 kΩ bias cut the drift to 6.5 and 0.8 ps in the scratch run, but in `divider_chain` at slow and 5.6 GHz the clock lost swing). With the regulators of the current top and the resized chain, the sign-off `tuning` run at slow counts no error |
| With wire loads on every internal node, the chain stopped at 6.2 GHz at slow: `fabbuf` gave `ck` of 0.51 V peak and `tspc1` stopped (`divider_chain` swept to 6.2 GHz, scratch copies at one frequency) | the split-gate stage drove the 24 µm output inverter with a near-sine of 0.34 to 0.77 V, whose middle sat above that inverter's trip point, so `ck` rose only in short pulses | split-gate devices 4.5 times their references, and the output stage made a second split-gate inverter coupled from `y` |
| A plain inverter between `y` and the output stage gave `ck` stuck near the rails on one half at one corner or the other: 0.41 to 1.01 V at slow with 6/2 µm, −0.04 to 0.56 V with 10/2 µm, and a stuck `ck` at slow_cold with 8/2 µm (scratch runs at 6.2 GHz) | the inverter switched at its own trip point, which moves against the middle of `y` with process and temperature | the second split-gate stage, which switches on each half of the swing of `y` about its own mean |
| `tspc1` divided by 3 at 6.2 GHz at slow with a 0.07 to 0.89 V clock, and `tspc2` stopped at 3.1 GHz behind a sharp clock (scratch runs) | the 1.5 fF on each dynamic node against the first loop's 3 µm stacks | core 1.5 times wider (4.5 µm stacks, 6 µm PMOS) and the `q` inverter 6/3 µm |
| `clk_fab` stayed low at 6.2 GHz at slow_cold with the `q` inverter at 4/2 µm, and with 8/4 µm `tspc2` stopped instead (scratch runs) | `div4` was too slow into the 18 µm `fabdrv` input at −40 °C, and a wider `q` inverter loaded `x` | `q` inverter 6/3 µm |
| With the `qb` pair at 4/2 and 8/4 µm the fabric pattern at typical was 0.35 ps against 0.3 ps, and `clk_fab` stopped at 6.2 GHz at slow_cold (`divider_pattern` and `divider_chain` on commit 8fbdc28) | the wider first inverter of the pair loaded `x` and brought the next stage's clock load onto it | `qb` pair back to 2/1 and 4/2 µm. This costs the feedback chain at slow_cold above 5.9 GHz (see Open items) |
| The sign-off `model` bench at slow gave `model.dj_ps` = 4.04 ps and `model.rj_ps` = 2.43 ps, from vclk sensitivities of +9.1 and +16.9 ps/mV | its walk back from clk_fab and fb took the last clock edge of either direction, and the wider `tspc1`'s clock-to-q delay at slow (about 195 ps) came within a few ps of the falling clock edge 200 ps after the rising one, so the walk back jumped a half period between the supply steps | the walk back takes the rising edge at every `tspc` clock (model note, section Block runs), with unit tests; the same run then gave 1.86 and 0.93 ps |

## Open items

- At slow_cold the feedback chain divides to 5.6 GHz in `divider_chain` (5.9 GHz in a scratch copy) and `tspc2` stops at 6.2 GHz, short of the 15% margin over the top band. With the `qb` pair at 4/2 and 8/4 µm it divided there, but the fabric pattern at typical rose to 0.35 ps and clk_fab stopped instead. With the two clock PMOS of the core at 4 µm (17 µm of clock load) a scratch copy of the chain bench divided at 6.2 GHz at slow_cold and slow, but `divider_pattern` found no operating point with that netlist, so it was not adopted. That change, with the pattern bench's operating point mended, is the next step.
- The feedback path carries 2.52 and 2.94 ps/mV of vclk at typical and slow against 0.81 and 0.90 ps/mV for the fabric path (`divider_supply`), so |d_fabric − H·d_feedback| grew by 15% with the wider chain. A shorter feedback path (the `q` inverter instead of the `qb` pair in `tspc2` to `tspc4`) would need a second cell or a chain that counts down with a set instead of a reset, and was not tried.
- The `fabdrv` output stage falls in 67 ps at the slow process and −40 °C, a crossing, against 60 ps at slow.
- The `fabdrv` output PMOS, whose gate goes only to vclk, leaks up to 38 µA from vdd at the fast process and 125 °C.
- `cmldiv` needs 0.18 V a side at slow_passives_fast and 4.4 GHz against the design's 0.23 V, with and without the wire loads. Its other corners were not rerun with the loads.
- The fabric clock pattern rests on the capacitance of vclk. The bench holds it with 200 pF, and the pattern grows to 0.31 ps at typical without it.
- The reset of `tspc2` to `tspc4` was checked in the middle of a run only at typical, in the whole top on the schematics of the first-loop core (`make relock`, loop note, section Divider release on transistors). Each time it was asserted, fb went high and stayed high, and the first fb edge after the release came 6.3 to 7.3 ns later. It was not asserted mid-run at the other corners or crossings.
- After a release, fb rises seven ÷4 periods after the first div4b edge plus about 0.7 ns of chain delay at typical. With the logic's release delay on top, the first error after a reference loss spans about 0.2 to 1.0 ns over the return phase, against one ÷4 period. Holding `tspc2` with `q` high (one count later) would centre it, and needs a set input on that stage.
- The wider core holds its reset more slowly after the start: div8 reaches 0.37 to 0.60 V in the first 2 ns of `divider_chain` at four corners. A reset NMOS of 4.5 µm, like the stage-2 data device, held `x` of `tspc2` above 0.74 V, but was tried only in scratch runs.
