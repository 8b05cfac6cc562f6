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
| Base varactor | MV1, MV2, sg13_lv_pmos | 17 µm / 0.5 µm | sets Kvco of code 0 near 200 MHz/V |
| Fixed capacitor | CF1, cap_cmim between outp and outn | 17.49 µm square, 460 fF | puts code 0 at 5.28 GHz with tune at 0.6 V |
| Switched MIM | CSnA, CSnB | 5.19 µm square a unit (40 fF) | about 45 MHz a step |
| Series switch | MSn, sg13_lv_nmos | 12 µm a unit | 55 Ω a unit, Q about 14 at 5 GHz |
| Pull-downs | MDnA, MDnB | 0.5 µm | hold the switch sources at vss while the bit is set |
| Park resistors | RUnA, RUnB, rppd | 0.5 µm × 6.7 µm a unit, about 3.5 kΩ | park the open switch at vss and load the tank (see below) |
| Bit varactors | MVnA, MVnB | 0.75 µm / 0.5 µm a unit | make dC/dV grow as C^1.5 |
| Tune gate | MTnN, MTnP | 1 µm | pass tune to the varactor gates while the bit is set |
| Park switch | MPn, sg13_lv_pmos | 1 µm | hold the varactor gates at vreg while the bit is clear |
| Inverter | MInP, MInN | 1 µm, 0.5 µm | complement for the tune gate |
| Wire estimate | CW1, CW2, cparasitic | 20 fF a side | bank wiring and n-well, until the bank is drawn |

Every varactor is a PMOS with its source, drain and n-well tied to a tank node and its gate on tune (base) or on its bit's gate node. The gate node sees tune when the bit is set and vreg when it is parked. This is the reverse of the orientation with the tied node on tune. The reason is the C-V curve of sg13_lv_pmos at 5 GHz, taken in a scratch AC sweep and averaged over a 0.35 V swing. It has an inversion edge at a gate-to-well voltage of about −0.35 V and an accumulation edge near +0.85 V, and it is flat in between. With the tied node on tune and the gate on the tank, the bias is 1.0 V − tune, so tune 0.3 to 0.9 V lands on the flat foot of the accumulation edge. There, the slope at tune 0.8 V is only about 0.45 of the slope at 0.6 V, and most of the tuning lies below 0.3 V. With the gate on tune, the bias is tune − vreg, and the inversion edge is centred near tune 0.6 to 0.65 V. Both biases are referred to vreg, so the loop filter (returned to vreg) holds the varactors still when vreg moves. A parked varactor sits at 0 V bias, in depletion.

Under the oscillation swing a varactor's large-signal slope falls as the swing grows, roughly as swing^−0.75 in these runs. The swing of an NMOS-only pair falls with frequency, because the coil's parallel resistance falls as f². In the first cut, code 0 swung 0.53 V and code 15 0.35 V, and this alone made Kvco rise from code 0 to code 15 by more than C^1.5 asks for. The park resistors fix this. While a bit is open, its resistor loads the tank through the open MIM. The loss grows with the number of open bits, so it is largest at the high bands, where the coil is best. The swing is now 0.34 to 0.36 V over all 16 codes at typical, and the bit varactors can follow the C^1.5 rule as planned.

The tune net sees only the varactor gates and the leakage of the off gates. At tune 0.6 V the gates add about 130 fF at code 0 and 215 fF at code 15, returned through the tank and the coil to vreg. This is an estimate from the C-V sweep of sg13_lv_pmos, and the filter's 1.4 pF shunt capacitor has to include it.

## Results

All figures come from schematic runs (`bench/blocks/vco_tuning.spice`, with `vco`, `bank`, the coil and 30 fF a side for the divider input), at 4 ps steps with trap integration. Each point counts 15 cycles after 4 ns of start-up. Kvco at a tune voltage is the slope over ±50 mV around it. The run folders are `build/run/vco_tuning-CORNER-a` (codes 0 to 7) and `build/run/vco_tuning-CORNER-b` (codes 8 to 15). The two halves ran in parallel with the corner header and the two netlists only, because the other leaves were not all present yet. Later the whole bench ran at each corner through `python3 -m menflat.run` (`build/run/vco_tuning-typical`, `-slow` and `-fast`) and gave identical figures.

| Corner | Range, tune 0.3 to 0.9 V (GHz) | Band step at 0.6 V (MHz) | Smallest overlap (MHz) | Kvco at 0.6 V (MHz/V) | Kvco ratio | Smallest Kvco(0.45 or 0.8) / Kvco(0.6) |
|---|---|---|---|---|---|---|
| typical | 4.606 to 5.338 | 35 to 48 | 55 | 198 to 205 | 1.03 | 0.78 |
| slow | 4.487 to 5.222 | 35 to 49 | 43 | 188 to 210 | 1.12 | 0.73 |
| fast | 4.697 to 5.424 | 35 to 46 | 59 | 200 to 208 | 1.04 | 0.72 |

The span from 4.85 to 5.10 GHz is reached at every corner with margin at both ends. Each band tunes 93 to 109 MHz over tune 0.3 to 0.9 V, which is less than the 120 MHz of the plan because the slope is S-shaped around 0.6 V. Adjacent bands still overlap by at least 43 MHz.

The two crossings were run on codes 0 and 15 only (`build/run/vco_tuning-slow-cold`, slow process at −40 °C, and `build/run/vco_tuning-fast-hot`, fast process at 125 °C and 1.14 V). They keep the range but move the varactor's inversion edge with the threshold voltage.

| Crossing | Range (GHz) | Kvco at 0.6 V, code 0 and code 15 (MHz/V) | Ratio of the two | Kvco(0.45) / Kvco(0.6) | Kvco(0.8) / Kvco(0.6) |
|---|---|---|---|---|---|
| slow, −40 °C | 4.488 to 5.238 | 224, 189 | 1.19 | 0.84, 1.31 | 0.65, 0.59 |
| fast, 125 °C, 1.14 V | 4.699 to 5.390 | 156, 190 | 1.22 | 0.45, 0.58 | 1.38, 1.01 |

## Problems met

The figures for the first three items come from scratch schematic runs made while sizing, which were not kept.

- In the first cut, Kvco climbed from 234 MHz/V at code 0 to 345 MHz/V at code 15, and code 0 reached 1.49 V at the drain. The cause was the swing, which fell from 0.53 to 0.35 V over the codes (see above). The open-bit loss now evens the swing, and the peak drain voltage is at most 1.41 V (fast).
- The open-bit loss was first set by the on-resistance of a PMOS pull-up to vreg. That resistance spreads by ±27% over the corners, and the Kvco ratio came out at 1.16 at slow and 1.10 at fast. An rppd resistor (±10%) now sets the loss.
- With the open switches parked at vreg, their drain junctions to the substrate followed vreg. That gave 52 MHz/V of pushing at code 0 at typical, falling to −5 MHz/V at code 15. The resistors now park the open switches at vss, and code 0 pushes 22.5 MHz/V (`build/run/vco_pushing-typical`). The rest of the pushing is in the oscillator core (see `doc/notes/vco.md`). The price is a slightly larger Kvco ratio at slow (1.12 against 1.09).
- Kvco at 0.45 V falls to 0.72 to 0.78 of its 0.6 V value on the high bands, and at slow Kvco at 0.8 V falls to 0.75 on the low bands. This misses the 0.85 design target. The inversion edge is only about 0.2 V wide, and a 0.29 V swing (slow) or 0.35 V swing (typical) does not widen it enough. The edge also sits slightly above 0.6 V on the high bands, where the swing does not fall with frequency. A larger swing would help, and it needs more tail current than 3 mA.
- Hot or cold, the edge moves by about 0.1 V in tune. At the fast-hot crossing, Kvco at 0.45 V drops to 0.45 of its 0.6 V value on code 0. The threshold of sg13_lv_pmos sets the edge, so any inversion-mode varactor will do this. The loop sees it as a Kvco change over the lock window and as a larger spread between bands (1.22 at fast-hot on codes 0 and 15). This is not fixed.

## Tuning per code

All from the schematic runs `build/run/vco_tuning-CORNER-a` and `-b` named above.

### Typical

| Code | f at 0.3 V (GHz) | f at 0.6 V (GHz) | f at 0.9 V (GHz) | Kvco at 0.6 V (MHz/V) | Kvco(0.45) / Kvco(0.6) | Kvco(0.8) / Kvco(0.6) |
|---|---|---|---|---|---|---|
| 0 | 5.235 | 5.279 | 5.338 | 198 | 0.78 | 1.00 |
| 1 | 5.187 | 5.232 | 5.290 | 200 | 0.79 | 0.97 |
| 2 | 5.138 | 5.184 | 5.242 | 201 | 0.81 | 0.95 |
| 3 | 5.093 | 5.139 | 5.196 | 203 | 0.81 | 0.93 |
| 4 | 5.044 | 5.092 | 5.149 | 203 | 0.85 | 0.92 |
| 5 | 5.001 | 5.049 | 5.105 | 204 | 0.85 | 0.90 |
| 6 | 4.957 | 5.006 | 5.061 | 204 | 0.87 | 0.89 |
| 7 | 4.915 | 4.964 | 5.020 | 205 | 0.87 | 0.88 |
| 8 | 4.870 | 4.921 | 4.975 | 202 | 0.92 | 0.88 |
| 9 | 4.830 | 4.881 | 4.935 | 203 | 0.92 | 0.87 |
| 10 | 4.791 | 4.842 | 4.895 | 202 | 0.93 | 0.86 |
| 11 | 4.753 | 4.804 | 4.857 | 203 | 0.93 | 0.85 |
| 12 | 4.714 | 4.765 | 4.818 | 200 | 0.95 | 0.85 |
| 13 | 4.677 | 4.729 | 4.782 | 201 | 0.95 | 0.84 |
| 14 | 4.641 | 4.693 | 4.745 | 200 | 0.96 | 0.84 |
| 15 | 4.606 | 4.658 | 4.710 | 200 | 0.96 | 0.83 |

### Slow

| Code | f at 0.3 V (GHz) | f at 0.6 V (GHz) | f at 0.9 V (GHz) | Kvco at 0.6 V (MHz/V) | Kvco(0.45) / Kvco(0.6) | Kvco(0.8) / Kvco(0.6) |
|---|---|---|---|---|---|---|
| 0 | 5.130 | 5.169 | 5.222 | 188 | 0.73 | 0.94 |
| 1 | 5.080 | 5.120 | 5.173 | 190 | 0.73 | 0.92 |
| 2 | 5.030 | 5.070 | 5.123 | 193 | 0.73 | 0.89 |
| 3 | 4.982 | 5.023 | 5.076 | 195 | 0.73 | 0.88 |
| 4 | 4.933 | 4.975 | 5.028 | 197 | 0.75 | 0.85 |
| 5 | 4.888 | 4.931 | 4.983 | 199 | 0.75 | 0.84 |
| 6 | 4.843 | 4.886 | 4.939 | 201 | 0.75 | 0.83 |
| 7 | 4.801 | 4.844 | 4.896 | 203 | 0.75 | 0.82 |
| 8 | 4.756 | 4.799 | 4.851 | 203 | 0.76 | 0.80 |
| 9 | 4.715 | 4.759 | 4.811 | 205 | 0.76 | 0.79 |
| 10 | 4.674 | 4.719 | 4.771 | 206 | 0.76 | 0.78 |
| 11 | 4.636 | 4.680 | 4.732 | 207 | 0.76 | 0.78 |
| 12 | 4.596 | 4.641 | 4.693 | 208 | 0.76 | 0.77 |
| 13 | 4.559 | 4.604 | 4.656 | 209 | 0.76 | 0.76 |
| 14 | 4.522 | 4.567 | 4.619 | 209 | 0.76 | 0.76 |
| 15 | 4.487 | 4.532 | 4.584 | 210 | 0.76 | 0.75 |

### Fast

| Code | f at 0.3 V (GHz) | f at 0.6 V (GHz) | f at 0.9 V (GHz) | Kvco at 0.6 V (MHz/V) | Kvco(0.45) / Kvco(0.6) | Kvco(0.8) / Kvco(0.6) |
|---|---|---|---|---|---|---|
| 0 | 5.318 | 5.360 | 5.424 | 200 | 0.72 | 1.10 |
| 1 | 5.272 | 5.315 | 5.378 | 202 | 0.73 | 1.07 |
| 2 | 5.224 | 5.268 | 5.331 | 204 | 0.75 | 1.04 |
| 3 | 5.180 | 5.224 | 5.287 | 206 | 0.75 | 1.02 |
| 4 | 5.132 | 5.178 | 5.240 | 206 | 0.79 | 1.00 |
| 5 | 5.090 | 5.136 | 5.197 | 207 | 0.80 | 0.98 |
| 6 | 5.046 | 5.094 | 5.154 | 208 | 0.81 | 0.97 |
| 7 | 5.005 | 5.053 | 5.113 | 208 | 0.82 | 0.96 |
| 8 | 4.960 | 5.009 | 5.068 | 206 | 0.87 | 0.96 |
| 9 | 4.921 | 4.971 | 5.029 | 206 | 0.87 | 0.95 |
| 10 | 4.881 | 4.932 | 4.990 | 206 | 0.88 | 0.93 |
| 11 | 4.844 | 4.894 | 4.952 | 206 | 0.88 | 0.93 |
| 12 | 4.804 | 4.856 | 4.912 | 203 | 0.91 | 0.92 |
| 13 | 4.768 | 4.820 | 4.876 | 203 | 0.91 | 0.91 |
| 14 | 4.732 | 4.783 | 4.839 | 202 | 0.92 | 0.91 |
| 15 | 4.697 | 4.749 | 4.804 | 201 | 0.92 | 0.90 |
