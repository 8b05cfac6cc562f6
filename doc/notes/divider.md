# Divider and fabric clock path

The tank drives `cmldiv` directly, at its own 1.0 V common mode. `cmldiv` halves the oscillator on vreg, `fabbuf` turns its CML output into a CMOS clock on vclk, and `tspc1` halves it again to the 1.25 GHz fabric clock. `fabdrv` carries that clock onto the 1.2 V rail and into the 200 fF fabric load. `tspc2` to `tspc4` divide `tspc1` down to fb (÷32), and `tspc5` and `tspc_ref` are the same cell on the 1.2 V rail.

## Cells

### cmldiv

`cmldiv` is a master-slave pair of CML latches on vreg. The usual three-level latch (tail, clock pair, data pair) does not fit in 1.0 V with the kit's low-voltage NMOS, whose threshold is near 0.5 V and rises steeply with source voltage. Each latch therefore has two mirrored tails, one under the data pair and one under the latch pair. The clock drives NMOS followers from vreg onto those tails: on its high half a follower lifts its tail above the data levels and cuts that pair off. This works because the tank swings 0.5 V a side around 1.0 V, and it leaves only two levels under the loads.

| Device | Size | Reason |
|---|---|---|
| bias diode | 2/0.3 µm | one unit, takes the 50 µA from `ibias` |
| tails (4) | 20/0.3 µm, 10 fingers | 10 units, about 0.45 mA each, two a latch |
| clock followers (4) | 6/0.13 µm | input load about 14 fF a side |
| data and latch pairs | 8/0.13 µm | switch the tail current on the 0.4 V swing |
| loads | rppd 0.5 × 2.2 µm, about 1.2 kΩ | 0.4 V swing |

The master outputs carry 1 fF and 2 fF of wire load. The difference is deliberate, because a perfectly symmetric divider driven by a symmetric source sits at its balanced point forever in simulation. Keep it when the cell is drawn, or give the top-level deck its own start-up kick.

### fabbuf

Each divider output is coupled through a 6 × 6 µm `cap_cmim` (55 fF) into an inverter of 8/4 µm biased at its own threshold by an 11 kΩ `rppd` from output to input. A weak inverter pair (1.5/0.75 µm) couples the two halves, so they stay in antiphase. Its gain at DC is below one, so it never latches. The `inp` half drives two more inverters (8/4 and 10/5 µm) into `ck`, and the `inn` half is a matched load that keeps the divider balanced.

### tspc

The core is a nine-transistor true single-phase flip-flop with its internal output `x` fed back to its input, so every rising edge of `ck` toggles it. `q` is `x` inverted and `qb` is `q` inverted (4/2 µm each). Reset is an NMOS in parallel with the stage-2 data device. While `rst` is high, every `ck` high discharges stage 2, which holds `x` high and `q` low. The reset path has no PMOS, so a 1.2 V `rst` works when the cell runs on vclk. Note that the reset acts on `ck` high phases, so `q` is held low only while `ck` runs, which is the case for `tspc2` to `tspc4` during a reference loss.

### fabdrv

The taper runs on vclk (10/5 µm, then 36/18 µm) and a single inverter of 100/64 µm on vdd drives the load. That inverter is also the level-up stage: its input swings from 0 to vclk, which leaves its PMOS gate 0.14 to 0.26 V below vdd and costs 0.6 to 4 µA of leakage. Only this stage's delay sits on the unregulated rail.

## Ports

| Cell | Ports | Supply |
|---|---|---|
| `cmldiv` | inp inn outp outn ibias vreg vss | vreg, `ibias` takes 50 µA into a diode |
| `fabbuf` | inp inn ck vclk vss | vclk |
| `tspc` | ck rst q qb vdd vss | vclk or 1.2 V, `rst` at 1.2 V logic |
| `fabdrv` | in out vclk vdd vss | vclk predriver, vdd output stage |

The cells contain 17, 12, 14 and 6 transistors, 119 for the whole chain with six `tspc`.

## Results

Every figure below comes from the schematics with estimated wire loads. Runs `fabdrv`, `cmldiv_input` and `divider_chain` went through `python3 -m menflat.run` at every corner. Runs `cmldiv_range` and `divider_supply` were made before the bias netlist existed, with each bench body unchanged, the corner header that `menflat/spice.py` writes and only these four leaf netlists included. The tank stand-in is a 0.5 V sine a side at 1.0 V common mode behind 100 Ω, vreg and vclk are 1.0 V, and `ibias` is 50 µA.

### Division

Run `divider_chain` (bench/blocks/divider_chain.spice) at typical, slow and fast, each at 4.5, 5.0 and 5.5 GHz. In all nine cases clk_fab measured exactly 4 input periods over 20 cycles, fb exactly 32 over 4 cycles, and `tspc5` exactly 64. `tspc2` to `tspc4` held q low while `rst` was high at start-up.

Run `cmldiv_range` checks `cmldiv` with `fabbuf` as its load from 3 to 6.5 GHz. It divided over the whole sweep at all three corners. `ck` reached both rails over the whole sweep at typical and fast, and up to 5.5 GHz at slow.

### Input capacitance

Run `cmldiv_input` projects the input current on the 5 GHz fundamental while the divider runs.

| Corner | C a side (fF) | G a side (mS) |
|---|---|---|
| typical | 13.6 | −0.017 |
| slow | 13.6 | −0.019 |
| fast | 13.9 | −0.015 |

This includes the 2 fF of wire on each input. The small negative conductance comes from the clock followers and is negligible against the tank.

### Fabric driver

Run `fabdrv` drives the cell from a vclk inverter with a 1.25 GHz clock into 200 fF. Delays are from the input at 0.5 V to the output at vdd/2, edges are 10 to 90%, and the static current is taken with the input high.

| Corner | Cell delay rise/fall (ps) | Output stage rise/fall (ps) | Edges rise/fall (ps) | Static (µA) |
|---|---|---|---|---|
| typical | 177 / 193 | 30 / 52 | 46 / 47 | 0.75 |
| slow | 222 / 233 | 44 / 61 | 58 / 57 | 0.59 |
| fast | 140 / 158 | 18 / 43 | 37 / 40 | 4.0 |

In `divider_chain` the loaded clk_fab edges are 46/48 ps at typical, 58/57 ps at slow and 37/40 ps at fast.

### Supply currents

Run `divider_chain` at 5.0 GHz, averaged over two fb periods, in mA.

| Supply | Block | typical | slow | fast |
|---|---|---|---|---|
| vreg | cmldiv | 1.79 | 1.72 | 1.86 |
| vclk | fabbuf | 0.31 | 0.26 | 0.36 |
| vclk | tspc1 | 0.18 | 0.17 | 0.19 |
| vclk | tspc2 to tspc4 | 0.13 | 0.12 | 0.13 |
| vclk | fabdrv predriver | 0.54 | 0.51 | 0.58 |
| vdd | fabdrv output stage | 0.50 | 0.47 | 0.55 |

### Delay against supply

Run `divider_supply` steps vclk, or the fabdrv vdd, by ±10 mV at 20 ns and walks the first clk_fab and fb rising edges after 26 ns back to the divider edge that launched them. Sensitivities are taken over the 20 mV span at 5.0 GHz, and a negative figure means the path gets faster as the supply rises.

| Figure | typical | slow | fast |
|---|---|---|---|
| fabric path delay, divider output to clk_fab (ps) | 575 | 703 | 459 |
| feedback path delay, divider output to fb (ps) | 754 | 911 | 607 |
| fabdrv share of the fabric path (ps) | 174 | 217 | 137 |
| fabric path on vclk (ps/mV) | −1.45 | −1.50 | −1.20 |
| feedback path on vclk (ps/mV) | −2.09 | −2.33 | −1.70 |
| fabric path on vdd (ps/mV) | −0.063 | −0.083 | −0.049 |
| feedback path on vdd (ps/mV) | 0 | 0 | 0 |

At the slow corner, 10 mV pk-pk on vdd moves clk_fab by 0.83 ps pk-pk, inside the 1.0 ps the plan gives `fabdrv`. The vclk paths are much longer than the plan assumed, because 1.0 V is barely twice the threshold. If 20 dB of regulator rejection leaves 1 mV pk-pk on vclk, the fabric path alone moves 1.5 ps pk-pk above the loop bandwidth and |1.50 − 2.33| × 1 mV = 0.83 ps pk-pk inside it, against 0.5 ps in the plan's supply jitter table. The 30 dB that the regulator must reach cuts these to 0.47 and 0.26 ps.

## Problems found and fixes

The figures in this table come from scratch runs of the earlier schematics, on the chain and corners named.

| Problem | Cause | Fix |
|---|---|---|
| First three-level `cmldiv` never divided at typical | tail at 0.09 V at the balanced point, too little loop gain to regenerate | two-level latch with clock followers on split tails |
| Divider stayed balanced after the fix | symmetric circuit and drive, nothing to break the tie in simulation | 1 fF of extra wire load on one master output |
| `tspc1` divided by 3 at slow and 5.5 GHz | stage 2 precharged through a series reset PMOS while `ck` stopped 0.15 V short of ground | reset moved to an NMOS beside the stage-2 data device, `fabbuf` input stage raised to 8/4 µm |
| `fabbuf` with a fourth inverter or a 16/8 µm last stage did not reach the rails at slow | the weak first stage lost its bias centring through extra stages | three stages, 10/5 µm last |
| `fabdrv` took 185 ps at typical, all of it on vdd | whole taper on the raw rail | taper moved to vclk, one stage on vdd |

## Open items

- The slow process at −40 °C fails. On a 12 ns cut of `divider_chain` at 5.0 GHz with ss models, 1.14 V and −40 °C, the `fabbuf` input stage has a gain below one at 2.5 GHz on 1.0 V, `ck` stays high and the chain stops. The same cut with vclk at 1.1 V divides correctly. The fast process at 125 °C and 1.14 V divides correctly on the same cut. Neither cut is a project bench.
- The whole of `fabdrv` takes 222/233 ps at slow against the 60 ps in the plan. Only its output stage (44/61 ps) is on vdd, and the vdd sensitivity above is what the supply jitter budget uses. A stage takes about 50 ps at slow, so 60 ps for the whole cell would leave one stage and put its 164 µm of gate on `tspc1`.
- The reset of `tspc2` to `tspc4` while the clocks run was checked only in a scratch run, where they went low within one `ck` period and resumed on release.
- In the sign-off bench `tuning` at slow (`build/signoff/menflat/spec/tuning/slow`, schematic), the chain miscounts on 28 of 48 band and tune points, on every code from 0 to 10 above about 4.8 GHz. There the CML divider sees `vreg` at 0.94 V from the regulator and a tank swing of 0.23 V a side (0.46 V peak differential), against 1.0 V and 0.5 V a side in its block bench. Typical and fast miscount nowhere. The divider needs its sensitivity checked at the regulator's low output and the oscillator's slow-corner swing, and either a larger swing or more gain in the latch.
