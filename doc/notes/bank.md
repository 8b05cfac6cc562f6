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
| Base varactor | MV1, MV2, sg13_lv_pmos | 33 µm / 0.5 µm, 12 fingers | sets Kvco near 210 MHz/V, and at this width it holds the slope near tune 0.6 V |
| Fixed capacitor | CF1, cap_cmim between outp and outn | 1.6 µm square, about 4 fF | a trim that centres the range on the extracted bank with the filter and the wells (section Re-centred bank) |
| Switched MIM | CSnA, CSnB | 5.7 µm square a unit (50 fF) | sets the switched range, 24 to 48 MHz a step at typical |
| Series switch | MSn, sg13_lv_nmos | 24 µm a unit, in six fingers of 4 µm | 27 Ω a unit, Q about 29 at 5 GHz, so that the bank's loss stays small beside the coil's |
| Pull-downs | MDnA, MDnB | 0.5 µm | hold the switch sources at vss while the bit is set |
| Park resistors | RUnA, RUnB, rppd | 0.5 µm × 27 µm a unit, about 14 kΩ | hold the open switch at vss |
| Bit varactors | MVnA, MVnB | 0.5 µm / 0.5 µm a unit | make dC/dV grow with C so that Kvco stays flat |
| Tune gate | MTnN, MTnP | 1 µm | pass tune to the varactor gates while the bit is set |
| Park switch | MPn, sg13_lv_pmos | 1 µm | hold the varactor gates at vreg while the bit is clear |
| Inverter | MInP, MInN | 1 µm, 0.5 µm | complement for the tune gate |

Every varactor is a PMOS with its source, drain and n-well tied to a tank node and its gate on tune (base) or on its bit's gate node. The gate node sees tune when the bit is set and vreg when it is parked. The small-signal C-V curve of sg13_lv_pmos at 5 GHz with the well at 1.0 V (scratch AC sweep, typical and slow) falls from its inversion value to its depletion value between gate voltages of about 0.45 and 0.8 V, with half of the step near 0.62 V. With the gate on tune, the bias is tune − vreg, so the edge sits in the middle of the tune range. Both biases are referred to vreg, so the loop filter (returned to vreg) holds the varactors still when vreg moves. A parked varactor sits at 0 V bias, in depletion. The tune net sees only the varactor gates and the leakage of the off gates. At tune 0.6 V the gates add about 290 fF at code 0 and 360 fF at code 15, returned through the tank and the coil to vreg. This is an estimate from the C-V sweep of sg13_lv_pmos, and the filter's 1.4 pF shunt capacitor has to include it.

The swing comes from the tail current alone and is 0.38 to 0.52 V a side (vco note, section Results). It is larger on the low codes, where the coil's Q is higher, and a varactor's large-signal slope falls as the swing grows. The bit varactors are therefore smaller than a plain C^1.5 rule would make them. The tuned varactor grows by 1.23 times from code 0 to code 15, and the smaller swing of the high codes supplies the rest. A larger swing also widens the varactor's edge and moves it towards higher tune, which the 33 µm base varactor offsets, so the slope is centred near 0.6 V and nearly flat from 0.5 to 0.8 V (section Problems met, Circuit).

While a bit is open, its switch nodes connect to the tank only through the MIM capacitors. Left floating, or held only by a weak device, they are pumped below ground by the swing through the switch's junctions and channel, and their level follows the swing. Every change of swing then becomes a change of the switch's junction capacitance. The park resistors hold these nodes. At 14 kΩ a unit they cost about a quarter of the loss of the old 3.5 kΩ resistors, and only on the low codes, where the margin is largest, so they do not set the swing.

## Layout

The bank is drawn by `layout/bank.tcl`, a Magic script that places the kit's generated devices and wires them. `make layout` runs it in batch and writes `build/layout/bank.gds`, then `layout/extblock.py` adds EXTBlock (111/0) over the rppd bodies, which Magic leaves out. `make layout-plot` draws `doc/bank_layout.png` from that GDS with `layout/plot.py`, so the picture is generated and must be remade after a change. Every device has its own guard ring. The script refuses a layout in which two Metal4 runs of different nets come closer than the spacing rule. The cell is mirror-symmetric about a vertical axis, with outp on the left and outn on the right. From the top:

- The fixed MIM capacitor sits on the axis. Its top plate joins the outp strap and its bottom plate the outn strap.
- Fifteen rows, 7.2 µm apart, hold one unit MIM capacitor a side with one 24 µm switch (six fingers of 4 µm) between them on the axis, so each switch is next to its two capacitors. Every unit is the same 5.7 µm square. From the top the rows belong to bits 3, 3, 2, 3, 2, 1, 3, 0, 3, 1, 2, 3, 2, 3, 3, which puts the centroid of every bit on the middle row, so a linear gradient along the column leaves the 1:2:4:8 ratios unchanged.
- A row of pull-downs and park resistors follows, the sa devices on the left and the sb devices on the right.
- A row of gate inverters, tune gates and park switches carries only logic levels and dc, so it is not mirrored.
- The varactor row is mirrored. The base varactor of each side is nearest the axis and the bit varactors follow outward.

| Net | Layer | Route |
|---|---|---|
| outp, outn | TopMetal1 | a 3 µm strap over each unit column, from the fixed capacitor down to the varactor row, where TopVia1 drops to a Metal5 track that carries the varactors' sources, drains and wells |
| sa0 to sa3, sb0 to sb3 | Metal4 | one bus a node beside the switches, 1.8 µm apart, each starting at its bit's first row. Each unit's bottom plate reaches its bus by a Metal5 tab and each switch by a Metal3 bar |
| band0 to band3 | Metal4 | one bus a bit over the switches on the axis |
| vss | Metal4 | a bus on the outp side of the sa buses for the switches' rings, then the tracks below |
| every other net | Metal5 | tracks in the channels between the device rows, reached by Metal4 from each terminal |

| Port | Label layer | Place |
|---|---|---|
| outp, outn | TopMetal1 | top of each strap |
| band0 to band3 | Metal4 | top of each bus |
| tune, vreg, vdd, vss | Metal5 | left end of each track in the channel above the varactor row |

The cell is 105.1 µm × 184.6 µm in Magic's bounding box, and signoff gives `bank.area_um2` = 19381.

### Switch fingers

Magic extracts every finger of a drawn MOS as a device of its own. A switch whose gate is static gains nothing from narrow fingers, so the unit switch is drawn in six fingers of 4 µm and the switches of bits 1 to 3 in 12, 24 and 48 fingers. The extracted bank (`signoff extract signoff/menflat.toml bank`) holds 191 devices, against 251 with fingers of 2.4 µm, and the CPU time of the tuning bench at typical fell by about the same 24%. Five fingers of 4.8 µm and four of 6 µm were drawn and extracted too. They need rows 8.0 and 9.0 µm apart, and the longer straps add 2.3 and 4.2 fF to each tank node. With about 1.9 pF a side in the tank, that is an estimated 3 and 6 MHz off the top of the range, where the fast corner then had 3.9 MHz above 5.15 GHz, so neither was simulated.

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

The tank nodes carry about 46 fF each. The sa3 bus has 24 fF more to ground than sb3, because the vss bus of the switch rings runs beside it. The largest couplings between bits are 15.8 fF from sa2 to sa3 and 8.8 fF from sa1 to sa2, and the largest across a switch is 29.9 fF from sa3 to sb3. The larger units bring the buses of neighbouring rows closer to the plates of the next bit.

## Results

### Tank decks with the loop filter and the well junctions

Every deck that holds the tank carries the loop filter and the pump with `en` low on tune, as the analog top wires them, and the varactors' well junctions on both tank nodes. These decks are the tuning bench, the model's tank table, band search and pushing run, the phase-noise decks, the loop's presets and fit sweeps, the spur bench's sweep, the bank bench and the vco block benches. The analog top holds the well junctions as well. The bank bench holds the bank's netlist alone, so its tanks carry the filter cell and 0.2 pF for the pump's capacitance on tune (filter note, section Design).

Tune is set through 100 Ω. The filter's C1 (28 pF behind R1, 8.4 kΩ) follows the same source through 1 Ω of its own, on the filter's inner node `mid`. Without that path, C1's charging current through R1 and the 100 Ω would offset tune after every step of the sweep and let it drift with the filter's 235 ns time constant. Every sweep point also reads the mean of v(tune) over its window and fails if it lies more than 2 mV from the set value (`tank.tune_error`), which also catches a hold that misses C1. The tuning bench prints the largest distance as `tune_error_mv` (section Re-centred bank), under 0.2 MHz at the bench's Kvco. The model's table run checks its shorter windows the same way against 5 mV, and read tune up to 1.5 mV low on band 8 at typical (0.3 MHz, hand run of `fit.tank_run`, folder `build/run/fit-tune-check-typical`). The offset holds through the window rather than decaying, so a small rectified current leaves tune through the 100 Ω. In the loop the pump supplies it.

The junctions are the kit's n-well to substrate diode `ddnwpsub` (ports NWell and bn, in `diodes.lib` of the `dio_tt`, `dio_ss` and `dio_ff` sections of `cornerDIO.lib`), one instance a well at the well's drawn width and length (`spice/wells.spice`, NWell 31/0 of the GDS that `make layout` writes). Its capacitance has an area term (0.070 fF/µm², grading 0.387, 0.336 V), a perimeter term (0.471 fF/µm, grading 0.284, 0.637 V) and a corner term of about 5.6 fF an instance at zero bias, and the kit gives it no process or temperature corner. At 1.0 V of reverse bias the five wells of a side measure 62.0 fF in an AC run at 5 GHz and 27 °C, 20.7 fF of it in the base varactor's well. Every well is an instance of its own because of the corner term. One instance of the summed area and perimeter would hold about 16 fF less a side. The varactors' gates could be put on the tank instead, which takes the wells off it. That turns every varactor around and was not tried.

| Well, each side | Drawn (µm) | Area (µm²) | Perimeter (µm) |
|---|---|---|---|
| base varactor | 12.50 × 6.21 | 77.62 | 37.42 |
| bit 0 | 2.82 × 3.96 | 11.17 | 13.56 |
| bit 1 | 2.82 × 4.46 | 12.58 | 14.56 |
| bit 2 | 2.82 × 5.46 | 15.40 | 16.56 |
| bit 3 | 3.70 × 5.46 | 20.20 | 18.32 |
| all five | | 136.97 | 100.42 |

Both changes lower the range, the top more than the bottom. The table gives the ends of the range on the extracted bank of 6.9 µm fixed capacitor and 5.19 µm units, from the tank sweep of codes 0 and 15 at the bench's tunes, run by hand at each corner (`tank.sweep`, folders `build/run/ends-base-CORNER` and `build/run/ends-filter-typical`). The 100 Ω column is the tuning bench at commit e8362a8 (folders `build/run/tuning-before-CORNER`). At typical the filter alone takes 0.50% off the top and 0.11% off the bottom, and the wells 1.42% and 1.16% more.

| Corner | End | 100 Ω (GHz) | Filter on tune (GHz) | Filter and wells (GHz) | Change |
|---|---|---|---|---|---|
| typical | top, code 0 at 0.9 V | 5.2877 | 5.2614 | 5.1868 | −1.91% |
| typical | bottom, code 15 at 0.3 V | 4.7710 | 4.7657 | 4.7102 | −1.27% |
| slow | top | 5.4016 | | 5.3117 | −1.66% |
| slow | bottom | 4.8097 | | 4.7608 | −1.02% |
| fast | top | 5.1545 | | 5.0456 | −2.11% |
| fast | bottom | 4.7066 | | 4.6401 | −1.41% |

### Divider points in half periods

The tuning bench reads the divider in half periods of fb. Each stage of the chain after cmldiv is a divide-by-2 TSPC cell that toggles on its input's rising edge, so each half period of fb is one whole period of the stage ahead, 16 oscillator cycles. A point divides right when it holds at least two half periods, its edges alternate rise and fall, and each half counts 16 cycles (`measure.half_periods`, `tank.divider_halves`). A divider that slips a cycle shows a half of 15 or 17, or two edges of one sense in a row. Three edges are enough, 10.2 ns at the bottom of the range (4.707 GHz, fast), so `tank.DIVIDE_POINT` is 10.5 ns. A window that holds two whole periods at any phase would need three periods, 20.4 ns at fast. The rise and fall delays of tspc4 differ, so a half sits a little off a whole number of cycles. The bench prints the largest offset, and a half would be misread only at 0.5 of a cycle. In the first run with half periods (`signoff sim signoff/menflat.toml tuning --corner typical`, extracted bank before the re-centring) every window held two or three half periods, and the largest offset was 0.21 of a cycle.

The frequency points (`tank.POINT`) last 1.7 ns, about 8 cycles, and give only Kvco at 0.6 V and the per-code table between the divider points. Each deck lasts 46.9 ns from its start at 5 ns (vco note, section Start in the tuning sweep). A point this short moves with the way the time steps fall against the waveform. Points of 3.4 ns moved the Kvco ratio by 0.005 between two runs of one deck, and 8-cycle points move it about twice as much, against a margin of 0.18 at the time.

### Re-centred bank (bench `tuning`)

The filter and the wells left the top of the range at fast at 5.0456 GHz, under the 5.10 GHz of range_high, with the bottom at slow at 4.7608 GHz. A 1% margin at both ends needs the top at fast at 5.15 GHz or more and the bottom at slow at 4.80 GHz or less, aimed at 5.16 and 4.79 GHz so that other cells can move the tank a little. That asks for a ratio of 1.077 between the two, against 1.060. Cutting the fixed capacitor alone cannot give it, because it moves the top at fast only about 1.12 times as far as the bottom at slow. The switched units therefore grew from 5.19 to 5.7 µm square (40 to 50 fF), which widens the span from code 0 to code 15 at tune 0.6 V from 407 to 491 MHz at typical (a ratio of 1.084 to 1.103). An open unit keeps only part of its capacitance behind the switch node's parasitics, so the closed state gains more than the open one. The fixed capacitor then fell from 6.9 to 1.6 µm square (72 to 4 fF), which centres the range (section Problems met, Re-centring).

Per code at typical on the extracted bank. Before is `signoff sim signoff/menflat.toml tuning --corner typical` at commit e8362a8 (6.9 µm fixed capacitor, 5.19 µm units, tune through 100 Ω, no wells), and after is the same bench on the present bank with the filter and the wells (folders `build/run/tuning-before-typical` and `build/run/tuning-after-typical`). Kvco is the bench's slope at 0.6 V, and the overlap is the one with the next code.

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

The steps at tune 0.6 V grew from 19.5 to 39.5 MHz to 23.5 to 47.8 MHz, the largest where bit 2 takes over from bits 0 and 1 (code 3 to 4), and the smallest overlap fell from 75.5 to 65.1 MHz. Kvco fell by about 6%, mostly because the wells add capacitance that does not tune, and it still rises slightly from code 0 to code 15. The three corners of `signoff sim signoff/menflat.toml tuning --corner CORNER` on the re-centred extracted bank (folders `build/run/tuning-after-CORNER`) are below. The bottom of the range lies 1.40% below range_low's 4.85 GHz at slow, and the top 1.22% above range_high's 5.10 GHz at fast, with 8 and 2 MHz beyond the aims of 4.79 and 5.16 GHz.

| Corner | fmin (GHz) | fmax (GHz) | Overlap (MHz) | Kvco at 0.6 V (MHz/V) | Kvco ratio | Divider errors | tune_error_mv |
|---|---|---|---|---|---|---|---|
| typical | 4.7278 | 5.3291 | 65.067 | 199.8 to 213.9 | 1.0705 | 0 | 0.604 |
| slow | 4.7822 | 5.4840 | 66.966 | 227.2 to 248.4 | 1.0933 | 0 | 0.820 |
| fast | 4.6531 | 5.1622 | 60.579 | 173.8 to 181.1 | 1.0418 | 0 | 0.491 |

In the loop, `signoff sim signoff/menflat.toml loop --corner typical` on the re-centred bank (folder `build/run/loop-after-typical`) found the whole top's start runs 0.044% (156.25 MHz, band 8 at 0.691 V) and 0.039% (155.52 MHz, band 8 at 0.578 V) below the tank deck at the preset tune, against 0.42 to 0.44% when the tank decks drove tune through 100 Ω alone (loop note, section Failures met). The start runs put the lock tune at 0.7013 and 0.5881 V, 10 mV above the presets and within 0.001% of the target. The bench printed lock_error_pct 7.852 (whole run, cycles 64 to 80, limit 10), count_error 0, correction_sign 1, power_mw 13.22, model_error_pct 3.718 (156.25 MHz, and 1.618 at 155.52 MHz) and twin_drift_ps 2.554. The loop note's whole run on the old bank read 2.89% at band 8 and 0.600 V. This one starts at 0.691 V, and the cause of its slower settling was not traced.

The model bench (`signoff sim signoff/menflat.toml model --corner typical`, folder `build/run/model-after-typical`) locks 155.52 MHz on band 8 at tune 0.581 V, 7 mV from the whole top's 0.5881 V, and 156.25 MHz on band 7 at 0.476 V with Kvco 187.5 MHz/V. It printed rj_ps 0.5573 and dj_ps 1.319. The table compares the model bench and the bench `spur` at typical with the same benches at commit e8362a8 (folders `build/run/BENCH-before-typical` and `build/run/BENCH-after-typical`). The loop, the model and the bench `spur` have not been run at slow and fast on the re-centred bank.

| Bench | Figure | e8362a8 | Re-centred |
|---|---|---|---|
| model | bw_min_mhz, bw_max_mhz | 5.106, 5.390 | 4.472, 4.934 |
| model | peaking_db | 1.300 | 1.416 |
| spur | lock tune (V) | 0.5994 | 0.6882 |
| spur | ref_spur_dbc (limit −45) | −89.13 | −81.64 |
| spur | ripple_fref_uv | 50.5 | 123.3 |

### The drawn bank in the tank (bench `bank`)

The bench `bank` of `signoff/bank.toml` (`python3 -m menflat.bank`) gives the row on the drawn bank alone. It places the extracted bank in the 1.0 nH tank of `spice/coil.spice`, with the oscillator core and the divider input as fixed capacitors a side, and drives the two tank nodes with antiphase sines around vreg (1.0 V) at the corner's swing, through 1 Ω a side. The band inputs sit at vdd or ground through 1 kΩ, and tune comes through 100 Ω into the loop filter's cell with 0.2 pF for the pump beside it. The well junctions sit on both tank nodes. The fundamental of the differential current over the last 8 cycles of a 3.2 ns run at 4 ps steps gives the tank's susceptance a side. Each tank settles for 1.6 ns before that window, because the drive holds both tank nodes through 1 Ω, the coil's current offset decays with L/R of about 0.2 ns, and the tune node's filter has 0.14 ns. Runs of 4 ns at 2 ps steps gave `bank.kvco_ratio` 1.2234 at slow, 4 ns at 4 ps 1.2224 and 3.2 ns at 4 ps 1.2220 (`signoff sim signoff/bank.toml bank --corner slow`, sign-off time note).

The oscillation frequency of each code at tune 0.55 and 0.65 V is the zero of that susceptance, found in rounds of 32 tanks. The first round runs at a guessed frequency, and its estimate is the resonance of an LC with the coil's 0.5 nH a side and the measured susceptance. Every later round runs at the estimate of the round before, and its estimate is the secant's zero through the last two runs. The rounds stop as soon as no frequency moves by 2 MHz or more from one round's estimate to the next and the Kvco ratio moves by less than 0.005. The secant converges faster than linearly, so the last estimate is nearer the zero than the last move. If the estimates have not settled after four rounds, the bench fails. Kvco at 0.6 V is the slope between the two tunes, and `bank.kvco_ratio` is its largest over its smallest value across the 16 codes. Every code must have a positive Kvco. signoff runs the corners of a command bench side by side, and each corner of this bench runs two ngspice processes, so `signoff run` must be started with `-j 1` on this machine to stay within two processes.

The fixed elements come from the schematics at the corner's swing and 5.0 GHz, run by `python3 -m menflat.bank --fixture --corner CORNER` into `build/run/bank-fixture-CORNER`. The swing is the middle of the range of single-ended peaks over the 16 codes in the vco note (section Start-up, swing and filter). The core's negative conductance does not move the zero of the susceptance, so only its capacitance enters the tank.

| Corner | Swing a side (V) | Core, C a side (fF) | Core, G a side (mS) | Divider with its buffer, C a side (fF) |
|---|---|---|---|---|
| typical | 0.44 | 1156 | −6.48 | 13.7 |
| slow | 0.41 | 1075 | −7.03 | 13.7 |
| fast | 0.46 | 1254 | −6.08 | 14.0 |

The re-centred bank with the filter and the wells, `signoff sim signoff/bank.toml bank --corner CORNER` (folders `build/run/bank-after-CORNER`):

| Corner | Rounds | `bank.kvco_ratio` (limit 1.25) | Kvco at 0.6 V (MHz/V) | Frequency, code 15 at 0.55 V to code 0 at 0.65 V (GHz) |
|---|---|---|---|---|
| typical | 2 | 1.1618 | 247.8 to 287.9 | 4.7728 to 5.4028 |
| slow | 3 | 1.2234 | 242.5 to 296.6 | 4.7806 to 5.5083 |
| fast | 2 | 1.0989 | 250.5 to 275.2 | 4.7426 to 5.2725 |

The wider switched range spreads the bench's frequencies over a ratio of 1.132 at typical, against 1.102 before the re-centring. A driven tank's Kvco goes roughly as f³ at a fixed tuned capacitance, and 1.132³ over 1.102³ is 1.084, close to the ratio's rise from 1.074 to 1.162, so Kvco now falls more from code 0 to code 15 in this bench. The oscillator's own Kvco, where the swing grows on the low codes, still rises slightly from code 0 to code 15 (section Re-centred bank), so larger bit varactors would flatten this bench at the cost of the tuning row. They were left as they are, which leaves this row 0.027 under its limit at slow. Bit units of 0.6 µm (1.2 times the present ones) were drawn and passed DRC and LVS in a copy of the layout but were not simulated. Note that a driven tank holds the swing and the core's capacitance fixed while tune moves. In the oscillator both can change with tune, which is the likely reason that this bench's Kvco (247.8 to 287.9 MHz/V at typical) is higher than the tuning bench's (199.8 to 213.9 MHz/V). The bench serves the row, which compares codes, and not the loop gain.

## Problems met

### Circuit

The figures of this list come from scratch schematic runs made while sizing, which were not kept.

- Without park resistors, with weak 0.15 µm pull-downs holding the open switches, pushing from vreg was −205 MHz/V on code 0 and −20 MHz/V on code 15 at typical, because the rectified level on the open switch nodes followed the swing. Parking the idle varactors at vss instead of vreg left −193 MHz/V, while park resistors of 14 kΩ a unit brought code 0 to −15 MHz/V (7 kΩ gave the same, so 14 kΩ was kept for its lower loss).
- With the old park resistors removed, the swing rose on the low codes, and the first sizing (21 µm base varactor, 0.9 µm bit units) gave Kvco at 0.6 V of only 125 to 169 MHz/V at typical, rising by 1.35 times from code 0 to code 15 and by 1.3 times towards 0.8 V. The base varactor was raised to 33 µm and the bit units cut to 0.5 µm, which gives a ratio of 1.02 to 1.04 at the three corners.
- Bit varactors of 0.25 µm length (twice as wide) were tried on codes 8 and 15 at slow to move their edge. Kvco at 0.45 V stayed at 0.78 of its 0.6 V value on code 15, so the length stayed at 0.5 µm.
- Kvco linearity at the low end of tune stays open, because the C-V edge of sg13_lv_pmos is narrow and the swing of the high codes (0.38 V at slow) does not widen it enough, so the slope at 0.45 V falls to 0.78 of its 0.6 V value. Varactor slices with edges at other tune voltages would widen the curve, but every varactor here sees the same tune − vreg.

### Layout

Each of these was found by `signoff run signoff/bank.toml --only drawn` on the layout of the time.

- With the gate contact at the top only, every MOS from the kit's Magic generator failed pSD.i (PMOS) or pSD.j (NMOS), because the implant ends 0.22 µm past the gate on the side without a contact. Every device now has contacts at both ends of its gates, and a lone bottom contact gets a small Metal1 pad for M1.d.
- The generator's vias on the source and drain stripes came within 0.15 µm of the gate's Metal2 pads (M2.b), and its gate pads were under the Metal2 minimum area (M2.d). The stripes are now drawn without vias, the script puts one via a stripe where its bar runs, and the gate is taken up inside the ring (set_y_to_guard 0.9) to its own Metal2 and Metal3 pads.
- In the first layout the sa and sb buses were 0.9 µm apart and ran the whole column, and their coupling (18.5 fF from sa0 to sa1) made a bit's step depend on its neighbours, with steps of 19 to 48 MHz at tune 0.6 V (bench `bank` at typical, folder `build/run/signoff-bank-first`). The buses are now 1.8 µm apart and each starts at its bit's first row, which cut the coupling from sa0 to sa1 to 4.8 fF.
- The switches were first drawn without rings, which broke LU.b (no substrate tie within 20 µm on the axis). They now have rings, tied to a vss bus.
- The fixed capacitor's plates were open in LVS, because the TopMetal1 straps stopped 2.9 µm short of its bar. The straps now run up to it.
- The unit capacitors' Metal5 tabs ended short of their bus vias (M5.c1, M5.d), because each tab was drawn towards the wrong side of its bus.
- The schematic's estimated wiring (CW1 and CW2, cparasitic) cannot be drawn and failed LVS. It was removed, since the extracted netlist carries the wiring.
- When the unit switch was first drawn in 4 µm fingers, its gate pad rose above the end of the band buses, and the first switch of each bit lost its gate in LVS. Each band bus now ends 0.7 µm above the gate pad of its first switch.
- At a row pitch of 7.0 µm the Activ of neighbouring switch rings was 0.16 µm apart and failed Act.b (0.21 µm), because the ring's Activ reaches 0.15 µm past the generator's bounding box. The rows were drawn 7.1 µm apart, and 7.2 µm since the units grew.

### Re-centring

- With the filter and the wells on tune and on the tank, the old bank put the top of the range at fast at 5.0456 GHz, under range_high's 5.10 GHz (section Tank decks with the loop filter and the well junctions). The switched range was widened and the fixed capacitor cut (section Re-centred bank).
- A first step to 5.6 µm units and a 3.4 µm fixed capacitor gave the top at fast at 5.1380 GHz and the bottom at slow at 4.7784 GHz (codes 0 and 15 only, folders `build/run/ends-v1-CORNER`), too narrow a span for both aims. The 5.7 µm units and 1.6 µm fixed capacitor gave 5.1625 and 4.7824 GHz in the same runs (`build/run/ends-v2-CORNER`, rows still 7.1 µm apart).
- At 5.7 µm the units' Metal5 bottom plates in neighbouring rows were 0.20 µm apart and failed M5.b (0.21 µm, 28 places, `signoff run signoff/bank.toml --only drc,lvs`). The rows are now 7.2 µm apart.
- A 1.2 µm fixed capacitor, tried in a copy of the layout, left no room for TopVia1 over the MIM (MIM.h) and lost its top plate in LVS, so 1.6 µm stays.
- The tuning bench stopped on `unknown subckt: xlpf tune vreg lpf`, because its cell list in `signoff/menflat.toml` held neither `lpf` nor `cp`. Both are listed now.
- `signoff sim` refuses a second run of one bench while another uses its folder (`another run is using build/signoff/menflat.sim.tuning`). The slow and fast runs were given their own `--out` folders.

### Benches

- With the extracted bank in the tank deck, trap stopped on a time step too small at 52.6 ns, where tune steps from 0.65 to 0.8 V, because the bank couples the tune and band sources to each other and to the tank. Tune and each band input are now fed through 100 Ω, and trap stays because Gear read the frequency 17 to 40 MHz lower at the same 4 ps step.
- The model's tank fit at fast stopped on "Timestep too small, trouble with node vband3#branch" at 34 ns, because its deck still drove the band inputs straight from their PWL sources. Its band inputs, and tune and the band inputs of the pushing deck, now go through 100 Ω, and the pushing deck has rshunt.
- The extracted wiring moved the bands down, code 0 from 5.298 to 5.170 GHz at tune 0.6 V at typical (scratch copy of `signoff/menflat.toml`, first layout). The fixed capacitor was cut to re-centre them, and again later (section Re-centred bank).
- The extracted bank slowed every tank deck. The time-outs in `signoff/menflat.toml` were raised to 120 minutes (model), 100 (tuning) and 150 (loop), and the model's tank fit runs two ngspice processes, as the tuning bench does.
- In the bank bench a round of 32 tanks took about 4 minutes a half on a loaded machine. The run was cut to 4 ns with 2 ps steps (about 100 a cycle), and the rounds after the first start from the LC estimate, which lands within 1 MHz of the answer.
- At fast the bank bench stopped with "too few samples for a phasor", because the window of 8 cycles began 1.6 ps before the first stored time point. The phasor now interpolates both ends of its window.
- The bank bench gave no value at any corner in the first clean-clone run with the shared core slots (commit 0d96101), because it waited for slots behind the menflat benches and passed its 20-minute time-out. It has the lowest level in the slots, so its time-out is 100 minutes.
- In the clean-clone run of the commit that drew the bank, the tuning bench counted divider errors at every corner, each as a feedback period of 33 oscillator cycles among periods of 32, although every period held 32.01 cycles. The count of zero crossings between fb edges went wrong where a crossing sat within a few ps of an fb edge while the divider's delay drifted by about 3 ps a period, so `measure.divide_ratios` now rounds the oscillator's phase, interpolated between its edges, at the fb edges, with a unit test on that drift. It takes only the fb edges inside the oscillator's edges, because no phase can be read after the last stored one.
