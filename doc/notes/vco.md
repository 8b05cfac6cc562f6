# vco

The oscillator core is an NMOS cross-coupled pair on an NMOS tail. The coil (`spice/coil.spice`, 1.0 nH differential) sits outside the cell with its centre tap on vreg, so both drains rest at 1.0 V. The tail mirrors the 50 µA that the bias cell sources into `ibias` up to about 3.05 mA (62 times). The tank capacitance and all tuning are in `bank` (see `doc/notes/bank.md`).

| Port | Direction | Use |
|---|---|---|
| outp, outn | out | tank nodes, to the coil ends, `bank` and the divider input |
| ibias | in | 50 µA from bias into a diode-connected NMOS |
| vss | inout | ground |

| Device | Size | Reason |
|---|---|---|
| M1, M2 pair | 256 µm / 0.13 µm, 64 fingers | the widest pair before its gds and capacitance eat the start-up margin |
| M3 tail | 4 µm / 1 µm, 2 fingers, m=62 | 62 times the diode |
| M4 diode | 4 µm / 1 µm, 2 fingers | takes ibias |
| R1, C1 | rppd 0.5 µm × 19 µm (10 kΩ), cap_cmim 26 µm square (1 pF) | filter the mirror gate at 16 kHz |
| C2, C3 | cparasitic 10 fF a side | tank wiring in the cell |

## Results

All figures come from schematic runs with `vco`, `bank`, the coil and 30 fF a side for the divider input. The benches are `bench/blocks/vco_tuning.spice` (16 codes and 11 tune points, folders `build/run/vco_tuning-CORNER-a` and `-b`), `bench/blocks/vco_startup.spice` (operating point and AC on every code, `build/run/vco_startup-CORNER`) and `bench/blocks/vco_pushing.spice` (every code at vreg 0.95 and 1.05 V with tune held 0.4 V below vreg, `build/run/vco_pushing-CORNER`).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Tail current at the operating point (mA) | 3.05 | 3.02 | 3.10 |
| Supply current from vreg while oscillating (mA) | 3.16 to 3.23 | 3.08 to 3.14 | 3.25 to 3.31 |
| Swing at tune 0.6 V, single-ended peak (V) | 0.34 to 0.36 | 0.28 to 0.30 | 0.36 to 0.40 |
| Highest drain voltage over all points (V) | 1.37 | 1.30 | 1.41 |
| Start-up margin | 2.50 to 2.76 | 2.07 to 2.10 | 2.86 to 3.46 |
| Pushing df/dvreg (MHz/V) | −6.6 to 22.5 | 28.4 to 49.2 | −39.2 to −13.9 |

The start-up margin is the pair's negative conductance, (gm − gds)/2, over the loss conductance of the whole tank. The loss is read from an AC run of the oscillator at its balanced operating point, where the differential susceptance crosses zero. The ranges run over the 16 codes. All 528 tuning points oscillated and gave valid counts. Pushing is largest at code 0 at typical and slow, and at code 15 at fast.

## Problems met

- The start-up margin is 2.07 at slow against a target of 3. At 1.5 mA a side the pair is near weak inversion, with gm of 20.2 mS and gds of 1.8 mS at slow. The tank's loss is about 4.4 mS there (coil Q of 10 at 4.5 to 5.1 GHz, plus the bank). A wider pair adds gds and capacitance faster than gm (288 µm gave 21.0 mS with 1.9 mS in a scratch operating-point run). Scaling the margin with current, a margin of 3 needs about 4.5 mA of tail. That would raise the swing by half and take the drain past 1.5 V at fast, so it would also need an amplitude limit. This is not fixed, and the tail stays at the planned 3 mA.
- Pushing misses the 20 MHz/V target at slow and fast, and on codes 0 and 1 at typical. The bank's own share was removed by parking its open switches at vss (see `doc/notes/bank.md`). The rest comes from the core's bias against the substrate, and its sign turns over between cold and hot. Two diagnostic decks at slow show this. With the cell's vss and ibias source moved together with vreg (`build/run/vco_pushing_ground-slow`), pushing falls to −3.3 MHz/V on code 0 and −4.5 MHz/V on code 15. With only the pair's bulk moved (`build/run/vco_pushing_body-slow`), it falls to 15.7 and 9.8 MHz/V. Most of it is therefore the pair's drain junctions and body effect. Tail current is not the path, because a 1.7% step of ibias moved code 0 by only −0.66 MHz in a scratch run. An isolated p-well for the pair, tied to its source, would remove the larger part, but whether the kit offers one for sg13_lv_nmos was not checked. If the supply-jitter row scales linearly, 49 MHz/V behind 30 dB of LDO rejection gives about 0.25 ps pk-pk instead of the budgeted 0.1 ps. This is not fixed.
- The frequency count needs a steady swing. In a scratch run on code 0 the frequency had settled to within 0.5 MHz after 3 ns, so the count starts at 4 ns. Trap integration at 4 ps reads about 0.16% low against 2 ps steps. This is a systematic offset of the whole table.
