# bank

The bank is the tank capacitance of the oscillator. It holds an always-tuned base varactor, a fixed MIM capacitor and four binary-weighted bits of 1, 2, 4 and 8 units. A set bit closes a switched `cap_cmim` pair and hands a pair of varactors from vreg to tune, so the frequency falls as the code rises and the tuned varactor grows with it. This is the switched-varactor scheme of "A 5GHz VCO with Series Varactor Bank to Compensate Large Kvco" (section 2.2). Kvco goes as f³·dC/dV, so it stays flat when the tank's dC/dV grows as C^1.5. Low bands therefore tune more varactor than high bands.

| Port | Direction | Use |
|---|---|---|
| outp, outn | inout | tank nodes, shared with `vco`, the coil ends and the divider input |
| tune | in | control voltage from the pump and filter |
| band3 to band0 | in | band code, 1.2 V logic, MSB first |
| vreg | inout | 1.0 V, parks the idle varactors |
| vdd | inout | 1.2 V for the four gate inverters |
| vss | inout | ground |

## Circuit

| Part | Devices | Size | Reason |
|---|---|---|---|
| Base varactor | MV1, MV2, sg13_lv_pmos | 33 µm / 0.5 µm, 12 fingers | sets Kvco near 210 MHz/V, and at this width it holds the slope near tune 0.6 V (see below) |
| Fixed capacitor | CF1, cap_cmim between outp and outn | 1.6 µm square, about 4 fF | a trim that centres the range on the extracted bank with the filter and the wells (section Re-centred bank) |
| Switched MIM | CSnA, CSnB | 5.7 µm square a unit (50 fF) | sets the switched range, 24 to 48 MHz a step at typical |
| Series switch | MSn, sg13_lv_nmos | 24 µm a unit, in six fingers of 4 µm | 27 Ω a unit, Q about 29 at 5 GHz, so that the bank's loss stays small beside the coil's |
| Pull-downs | MDnA, MDnB | 0.5 µm | hold the switch sources at vss while the bit is set |
| Park resistors | RUnA, RUnB, rppd | 0.5 µm × 27 µm a unit, about 14 kΩ | hold the open switch at vss (see below) |
| Bit varactors | MVnA, MVnB | 0.5 µm / 0.5 µm a unit | make dC/dV grow with C so that Kvco stays flat |
| Tune gate | MTnN, MTnP | 1 µm | pass tune to the varactor gates while the bit is set |
| Park switch | MPn, sg13_lv_pmos | 1 µm | hold the varactor gates at vreg while the bit is clear |
| Inverter | MInP, MInN | 1 µm, 0.5 µm | complement for the tune gate |

Every varactor is a PMOS with its source, drain and n-well tied to a tank node and its gate on tune (base) or on its bit's gate node. The gate node sees tune when the bit is set and vreg when it is parked. The small-signal C-V curve of sg13_lv_pmos at 5 GHz with the well at 1.0 V (scratch AC sweep, typical and slow) falls from its inversion value to its depletion value between gate voltages of about 0.45 and 0.8 V, with half of the step near 0.62 V. With the gate on tune, the bias is tune − vreg, so the edge sits in the middle of the tune range. Both biases are referred to vreg, so the loop filter (returned to vreg) holds the varactors still when vreg moves. A parked varactor sits at 0 V bias, in depletion.

The swing now comes from the tail current alone and is 0.38 to 0.52 V a side (vco note, section Results). It is larger on the low codes, where the coil's Q is higher, and a varactor's large-signal slope falls as the swing grows. The bit varactors are therefore smaller than a plain C^1.5 rule would make them. The tuned varactor grows by 1.23 times from code 0 to code 15, and the smaller swing of the high codes supplies the rest.

A larger swing also widens the varactor's edge and moves it towards higher tune. With a 21 µm base varactor and 0.9 µm bit units, the first sizing for the larger swing, Kvco at 0.6 V was only 125 to 169 MHz/V at typical, rising by 1.3 times towards 0.8 V (scratch run, not kept). With a 33 µm base varactor and 0.5 µm units the slope is centred again and nearly flat from 0.5 to 0.8 V.

While a bit is open, its switch nodes connect to the tank only through the MIM capacitors. Left floating, or held only by a weak device, they are pumped below ground by the swing through the switch's junctions and channel, and their level follows the swing. That turned every change of swing into a change of the switch's junction capacitance. The park resistors hold these nodes. At 14 kΩ a unit they cost about a quarter of the loss of the old 3.5 kΩ resistors, and only on the low codes, where the margin is largest, so they no longer set the swing.

The tune net sees only the varactor gates and the leakage of the off gates. At tune 0.6 V the gates add about 290 fF at code 0 and 360 fF at code 15 (130 and 215 fF before the base varactor grew), returned through the tank and the coil to vreg. This is an estimate from the C-V sweep of sg13_lv_pmos, and the filter's 1.4 pF shunt capacitor has to include it.

## Layout

The bank is drawn by `layout/bank.tcl`, a Magic script that places the kit's generated devices and wires them. `make layout` runs it in batch and writes `build/layout/bank.gds`, then `layout/extblock.py` adds EXTBlock (111/0) over the rppd bodies, which Magic leaves out. `make layout-plot` draws `doc/bank_layout.png` from that GDS with `layout/plot.py`, so the picture is generated and must be remade after a change.

The cell is mirror-symmetric about a vertical axis, with outp on the left and outn on the right. From the top:

- The fixed MIM capacitor sits on the axis. Its top plate joins the outp strap and its bottom plate the outn strap.
- Fifteen rows, 7.2 µm apart, hold one unit MIM capacitor a side with one 24 µm switch (six fingers of 4 µm) between them on the axis, so each switch is next to its two capacitors. Every unit is the same 5.7 µm square. From the top the rows belong to bits 3, 3, 2, 3, 2, 1, 3, 0, 3, 1, 2, 3, 2, 3, 3, which puts the centroid of every bit on the middle row, so a linear gradient along the column leaves the 1:2:4:8 ratios unchanged.
- A row of pull-downs and park resistors follows, the sa devices on the left and the sb devices on the right.
- A row of gate inverters, tune gates and park switches carries only logic levels and dc, so it is not mirrored.
- The varactor row is mirrored. The base varactor of each side is nearest the axis and the bit varactors follow outward.

| Net | Layer | Route |
|---|---|---|
| outp, outn | TopMetal1 | a 3 µm strap over each unit column, from the fixed capacitor down to the varactor row, where TopVia1 drops to a Metal5 track that carries the varactors' sources, drains and wells |
| sa0 to sa3, sb0 to sb3 | Metal4 | one bus a node beside the switches, 1.8 µm apart, each starting at its bit's first row; each unit's bottom plate reaches its bus by a Metal5 tab, each switch by a Metal3 bar |
| band0 to band3 | Metal4 | one bus a bit over the switches on the axis |
| vss | Metal4 | a bus on the outp side of the sa buses for the switches' rings, then the tracks below |
| every other net | Metal5 | tracks in the channels between the device rows, reached by Metal4 from each terminal |

Every device has its own guard ring. The script refuses a layout in which two Metal4 runs of different nets come closer than the spacing rule.

| Port | Label layer | Place |
|---|---|---|
| outp, outn | TopMetal1 | top of each strap |
| band0 to band3 | Metal4 | top of each bus |
| tune, vreg, vdd, vss | Metal5 | left end of each track in the channel above the varactor row |

The cell is 105.1 µm × 184.6 µm in Magic's bounding box, and signoff gives `bank.area_um2` = 19381.

### Extracted capacitance

Capacitance of each node in `build/extracted/bank.spice` (`signoff extract signoff/bank.toml bank`, capacitance only), summed over every coupling capacitor on the node. The column "to vss" is the part to ground.

| Node | Total (fF) | To vss (fF) |
|---|---|---|
| outp | 46.5 | 19.9 |
| outn | 45.7 | 19.8 |
| tune | 59.9 | 15.2 |
| sa0, sb0 | 35.8, 33.9 | 18.9, 17.0 |
| sa1, sb1 | 50.7, 47.7 | 22.5, 18.8 |
| sa2, sb2 | 76.6, 70.5 | 29.6, 22.5 |
| sa3, sb3 | 126.0, 103.0 | 60.8, 36.9 |
| vg0 to vg3 | 25.3 to 31.6 | 1.3 to 2.2 |

The tank nodes carry about 46 fF each, against the 20 fF a side that the schematic used to hold as an estimate. The sa3 bus has 24 fF more to ground than sb3, because the vss bus of the switch rings runs beside it. The largest couplings between bits are 15.8 fF from sa2 to sa3 and 8.8 fF from sa1 to sa2, and the largest across a switch is 29.9 fF from sa3 to sb3. The larger units bring the buses of neighbouring rows closer to the plates of the next bit.

## Results

### Tank decks with the loop filter and the well junctions

Every deck that holds the tank carries the loop filter and the pump with `en` low on tune, as the analog top wires
them, and the varactors' well junctions on both tank nodes. These decks are the tuning bench, the model's tank table,
band search and pushing run, the phase-noise decks, the loop's presets and fit sweeps, the spur bench's sweep, the
bank bench and the vco block benches. The analog top holds the well junctions as well.

Tune is still set through 100 Ω. The filter's C1 (28 pF behind R1, 8.4 kΩ) follows the same source through 1 Ω of
its own, on the filter's inner node `mid`. Without that path, C1's charging current through R1 and the 100 Ω would
offset tune after every step of the sweep and let it drift with the filter's 235 ns time constant. Every sweep point
also reads the mean of v(tune) over its window and fails if it lies more than 2 mV from the set value
(`tank.tune_error`), which also catches a hold that misses C1. The bench prints the largest distance as
`tune_error_mv` (table below), under 0.2 MHz at the bench's Kvco. The model's table run checks its shorter windows
the same way against 5 mV, and read tune up to 1.5 mV low on band 8 at typical (0.3 MHz; hand run of `fit.tank_run`,
folder `build/run/fit-tune-check-typical`). The offset holds through the window rather than decaying, so a small
rectified current leaves tune through the 100 Ω; in the loop the pump supplies it.

The bank bench holds the bank's netlist alone, so its tanks carry the filter cell and 0.2 pF for the pump's
capacitance on tune (filter note, section Design) in place of the 1.4 pF they held before.

The junctions are the kit's n-well to substrate diode `ddnwpsub` (ports NWell and bn, in `diodes.lib` of the
`dio_tt`, `dio_ss` and `dio_ff` sections of `cornerDIO.lib`), one instance a well at the well's drawn width and length
(`spice/wells.spice`, NWell 31/0 of the GDS that `make layout` writes). Its capacitance has an area term
(0.070 fF/µm², grading 0.387, 0.336 V), a perimeter term (0.471 fF/µm, grading 0.284, 0.637 V) and a corner term of
about 5.6 fF an instance at zero bias, and the kit gives it no process or temperature corner. At 1.0 V of reverse bias
the five wells of a side measure 62.0 fF in an AC run at 5 GHz and 27 °C, 20.7 fF of it in the base varactor's well.
Because of the corner term every well is an instance of its own: one instance of the summed area and perimeter
would hold about 16 fF less a side.

| Well, each side | Drawn (µm) | Area (µm²) | Perimeter (µm) |
|---|---|---|---|
| base varactor | 12.50 × 6.21 | 77.62 | 37.42 |
| bit 0 | 2.82 × 3.96 | 11.17 | 13.56 |
| bit 1 | 2.82 × 4.46 | 12.58 | 14.56 |
| bit 2 | 2.82 × 5.46 | 15.40 | 16.56 |
| bit 3 | 3.70 × 5.46 | 20.20 | 18.32 |
| all five | | 136.97 | 100.42 |

The varactors' gates could be put on the tank instead, which takes the wells off it. That turns every varactor
around and was not tried.

Both changes lower the range, the top more than the bottom. The table gives the ends of the range on the extracted
bank of 6.9 µm fixed capacitor and 5.19 µm units, from the tank sweep of codes 0 and 15 at the bench's tunes, run by
hand at each corner (`tank.sweep`, folders `build/run/ends-base-CORNER` and `build/run/ends-filter-typical`). The
100 Ω column is the bench run before the change at each corner (below).

| Corner | End | 100 Ω (GHz) | Filter on tune (GHz) | Filter and wells (GHz) | Change |
|---|---|---|---|---|---|
| typical | top, code 0 at 0.9 V | 5.2877 | 5.2614 | 5.1868 | −1.91% |
| typical | bottom, code 15 at 0.3 V | 4.7710 | 4.7657 | 4.7102 | −1.27% |
| slow | top | 5.4016 | | 5.3117 | −1.66% |
| slow | bottom | 4.8097 | | 4.7608 | −1.02% |
| fast | top | 5.1545 | | 5.0456 | −2.11% |
| fast | bottom | 4.7066 | | 4.6401 | −1.41% |

At typical the filter alone takes 0.50% off the top and 0.11% off the bottom, and the wells 1.42% and 1.16% more.

### Re-centred bank (bench `tuning`)

The filter and the wells left the top of the range at fast at 5.0456 GHz, under the 5.10 GHz of range_high, with the
bottom at slow at 4.7608 GHz. A 1% margin at both ends needs the top at fast at 5.15 GHz or more and the bottom at
slow at 4.80 GHz or less, aimed at 5.16 and 4.79 GHz so that other cells can move the tank a little. That asks for a
ratio of 1.077 between the two, against 1.060, and cutting the fixed capacitor alone cannot give it, because it moves
the top at fast only about 1.12 times as far as the bottom at slow. The switched units therefore grew from 5.19 to
5.7 µm square (40 to 50 fF), which widens the span from code 0 to code 15 at tune 0.6 V from 407 to 491 MHz at
typical (a ratio of 1.084 to 1.103): an open unit keeps only part of its
capacitance behind the switch node's parasitics, so the closed state gains more than the open one. The fixed
capacitor then fell from 6.9 to 1.6 µm square (72 to 4 fF), which centres the range (section Problems met,
Re-centring).

Per code at typical on the extracted bank. Before is `signoff sim signoff/menflat.toml tuning --corner typical` at
commit e8362a8 (6.9 µm fixed capacitor, 5.19 µm units, tune through 100 Ω, no wells), after is the same bench on the
present bank with the filter and the wells (folders `build/run/tuning-before-typical` and
`build/run/tuning-after-typical`). Kvco is the bench's slope at 0.6 V, and the overlap is the one with the next code.

| Code | Before, 0.3 V (GHz) | Before, 0.9 V (GHz) | Before, Kvco (MHz/V) | Before, overlap (MHz) | After, 0.3 V (GHz) | After, 0.9 V (GHz) | After, Kvco (MHz/V) | After, overlap (MHz) |
|---|---|---|---|---|---|---|---|---|
| 0 | 5.1766 | 5.2877 | 212 | 84.3 | 5.2181 | 5.3291 | 200 | 77.1 |
| 1 | 5.1487 | 5.2609 | 215 | 79.6 | 5.1835 | 5.2952 | 202 | 70.9 |
| 2 | 5.1154 | 5.2283 | 215 | 89.6 | 5.1424 | 5.2544 | 202 | 82.2 |
| 3 | 5.0909 | 5.2050 | 218 | 75.6 | 5.1120 | 5.2246 | 204 | 65.0 |
| 4 | 5.0521 | 5.1665 | 218 | 89.4 | 5.0647 | 5.1770 | 203 | 81.1 |
| 5 | 5.0262 | 5.1415 | 220 | 88.9 | 5.0328 | 5.1458 | 205 | 80.8 |
| 6 | 4.9992 | 5.1151 | 221 | 93.9 | 5.0003 | 5.1136 | 206 | 85.7 |
| 7 | 4.9763 | 5.0931 | 222 | 81.6 | 4.9721 | 5.0860 | 207 | 71.3 |
| 8 | 4.9407 | 5.0579 | 222 | 93.9 | 4.9298 | 5.0434 | 207 | 85.6 |
| 9 | 4.9167 | 5.0346 | 224 | 88.9 | 4.9013 | 5.0154 | 208 | 79.0 |
| 10 | 4.8874 | 5.0056 | 224 | 98.0 | 4.8661 | 4.9803 | 209 | 89.6 |
| 11 | 4.8664 | 4.9854 | 225 | 89.7 | 4.8409 | 4.9557 | 210 | 80.2 |
| 12 | 4.8370 | 4.9561 | 225 | 97.3 | 4.8064 | 4.9211 | 210 | 88.5 |
| 13 | 4.8146 | 4.9343 | 226 | 96.1 | 4.7799 | 4.8949 | 212 | 86.7 |
| 14 | 4.7907 | 4.9107 | 225 | 100.9 | 4.7514 | 4.8666 | 212 | 92.0 |
| 15 | 4.7710 | 4.8916 | 227 |  | 4.7278 | 4.8434 | 214 |  |

The steps at tune 0.6 V grew from 19.5 to 39.5 MHz to 23.5 to 47.8 MHz, the largest where bit 2 takes over from bits
0 and 1 (code 3 to 4), and the smallest overlap fell from 75.5 to 65.1 MHz. Kvco fell by about 6%, mostly because the
wells add capacitance that does not tune, and it still rises slightly from code 0 to code 15.

The three corners after the change, `signoff sim signoff/menflat.toml tuning --corner CORNER` on the extracted bank
(folders `build/run/tuning-after-CORNER`), with the bench's own wall and CPU times beside the other simulations in the
eight slots:

| Corner | fmin (GHz) | fmax (GHz) | Overlap (MHz) | Kvco at 0.6 V (MHz/V) | Kvco ratio | Divider errors | tune_error_mv | Wall (min) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 4.7278 | 5.3291 | 65.067 | 199.8 to 213.9 | 1.0705 | 0 | 0.604 | 23.41 | 24.09 |
| slow | 4.7822 | 5.4840 | 66.966 | 227.2 to 248.4 | 1.0933 | 0 | 0.820 | 10.37 | 22.49 |
| fast | 4.6531 | 5.1622 | 60.579 | 173.8 to 181.1 | 1.0418 | 0 | 0.491 | 9.55 | 23.19 |

The bottom of the range keeps 1.40% below range_low's 4.85 GHz at slow, and the top 1.22% above range_high's 5.10 GHz
at fast, with 8 and 2 MHz beyond the aims of 4.79 and 5.16 GHz. The same bench at e8362a8, run beside these in the
same slots (folders `build/run/tuning-before-CORNER`), took 19.60, 19.00 and 20.48 CPU-minutes at typical, slow and
fast, and gave fmin 4.7710, 4.8097 and 4.7066 GHz, fmax 5.2877, 5.4016 and 5.1545 GHz, overlap 75.5, 78.4 and
72.5 MHz and Kvco ratio 1.068, 1.082 and 1.060. The filter, the pump and the wells in every tank deck cost 18% more
CPU time in this bench, 10.7 CPU-minutes over the three corners. At typical the model
bench took 16% more and the spur bench 6% more (below), and the loop bench was not run before the change.

In the loop, `signoff sim signoff/menflat.toml loop --corner typical` on the re-centred extracted bank (folder
`build/run/loop-after-typical`) found the whole top's start run 0.044% (156.25 MHz, band 8 at 0.691 V) and 0.039%
(155.52 MHz, band 8 at 0.578 V) below the tank deck at the preset tune, against 0.42 to 0.44% when the tank decks drove
tune through 100 Ω (loop note, section Failures met). The start runs put the lock tune at 0.7013 and 0.5881 V, 10 mV
above the presets, within 0.001% of the target. The bench printed lock_error_pct 7.852 (whole run, cycles 64 to 80,
limit 10), count_error 0, correction_sign 1, power_mw 13.22, model_error_pct 3.718 (156.25 MHz; 1.618 at 155.52 MHz)
and twin_drift_ps 2.554, in 18.07 minutes of wall time and 36.38 CPU-minutes. The loop note's whole run on the old
bank read 2.89% at band 8 and 0.600 V. This one starts at 0.691 V, and the cause of its slower settling was not
traced. The model bench at typical (`signoff sim signoff/menflat.toml model --corner typical`, folders
`build/run/model-before-typical` at e8362a8 and `build/run/model-after-typical`) now locks 155.52 MHz on band 8 at
tune 0.581 V, 7 mV from the whole top's 0.5881 V above, and 156.25 MHz on band 7 at 0.476 V with Kvco 187.5 MHz/V.
It printed bw_min_mhz 4.472 and bw_max_mhz 4.934 (5.106 and 5.390 before), peaking_db 1.416 (1.300), rj_ps 0.5573,
dj_ps 1.319, and 14.16 CPU-minutes against 12.25. The bench `spur` at typical (folders `build/run/spur-before-typical`
and `build/run/spur-after-typical`) locks at tune 0.6882 V instead of 0.5994 V and printed ref_spur_dbc −81.64
(−89.13 before, limit −45), ripple_fref_uv 123.3 (50.5) and 4.37 CPU-minutes (4.13). The loop at slow and fast, the
model at slow and fast, and the bench `spur` at slow and fast were not run on the re-centred bank.

Before the filter, the wells and the re-centring:

The three corners on the extracted bank with the 6.9 µm fixed capacitor, all with the 10 ns start of the tank decks:

| Corner | range_low: fmin (GHz, ≤ 4.85) | range_high: fmax (GHz, ≥ 5.10) | band_overlap (MHz, ≥ 0) | kvco_flatness (≤ 1.25) | Divider errors |
|---|---|---|---|---|---|
| typical | 4.7717 | 5.2870 | 75.8 | 1.073 | 0 |
| slow | 4.8104 | 5.4008 | 78.7 | 1.087 | 0 |
| fast | 4.7071 | 5.1539 | 72.7 | 1.061 | 0 |

The tightest margins are 40 MHz at the bottom at slow and 54 MHz at the top at fast.

In the loop, `signoff sim signoff/menflat.toml loop --corner CORNER` on the extracted bank (each corner in its own
copy of the working tree) gave a lock error of 0.43% at typical (whole transistor loop, 52.7 minutes), 0.50% at fast
and 1.67% at slow, and the model's agreement after the
150 ps phase step of 10.0% at typical, 4.3% at slow and 10.2% at fast, against 2.9, 3.4 and 8.1% on the schematic
bank (limit 20%). The transistor loop now follows the step more slowly than the model fitted at the corner, by up to
15 ps of the 150 ps at typical; the cause was not isolated. The clean-clone figures are in the README.

### Time of the tuning bench

The tank decks of the tuning bench now start their first point at 6 ns instead of 10 ns (vco note, section Start in the tuning sweep), which shortens each of the 16 decks from 72.2 to 68.2 ns at the same 4 ps step. Under signoff a sweep now starts four ngspice workers instead of two, because every run waits for one of the machine-wide core slots of `menflat/slots.py` and the slots hold the total. Both runs below are `signoff sim signoff/menflat.toml tuning --corner typical` on the extracted bank, with `MENFLAT_CORES=8` and `MENFLAT_WORKERS=2`, beside other simulations that shared the eight slots. Their folders were copied to `build/run/tuning-before-typical` and `build/run/tuning-after-typical`.

| Start | fmin (GHz) | fmax (GHz) | Overlap (MHz) | Kvco ratio | Divider errors | Wall (min) | CPU (min) |
|---|---|---|---|---|---|---|---|
| 10 ns | 4.7717 | 5.2870 | 75.776 | 1.0733 | 0 | 18.48 | 32.16 |
| 6 ns | 4.7717 | 5.2870 | 75.769 | 1.0683 | 0 | 18.37 | 29.09 |

The decks are 5.5% shorter, and the CPU time fell by 9.5%. The wall time was set mostly by the slots that the other simulations held.

The supply vreg of every point agrees within 3 µV between the two runs. The first point (0.3 V, 15 ns) moved by −3.9 to −1.3 kHz, and the 15 ns points at 0.6 and 0.9 V by −12 to +22 kHz. The 3.4 ns points moved by up to 117 kHz either way, with means near zero. Such a point counts about 17 cycles, and its frequency moves by this much when the time steps fall differently against the waveform. Kvco comes from the 0.55 and 0.65 V points, so the Kvco ratio moved by 0.005 for the same reason. This is the repeatability of the bench and not a change of the tank. In the run after the change, the last quarter of every point swung between 0.28% less and 0.08% more than the first.

The same bench at slow and fast after the change (folders `build/run/tuning-after-CORNER`) gave the figures below. Against the runs with the 10 ns start in the three-corner table above, the range and overlap agree and the Kvco ratio is 0.004 lower at both corners, within the same repeatability.

| Corner | fmin (GHz) | fmax (GHz) | Overlap (MHz) | Kvco ratio | Divider errors | Wall (min) | CPU (min) |
|---|---|---|---|---|---|---|---|
| slow | 4.8104 | 5.4008 | 78.660 | 1.0831 | 0 | 14.93 | 28.88 |
| fast | 4.7071 | 5.1539 | 72.734 | 1.0570 | 0 | 14.88 | 29.47 |

The divider points were not shortened then. `tank.DIVIDE_POINT` (15 ns) is longer than two feedback periods at the bottom of the range (6.80 ns at 4.707 GHz, fast), but a window holds two whole periods only when an fb edge falls within its first 15 ns less two periods. In the typical run with the 6 ns start, the 0.3 V window held two whole periods on codes 0 to 3 and one on codes 4 to 15, and the 0.6 V window one on every code. With the 10 ns start the 0.3 V window held one on every code. A shorter window would lose the second period on more codes and could hold none, which counts as a divider error. A window that holds two whole periods at any phase lasts three periods, 20.4 ns at fast.

### Divider points in half periods, and shorter frequency points

A later cut reads the divider in half periods of fb. Each stage of the chain after cmldiv is a divide-by-2 TSPC cell that toggles on its input's rising edge, so each half period of fb is one whole period of the stage ahead, 16 oscillator cycles. A window now holds every fb edge of either sense, and a point divides right when it holds at least two half periods, its edges alternate rise and fall, and each half counts 16 cycles (`measure.half_periods`, `tank.divider_halves`). Three edges, one and a half fb periods, are enough: 10.2 ns at the bottom of the range (4.707 GHz, fast), so `tank.DIVIDE_POINT` is 10.5 ns. A divider that slips a cycle still shows: a half of 15 or 17, or two edges of one sense in a row. The rise and fall delays of tspc4 differ, so a half sits a little off a whole number of cycles; the bench prints the largest offset, and a half would be misread only at 0.5 of a cycle. The frequency points (`tank.POINT`) went from 3.4 to 1.7 ns, about 8 cycles; they give only Kvco at 0.6 V and the table between the divider points. Each deck falls from 68.2 to 47.9 ns.

`signoff sim signoff/menflat.toml tuning --corner typical` on the extracted bank, beside other simulations in the eight slots (folder `build/signoff/menflat.sim.tuning/spec/tuning/typical`), against the clean-clone run of 6c18720:

| Run | Divider points | Frequency points | fmin (GHz) | fmax (GHz) | Overlap (MHz) | Kvco ratio | Divider errors |
|---|---|---|---|---|---|---|---|
| clean clone, 6c18720 | 15 ns, whole periods | 3.4 ns | 4.7710 | 5.2877 | 75.541 | 1.0662 | 0 |
| first cut | 10.5 ns, half periods | 3.4 ns | 4.7717 | 5.2870 | 75.765 | 1.0735 | 0 |
| both cuts | 10.5 ns, half periods | 1.7 ns | 4.7717 | 5.2871 | 75.764 | 1.0709 | 0 |

fmin and fmax moved by 0.7 MHz against margins of 79 MHz (at most 4.85 GHz) and 187 MHz (at least 5.10 GHz), and the overlap by 0.2 MHz against 75.5 MHz. The Kvco ratio moved by up to 0.007 against a margin of 0.18; the 3.4 ns points alone moved it by 0.005 between two runs of one deck (above), and 8-cycle points move it about twice as much. Every divider window held two or three half periods, and the largest offset of a half from 16 cycles was 0.21 of a cycle. The CPU time of the bench moved little in these runs (27.1 and 27.9 minutes against 29.3), because the machine's speed varied by a third from run to run. Run side by side on an otherwise idle machine, the code-0 deck took 122.7 CPU-seconds at 68.2 ns and 79.2 at 47.9 ns.

### Switch fingers

Magic extracts every finger of a drawn MOS as a device of its own. With the band switches in fingers of 2.4 µm, ten a
unit, they made 150 of the 251 devices of the extracted bank. A switch whose gate is static gains nothing from narrow
fingers, so the unit switch is now drawn in six fingers of 4 µm, with the same 24 µm, and the switches of bits 1 to 3
in 12, 24 and 48 fingers. The extracted bank (`signoff extract signoff/menflat.toml bank`) now holds 191 devices. The
rows moved from 7.0 to 7.1 µm apart (section Problems met, Layout), and Magic's `bank: bounding box` grew from
105.1 µm × 184.3 µm to 105.1 µm × 185.7 µm (`bank.area_um2` from 19355 to 19502). No node of section Extracted
capacitance moved by more than 4 fF.

Five fingers of 4.8 µm and four of 6 µm were drawn and extracted too. They need rows 8.0 and 9.0 µm apart, and the
longer straps add 2.3 and 4.2 fF to each tank node. With about 1.9 pF a side in the tank, that is an estimated 3 and
6 MHz off the top of the range, where the fast corner had 3.9 MHz above 5.15 GHz, so neither was simulated.

Tuning bench runs on the extracted bank, `signoff sim signoff/menflat.toml tuning --corner CORNER`, each in its own
copy of the working tree. Wall and CPU times are those the bench prints, with the other work on the machine sharing
the core slots.

| Corner | Switch fingers | fmin (GHz) | fmax (GHz) | band_overlap (MHz) | kvco_flatness | Divider errors | Wall (min) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| typical | 2.4 µm | 4.7717 | 5.2870 | 75.8 | 1.073 | 0 | 17.97 | 35.89 |
| typical | 4 µm | 4.7710 | 5.2876 | 75.5 | 1.070 | 0 | 27.42 | 27.39 |
| fast | 2.4 µm | 4.7071 | 5.1539 | 72.7 | 1.061 | 0 | | |
| fast | 4 µm | 4.7066 | 5.1545 | 72.5 | 1.060 | 0 | 27.41 | 27.38 |

The 2.4 µm typical row ran with `MENFLAT_WORKERS=2` in a copy of commit 2ab14e2, the layout before the change. The
fast row with 2.4 µm fingers is the run of the three-corner table above, whose time was not kept. The 4 µm rows ran
with `MENFLAT_WORKERS=1` at commit 793bf3b, folders `build/signoff/menflat.sim.tuning/spec/tuning/CORNER` of each
copy.

At typical every frequency of the per-code table above moved by less than 1 MHz, and at fast both ends of the range
did, so every row still holds. The CPU time at typical fell from 35.9 to 27.4 minutes (24%), in line with the 24%
fewer devices. The wall times can't be compared, because the runs used different numbers of ngspice processes.

The bench `bank` on the new layout, `signoff sim signoff/bank.toml bank --corner typical` at commit 793bf3b, gave
`bank.kvco_ratio` = 1.0746 (Kvco 256.4 to 275.5 MHz/V) in 7.65 minutes of wall time and 15.22 CPU-minutes, against
1.074 in the clean-clone CI run quoted in the README (section Drawn bank). Slow and fast were not run on the new
layout, and neither were the benches `model`, `loop` and `spur`.

### Schematic before the layout

The figures of this section are from the schematic as it was before the layout (with 20 fF of estimated wiring a side and bit 2 and bit 3 switches of 38 and 76 fingers). They were not run again after the change. Two kinds of run give them.

The sign-off sweep is `MENFLAT_WORKERS=2 signoff sim signoff/menflat.toml tuning --corner CORNER`, whose folder `build/signoff/menflat.sim.tuning/spec/tuning/CORNER` was copied to `build/run/signoff-tuning-CORNER` after each corner. Its deck holds this branch's regulators, bias cell and dividers, which are the old ones. vreg there is the old regulator's output and not the 1.00 V ±1% of the redesigned regulators, so its varactor bias tune − vreg differs from the block bench, most at slow.

The block bench is `bench/blocks/vco_tuning.spice` with vreg held at 1.0 V, run in two halves of eight codes (folders `build/run/vco_tuning-CORNER-a` and `-b`). Kvco at a tune voltage is the slope over ±50 mV around it.

| Run | Range, tune 0.3 to 0.9 V (GHz) | Smallest overlap (MHz) | Kvco at 0.6 V (MHz/V) | Kvco ratio | Kvco(0.45) / Kvco(0.6) | Kvco(0.8) / Kvco(0.6) | Divider errors |
|---|---|---|---|---|---|---|---|
| sign-off, typical | 4.716 to 5.359 | 88.9 | 220 to 227 | 1.030 | 0.76 to 0.87 | 1.00 to 1.09 | 0 |
| sign-off, slow | 4.773 to 5.506 | 92.6 | 256 to 259 | 1.014 | 0.80 to 0.90 | 0.84 to 0.87 | 41 of 48 |
| sign-off, fast | 4.638 to 5.193 | 78.0 | 179 to 197 | 1.100 | 0.70 to 0.80 | 1.11 to 1.32 | 0 |
| block, typical | 4.708 to 5.345 | 150.0 | 216 to 225 | 1.043 | 0.81 to 0.90 | 0.99 to 1.09 | |
| block, slow | 4.723 to 5.421 | 150.7 | 220 to 229 | 1.041 | 0.78 to 0.88 | 0.95 to 1.02 | |
| block, fast | 4.672 to 5.242 | 144.7 | 206 to 219 | 1.062 | 0.80 to 0.87 | 1.05 to 1.20 | |

The span from 4.85 to 5.10 GHz is reached at every corner, with at least 93 MHz to spare at the top (fast) and 135 MHz at the bottom (slow) in the sign-off runs. The drawn bank's wiring will lower the whole table, so the top end at fast is the one to watch. The divider errors at slow are the old divider chain's, which stops above about 4.85 GHz on the old regulator's vreg (its pending row), and the bank now spends more of its range above that frequency at slow than before. The swing over the block runs is 0.421 to 0.472 V at typical, 0.379 to 0.443 V at slow and 0.451 to 0.487 V at fast, and the highest drain voltage is 1.51 V (fast, code 0).

Kvco at 0.45 V falls below 0.85 of its 0.6 V value on the high codes: 0.81 at typical, 0.78 at slow and 0.80 at fast in the block runs, against 0.72 to 0.78 before. Kvco at 0.8 V is at least 0.95 of it everywhere.

### The drawn bank in the tank (bench `bank`)

The bench `bank` of `signoff/bank.toml` (`python3 -m menflat.bank`) gives the row on the drawn bank alone. It places the extracted bank in the 1.0 nH tank of `spice/coil.spice`, with the oscillator core and the divider input as fixed capacitors a side, and drives the two tank nodes with antiphase sines around vreg (1.0 V) at the corner's swing, through 1 Ω a side. The band inputs sit at vdd or ground through 1 kΩ, and tune comes through 100 Ω into the loop filter's cell with 0.2 pF for the pump beside it. The well junctions sit on both tank nodes. The fundamental of the differential current over the last 8 cycles of a 4 ns run gives the tank's susceptance a side. The oscillation frequency of each code at tune 0.55 and 0.65 V is the zero of that susceptance, found in rounds of 32 tanks. The first round runs at a guessed frequency, and its estimate is the resonance of an LC with the coil's 0.5 nH a side and the measured susceptance. Every later round runs at the estimate of the round before, and its estimate is the secant's zero through the last two runs. The rounds stop as soon as no frequency moves by 2 MHz or more from one round's estimate to the next and the Kvco ratio moves by less than 0.005, under a twentieth of the smallest margin measured so far (1.117 at slow against 1.25). The secant converges faster than linearly, so the last estimate is nearer the zero than the last move. If the estimates have not settled after four rounds, the bench fails. Kvco at 0.6 V is the slope between the two tunes, and `bank.kvco_ratio` is its largest over its smallest value across the 16 codes. Every code must have a positive Kvco.

The fixed elements come from the schematics at the corner's swing and 5.0 GHz, run by `python3 -m menflat.bank --fixture --corner CORNER` into `build/run/bank-fixture-CORNER`. The swing is the middle of the range of single-ended peaks over the 16 codes in the vco note (section Start-up, swing and filter). The core's negative conductance does not move the zero of the susceptance, so only its capacitance enters the tank.

| Corner | Swing a side (V) | Core, C a side (fF) | Core, G a side (mS) | Divider with its buffer, C a side (fF) |
|---|---|---|---|---|
| typical | 0.44 | 1156 | −6.48 | 13.7 |
| slow | 0.41 | 1075 | −7.03 | 13.7 |
| fast | 0.46 | 1254 | −6.08 | 14.0 |

The present bank, with the filter and the wells, in `signoff sim signoff/bank.toml bank --corner CORNER` (folders
`build/run/bank-after-CORNER`):

| Corner | Rounds | `bank.kvco_ratio` (limit 1.25) | Kvco at 0.6 V (MHz/V) | Frequency, code 15 at 0.55 V to code 0 at 0.65 V (GHz) | Wall (min) | CPU (min) |
|---|---|---|---|---|---|---|
| typical, before | 2 | 1.0742 | | | 5.44 | 7.50 |
| typical | 2 | 1.1618 | 247.8 to 287.9 | 4.7728 to 5.4028 | 18.74 | 8.71 |
| slow | 3 | 1.2234 | 242.5 to 296.6 | 4.7806 to 5.5083 | 14.05 | 11.86 |
| fast | 2 | 1.0989 | 250.5 to 275.2 | 4.7426 to 5.2725 | 4.00 | 7.90 |
| slow, before | 3 | 1.1167 | | | 8.58 | 12.67 |
| fast, before | 2 | 1.0290 | | | 5.13 | 8.90 |

The rows before are the same bench at commit e8362a8 (folders `build/run/bank-before-CORNER`), run beside the
others. The bench's CPU time is unchanged, 28.5 CPU-minutes over the three corners against 29.1.

The wider switched range spreads the bench's frequencies (code 15 at 0.55 V to code 0 at 0.65 V) over a ratio of
1.132 at typical, against 1.102 before. A driven tank's Kvco goes roughly as f³ at a fixed tuned capacitance, and
1.132³ over 1.102³ is 1.084, close to the ratio's rise from 1.074 to 1.162, so Kvco now falls more from code 0 to
code 15 in this bench. The oscillator's own Kvco, where the swing grows on the low codes, still rises slightly from code 0 to
code 15 (section Re-centred bank), so larger bit varactors would flatten this bench at the cost of the tuning row.
They were left as they are, which leaves this row 0.027 under its limit at slow. Bit units of 0.6 µm (1.2 times the
present ones) were drawn and passed DRC and LVS in a copy of the layout but were not simulated. The tables below are
from earlier layouts.

The run below is `signoff run -j 1 signoff/bank.toml` at commit 7ae5d92, which ended in SIGNOFF PASS with drc, lvs and the fault passing. Its bench folders `build/signoff/bank/spec/bank/CORNER` were copied to `build/run/signoff-bank`. All figures are from the extracted layout. The frequency is the middle of the two tunes, and a step is the change between adjacent codes.

| Corner | `bank.kvco_ratio` (limit 1.25) | Kvco at 0.6 V (MHz/V) | Frequency at 0.6 V, code 15 to code 0 (GHz) | Steps (MHz) |
|---|---|---|---|---|
| typical | 1.0657 | 247.0 to 263.3 | 4.781 to 5.228 | 21 to 43 |
| slow | 1.1061 | 240.3 to 265.8 | 4.779 to 5.293 | 24 to 50 |
| fast | 1.0222 | 250.1 to 255.6 | 4.754 to 5.130 | 18 to 36 |

Kvco falls from code 0 to code 15 at every corner, which suggests that the tuned varactor of the high codes is a little small in this tank. The largest steps are where a higher bit takes over from the lower ones (codes 3 to 4 and 7 to 8), and the smallest are on bit 0 with the higher bits set. The extracted wiring lowers the bank's top frequency. At fast, code 0 is at 5.130 GHz at tune 0.6 V, and the range row (tune up to 0.9 V) has not been run on the extracted bank. The tuning bench must check it once the bank's layout key is in place.

Note that a driven tank holds the swing and the core's capacitance fixed while tune moves. In the oscillator both can change with tune, which is the likely reason that this bench's Kvco is higher than the oscillator bench's. On the schematic bank at typical it gave 271 to 317 MHz/V and a ratio of 1.169, where the oscillator bench gave 220 to 227 MHz/V and 1.045 (hand run `python3 -m menflat.bank --corner typical --out build/run/bank-schematic-typical`, an earlier revision of the bench with a 6 ns run and 1 ps steps). The bench serves the row, which compares codes, and not the loop gain.

The bank has been re-centred since that run (section The extracted bank in the oscillator). The runs below are `signoff sim signoff/bank.toml bank --corner CORNER` on the extracted bank. At typical the bench ran once with three fixed rounds as before and once with the rounds stopping once they settle, and at slow and fast only with the stop rule. The folders were copied to `build/run/bank-before-typical` and `build/run/bank-after-CORNER`. Every run had `MENFLAT_CORES=8` and shared the eight slots with other simulations.

| Corner | Rounds | `bank.kvco_ratio` | Kvco at 0.6 V (MHz/V) | Frequency, code 15 at 0.55 V to code 0 at 0.65 V (GHz) | Last move of a frequency (MHz) | Last move of the ratio | Wall (min) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| typical | 3, fixed | 1.0740 | 256.5 to 275.5 | 4.8293 to 5.3221 | 0.0145 | 0.00025 | 10.58 | 20.00 |
| typical | 2 | 1.0743 | 256.4 to 275.4 | 4.8293 to 5.3221 | 1.598 | 0.0033 | 8.85 | 13.15 |
| slow | 3 | 1.1167 | 250.5 to 279.7 | 4.8344 to 5.3993 | 0.0195 | 0.00007 | 9.63 | 19.14 |
| fast | 2 | 1.0279 | 258.7 to 265.9 | 4.7952 to 5.2114 | 1.274 | 0.0031 | 6.59 | 13.10 |

The first two rounds of the two typical runs are the same decks. The third round of the fixed run moved the frequencies by up to 14.5 kHz and the ratio by 0.00025 beyond the second round's estimate, far inside the 2 MHz and 0.005 of the stop rule, and every frequency of the per-code table agrees to 0.1 MHz between the two runs. At slow the second round moved a frequency by 2.056 MHz, so the bench ran a third round, which moved them by 19.5 kHz at most. Kvco falls from code 0 to code 15 at every corner, as before the re-centring.

The run was then cut from 5 to 4 ns, with the same window of the last 8 cycles, so each tank settles 2.4 ns from the start instead of 3.4 ns. The drive holds both tank nodes through 1 Ω, the coil's current offset decays with L/R of about 0.2 ns, and the tune node's filter has 0.14 ns. `signoff sim signoff/bank.toml bank --corner typical` on the extracted bank (folder `build/signoff/bank.sim.bank/spec/bank/typical`), beside other simulations in the eight slots, against the clean-clone run of 6c18720:

| Run | Rounds | `bank.kvco_ratio` | Kvco at 0.6 V (MHz/V) | Frequency, code 15 at 0.55 V to code 0 at 0.65 V (GHz) | Last move of a frequency (MHz) |
|---|---|---|---|---|---|
| clean clone, 5 ns | 2 | 1.0748 | 256.4 to 275.5 | 4.8290 to 5.3227 | 1.592 |
| 4 ns | 2 | 1.0737 | 256.5 to 275.4 | 4.8293 to 5.3221 | 1.603 |

Every frequency of the per-code table moved by 0.7 MHz or less (code 0 down, code 15 up) and every Kvco by 0.4 MHz/V or less, so the ratio moved by 0.001 against its margin of 0.18. Each deck took 174 to 180 CPU-seconds on a machine that ran seven other simulators; a 0.2 ns run of the same deck took 20 s, so the settling cut removes about a fifth of each deck.

### Kvco over temperature

The block bench `bench/blocks/vco_temperature.spice` (typical process and passives, 1.2 V, vreg 1.0 V) gives Kvco in MHz/V at tune 0.45, 0.6 and 0.8 V for every code at −40, 27 and 125 °C (folders `build/run/vco_temperature-typical-a` and `-b`, codes 0 to 7 and 8 to 15).

| Code | -40 °C, tune 0.45 / 0.6 / 0.8 V | 27 °C, tune 0.45 / 0.6 / 0.8 V | 125 °C, tune 0.45 / 0.6 / 0.8 V |
|---|---|---|---|
| 0 | 200 / 223 / 231 | 203 / 225 / 223 | 190 / 236 / 229 |
| 1 | 199 / 223 / 232 | 201 / 225 / 225 | 187 / 234 / 230 |
| 2 | 198 / 222 / 233 | 199 / 224 / 226 | 184 / 231 / 230 |
| 3 | 197 / 222 / 234 | 197 / 224 / 228 | 181 / 229 / 231 |
| 4 | 197 / 222 / 234 | 194 / 223 / 228 | 178 / 227 / 230 |
| 5 | 196 / 222 / 235 | 193 / 222 / 230 | 175 / 225 / 231 |
| 6 | 195 / 223 / 235 | 191 / 222 / 231 | 171 / 222 / 231 |
| 7 | 194 / 223 / 236 | 189 / 221 / 232 | 168 / 220 / 231 |
| 8 | 194 / 222 / 234 | 188 / 220 / 231 | 165 / 217 / 230 |
| 9 | 193 / 223 / 235 | 186 / 220 / 232 | 162 / 215 / 230 |
| 10 | 192 / 223 / 235 | 184 / 219 / 233 | 159 / 213 / 230 |
| 11 | 191 / 223 / 235 | 182 / 219 / 233 | 156 / 211 / 231 |
| 12 | 191 / 223 / 235 | 181 / 218 / 234 | 153 / 208 / 231 |
| 13 | 190 / 223 / 235 | 179 / 217 / 234 | 150 / 206 / 231 |
| 14 | 189 / 223 / 234 | 177 / 217 / 235 | 147 / 204 / 231 |
| 15 | 188 / 223 / 234 | 176 / 216 / 235 | 144 / 202 / 232 |

Over tune 0.45 to 0.8 V and the whole temperature range, Kvco spans 144 to 236 MHz/V, 1.63 times. Hot, the varactor's edge moves to higher tune, so Kvco at 0.45 V falls to 0.72 of its 0.6 V value on code 15. Cold, the codes stay within 188 to 236 MHz/V.

### Tuning per code at typical, schematic before the layout

From the sign-off run `build/run/signoff-tuning-typical` (old regulators, see above). `make bench` (folder `build/run/tuning-typical`) gave the same figures to the last digit and drew `doc/tuning_typical.png`.

| Code | f at 0.3 V (GHz) | f at 0.6 V (GHz) | f at 0.9 V (GHz) | Kvco at 0.6 V (MHz/V) | Kvco(0.45) / Kvco(0.6) | Kvco(0.8) / Kvco(0.6) |
|---|---|---|---|---|---|---|
| 0 | 5.2300 | 5.2905 | 5.3585 | 227 | 0.87 | 1.00 |
| 1 | 5.1920 | 5.2520 | 5.3205 | 226 | 0.86 | 1.01 |
| 2 | 5.1533 | 5.2128 | 5.2816 | 224 | 0.86 | 1.03 |
| 3 | 5.1168 | 5.1758 | 5.2451 | 224 | 0.85 | 1.04 |
| 4 | 5.0782 | 5.1365 | 5.2057 | 225 | 0.84 | 1.03 |
| 5 | 5.0431 | 5.1010 | 5.1706 | 224 | 0.83 | 1.04 |
| 6 | 5.0074 | 5.0648 | 5.1346 | 225 | 0.82 | 1.04 |
| 7 | 4.9736 | 5.0305 | 5.1008 | 224 | 0.82 | 1.05 |
| 8 | 4.9366 | 4.9930 | 5.0628 | 223 | 0.81 | 1.05 |
| 9 | 4.9041 | 4.9600 | 5.0302 | 223 | 0.80 | 1.06 |
| 10 | 4.8710 | 4.9264 | 4.9969 | 222 | 0.80 | 1.07 |
| 11 | 4.8397 | 4.8946 | 4.9653 | 221 | 0.80 | 1.08 |
| 12 | 4.8066 | 4.8610 | 4.9317 | 220 | 0.79 | 1.08 |
| 13 | 4.7763 | 4.8303 | 4.9013 | 220 | 0.78 | 1.09 |
| 14 | 4.7455 | 4.7989 | 4.8701 | 220 | 0.77 | 1.09 |
| 15 | 4.7162 | 4.7692 | 4.8405 | 220 | 0.76 | 1.09 |

The tables for slow and fast are printed in `command.log` of `build/run/signoff-tuning-slow` and `-fast`.

## Problems met

### Re-centring

- With the filter and the wells on tune and on the tank, the old bank put the top of the range at fast at 5.0456 GHz,
  under range_high's 5.10 GHz (section Tank decks with the loop filter and the well junctions). The switched range
  was widened and the fixed capacitor cut (section Re-centred bank).
- A first step to 5.6 µm units and a 3.4 µm fixed capacitor gave the top at fast at 5.1380 GHz and the bottom at slow
  at 4.7784 GHz (codes 0 and 15 only, folders `build/run/ends-v1-CORNER`), too narrow a span for both aims. From that
  step and the one before, the units went to 5.7 µm and the fixed capacitor to 1.6 µm, which gave 5.1625 and 4.7824 GHz
  in the same runs (`build/run/ends-v2-CORNER`, rows still 7.1 µm apart).
- At 5.7 µm the units' Metal5 bottom plates in neighbouring rows were 0.20 µm apart and failed M5.b (0.21 µm, 28
  places, `signoff run signoff/bank.toml --only drc,lvs`). The rows are now 7.2 µm apart.
- A 1.2 µm fixed capacitor, tried in a copy of the layout, left no room for TopVia1 over the MIM (MIM.h) and lost its
  top plate in LVS, so 1.6 µm stays.
- The tuning bench then stopped on `unknown subckt: xlpf tune vreg lpf`. Its cell list in `signoff/menflat.toml` held
  neither `lpf` nor `cp`, so the netlist that signoff writes for it left them out. Both are listed now.
- `signoff sim` refuses a second run of one bench while another uses its folder (`another run is using
  build/signoff/menflat.sim.tuning`). The slow and fast runs were given their own `--out` folders.

The figures for the items below come from scratch schematic runs made while sizing, which were not kept, unless a run folder is named.

- Without park resistors (the weak 0.15 µm pull-downs held the open switches instead), pushing from vreg was −205 MHz/V on code 0 and −20 MHz/V on code 15 at typical. The swing rose 4.9% for 0.1 V of vreg on code 0, and the rectified level on the open switch nodes followed it. Parking the idle varactors at vss instead of vreg changed nothing (−193 MHz/V), which pointed at the switches. With 14 kΩ a unit, code 0 pushes −15 MHz/V. With 7 kΩ the figure was the same, so 14 kΩ was kept for its lower loss.
- Removing the old park resistors let the swing rise on the low codes, and the old bit varactors then made Kvco rise by 1.35 times from code 0 to code 15. The bit units were cut from 0.9 to 0.5 µm and the base varactor raised from 21 to 33 µm, which gives a ratio of 1.02 to 1.04 at the three corners.
- Bit varactors of 0.25 µm length (twice as wide) were tried on codes 8 and 15 at slow to move their edge. Kvco at 0.45 V stayed at 0.78 of its 0.6 V value on code 15, so the length stayed at 0.5 µm.
- Kvco linearity at the low end of tune stays open. The C-V edge of sg13_lv_pmos is narrow, and the swing at the high codes (0.38 V at slow) does not widen it enough, so the slope at 0.45 V falls to 0.78 of its 0.6 V value. The base varactor's width moved the edge back near 0.6 V. Varactor slices whose edges sit at other tune voltages would widen the curve, but every varactor here sees the same tune − vreg, and the length trial above showed no useful shift of the edge.

### Layout

Each of these was found by `signoff run signoff/bank.toml --only drawn` on the layout of the time.

- With the gate contact at the top only, every MOS from the kit's Magic generator failed pSD.i (PMOS) or pSD.j (NMOS) in the kit's KLayout deck, because the implant ends 0.22 µm past the gate on the side without a contact. Every device now has contacts at both ends of its gates, and a lone bottom contact gets a small Metal1 pad for M1.d.
- The generator's vias on the source and drain stripes came within 0.15 µm of the gate's Metal2 pads (M2.b), and its gate pads were under the Metal2 minimum area (M2.d). The stripes are now drawn without vias, the script puts one via a stripe where its bar runs, and the gate is taken up inside the ring (set_y_to_guard 0.9) to its own Metal2 and Metal3 pads.
- In the first layout the sa and sb buses were 0.9 µm apart and ran the whole column. The coupling between neighbouring buses (18.5 fF from sa0 to sa1, against a unit of 40 fF) made a bit's step depend on the bits beside it: at typical, bit 0 moved the frequency by 37 MHz from code 0 to 1 but by 24 MHz from code 2 to 3, and the steps at tune 0.6 V ranged from 19 to 48 MHz (bench `bank`, first sign-off run, folder `build/run/signoff-bank-first`). The buses are now 1.8 µm apart and each starts at its bit's first row, which cut that coupling to 4.8 fF.
- The switches were first drawn without rings, which broke LU.b (no substrate tie within 20 µm on the axis). They have rings now, tied to a vss bus.
- The fixed capacitor's plates were open in LVS, because the TopMetal1 straps stopped 2.9 µm short of its bar. The straps now run up to it.
- The unit capacitors' Metal5 tabs first ended short of their bus vias (M5.c1, M5.d), because the tab was drawn towards the wrong side of the bus.
- The schematic's estimated wiring (CW1 and CW2, cparasitic) can't be drawn and failed LVS. It was removed, since the extracted netlist now carries the wiring. The switches of bits 2 and 3 had 38 and 76 fingers of 2.53 µm. They were given 40 and 80 fingers of 2.4 µm, the unit switch's finger at the time, with the same total width.
- When the unit switch was first redrawn in 4 µm fingers, the gate pad rose to 3.0 µm above the row's centre, above the end of the band buses (2.5 µm above their first row). The first switch of each bit lost its gate, and `signoff extract` stopped on the LVS mismatch. Each band bus now ends 0.7 µm above the gate pad of its first switch.
- At the old row pitch of 7.0 µm the Activ of neighbouring switch rings was 0.16 µm apart and failed Act.b (0.21 µm), because the ring's Activ reaches 0.15 µm past the generator's bounding box. The rows were then drawn 7.1 µm apart, and 7.2 µm since the units grew (section Re-centring).

### Bank bench

- The extracted bank had one device a finger (251 devices against 66 in the schematic, with the switches in 2.4 µm fingers) and 259 coupling capacitors, so a round of 32 tanks took about 4 minutes a half on a loaded machine, against about 1 minute for the schematic. The run was cut from 6 to 5 ns with 2 ps steps (about 100 a cycle), and later to 4 ns (section The drawn bank in the tank), and the second round starts from an LC guess, which lands within 1 MHz of the answer.
- At fast the first sign-off run stopped with "too few samples for a phasor": the window of 8 cycles began 1.6 ps before the first stored time point, one step of 2 ps. The phasor now interpolates both ends of its window.
- signoff runs the corners of a command bench side by side. With two ngspice processes a corner, `signoff run` must be started with `-j 1` on this machine to stay within two processes.
- In the first clean-clone run with the shared core slots (commit 0d96101), the bank bench gave no value at any corner: each corner waited for slots beside the menflat benches and passed the bench's 20-minute time-out. The time-out was raised to 60 minutes, and the clean-clone run of 6c18720 took 18.1, 32.6 and 28.9 minutes (typical, slow, fast) and passed. Since the bank bench has the lowest level in the slots its time-out is 100 minutes; the clean-clone run of 51f616a took 29.5, 29.6 and 32.6 minutes.

### The extracted bank in the whole tank

A first trial put the extracted bank of the first layout (buses 0.9 µm apart) under the oscillator tuning bench by
giving the bank its layout in a scratch copy of `signoff/menflat.toml` (`signoff sim signoff/menflat.toml tuning
--corner typical`, stopped after eight codes). Two things came out of it.

- With trap, the tank deck stopped on a time step too small at 52.6 ns, where tune steps from 0.65 to 0.8 V, on
  three of the first four codes. The deck drives tune and the band inputs straight from voltage sources, and the
  extracted bank couples them to each other and to the tank. Feeding tune and each band input through 100 Ω let
  every code run with trap. Gear also ran, but it read the frequency 17 to 40 MHz lower than trap at the same
  4 ps step, so trap stays.
- The bands moved down. Code 0 sat at 5.170 GHz at tune 0.6 V against 5.298 GHz on the schematic with its 20 fF
  estimates, code 7 at 4.971 GHz, and the steps between the first eight codes ranged from 19 to 42 MHz, from the bus coupling described
  above. The bank was re-centred with a smaller fixed capacitor (section The extracted bank in the oscillator).

With the layout key in place, three more things came out of the benches of `signoff/menflat.toml`.

- The model's tank fit (`signoff sim signoff/menflat.toml model --corner fast`) stopped on code 0 with "Timestep too
  small, trouble with node vband3#branch" at 34 ns, where tune steps from 1.0 to 1.1 V. Its deck still drove the band
  inputs straight from their PWL sources. They now go through 100 Ω as in the tuning deck, and so do tune and the band
  inputs of the pushing deck, which also has rshunt now. The rerun passed at every corner.
- The extracted bank's 251 devices and 252 coupling capacitors slowed every tank deck (191 devices since the switches
  were redrawn, section Switch fingers). The hand runs took about
  32 minutes a corner for the model and 25 to 35 for the tuning bench with other benches beside them, so the
  benches' time-outs in `signoff/menflat.toml` were raised from 60 to 120 minutes (model), from 60 to 100 (tuning)
  and from 100 to 150 (loop), and the model's tank fit now runs two ngspice processes, as the tuning bench does. In
  the clean-clone CI run that followed, the model took 64 minutes a corner, the tuning bench about 63 and the typical
  whole loop 83.
- The loop's model agreement after the phase step grew from 2.9 to 10.0% at typical (section The extracted bank in
  the oscillator), still inside the 20% of the row.

### Divider errors after the wire estimates were removed

The clean-clone CI run of the commit that drew the bank (the bank's schematic without its 20 fF estimates, the
whole PLL still on the schematic) passed the bank's own configuration, but the tuning bench counted divider errors
at every corner: code 12 at 0.3 V at typical, codes 0 at 0.3 V and 4 at 0.9 V at slow, code 8 at 0.3 V at fast,
each as one feedback period of 33 oscillator cycles next to periods of 32. In the typical table of code 12 the three
feedback periods from 4.1 ns measure 6634, 6624 and 6623 ps against an oscillator period of 206.92 ps, so every
period holds 32.01 oscillator cycles, and the 33 is the count of zero crossings between two fb edges when a crossing
sits within a few ps of an fb edge while the divider's delay drifts by about 3 ps a period. The divider did not
slip. `measure.divide_ratios` now rounds the oscillator's phase, interpolated between its edges, at the fb edges
instead of counting the crossings between them, with a unit test on that drift. With it, `signoff sim
signoff/menflat.toml tuning --corner slow` on the same schematic gives divide_errors 0, fmin 4.790 GHz, fmax
5.530 GHz, overlap 90.6 MHz and Kvco ratio 1.046 (folder `build/signoff/menflat.sim.tuning/spec/tuning/slow`).
At typical the first rerun stopped because an fb edge fell after the last stored oscillator edge, where no phase
can be read; the count now takes only the fb edges inside the oscillator's edges. The reruns then gave
divide_errors 0 at typical (fmin 4.741 GHz, fmax 5.394 GHz, overlap 84.5 MHz, Kvco ratio 1.047) and at fast
(4.671 GHz, 5.240 GHz, 82.2 MHz, 1.087; this run predates the last change and met no such edge).
