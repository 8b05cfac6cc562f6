# vco

The oscillator core is an NMOS cross-coupled pair on an NMOS tail. The coil (`spice/coil.spice`, 1.0 nH differential) sits outside the cell with its centre tap on vreg, so both drains rest at 1.0 V. The tail mirrors the 50 µA that the bias cell sources into `ibias` up to about 4.25 mA (88 units against the diode's one). Both mirror devices carry a source resistor of the same unit, and the mirror's gate is filtered by two RC sections. The resistors cut the tail's transconductance for noise on its gate by about a third, and the second section cuts the noise of the diode, the first resistor and the bias cell by a further 20 dB a decade above its corner. What is left below about 1 MHz still sets the tail current's noise and, through the frequency's sensitivity to the tail current, the oscillator's slow phase noise (oscillator noise note, section Lowering the slow path). The same filter sets how fast the tail current comes up after the bias cell starts, to 90% in 7.2 µs at typical (`vco_tail_start`). The tank capacitance and all tuning are in `bank` (see `doc/notes/bank.md`).

The swing is set by the tail current and the pair's own limiting, and the bank adds no loss to shape it. At 4.3 mA the pair runs near the edge of voltage limiting, so the swing stays within 0.38 to 0.49 V over every corner, crossing and band while the start-up margin stays above 3.6.

| Port | Direction | Use |
|---|---|---|
| outp, outn | out | tank nodes, to the coil ends, `bank` and the divider input |
| ibias | in | 50 µA from bias into a diode-connected NMOS |
| vss | inout | ground |

| Device | Size | Reason |
|---|---|---|
| M1, M2 pair | 448 µm / 0.13 µm, 112 fingers | a start-up margin of 3 at slow on the least tail current; a wider pair adds capacitance faster than gm |
| M3 tail | 4 µm / 1 µm, 2 fingers, m=88 | 4.25 mA from the diode's 50 µA. Two units over 86 keep the mean tail current in oscillation, and with it the swing, where it was before R3 and R4 (`vco_startup` at typical) |
| M4 diode | 4 µm / 1 µm, 2 fingers | takes ibias |
| R3, R4 | rppd 1 µm × 6 µm, m=88 under the tail and m=1 under the diode | about 18 Ω under the tail, 78 mV at typical. They cut the tail's transconductance for noise on its gate to about 0.65 of the device's own. In oscillation the tail device keeps at least 0.46 V across it (code 15, typical and slow), against a saturation voltage of 0.33 V at slow |
| R1 | rppd 0.5 µm × 40 µm, about 21 kΩ | first filter section |
| MC1 | sg13_lv_nmos 10 µm × 10 µm, m=18, gate on the filter's middle node | 1800 µm² of gate for the first section. Its channel noise is filtered by the second section |
| R2 | rppd 0.5 µm × 150 µm, about 78 kΩ | second filter section. Its noise reaches the tail's gate through one pole only, so its length and MC2's area were chosen together |
| MC2 | sg13_lv_nmos 10 µm × 3 µm, m=60, gate on the tail's gate | 1800 µm² of gate. The 3 µm length keeps the channel resistance, whose noise sits directly on the tail's gate, low |
| C2, C3 | cparasitic 10 fF a side | tank wiring in the cell |

The bias cell sees the same 50 µA load, with its output about 90 mV higher than before (0.61 V at typical), which lowers the current it delivers by under 1%. The supply current that ldo_osc delivers to the oscillator rises from about 3.2 mA to 4.3 to 4.4 mA.

## Results

All figures come from schematic runs with `vco`, `bank`, the coil and 30 fF a side for the divider input, with vreg held at 1.0 V by a source. The benches are listed below, each run by `python3 -m menflat.run --corner CORNER bench/blocks/FILE.spice`, with its folder `build/run/FILE-CORNER`.

| Bench | What it runs |
|---|---|
| `vco_startup` | for every code at tune 0.6 V: the operating point and an AC run for the start-up margin, a transient for the swing and the highest voltages, then an AC run of the mirror-gate filter |
| `vco_tail_start` | the cell alone with both drains held at 1.0 V and 50 µA stepped into `ibias` at 50 ns: the time from the step to 50, 90 and 99% of the settled tail current |
| `vco_tuning` | frequency and swing for every code at 11 tune points |
| `vco_pushing` | frequency and swing for every code at vreg 0.95 and 1.05 V, tune held 0.4 V below vreg as the filter holds it |
| `vco_temperature` | Kvco at tune 0.45, 0.6 and 0.8 V for every code at −40, 27 and 125 °C, typical process |

These benches now set tune through 100 Ω into the loop filter, with the pump's `en` low, and hold the varactors' well junctions on the tank, as every tank deck does (bank note, section Tank decks with the loop filter and the well junctions). The tables of this note were run before that change, with tune straight from a source and no junctions, and were not run again.

The start-up margin is the pair's negative conductance, (gm − gds)/2, over the loss conductance of the whole tank. The loss is read from an AC run of the oscillator at its balanced operating point, where the differential susceptance crosses zero. The swing is half the peak-to-peak voltage of outp over the last 3.6 ns of a 7.6 ns run. The ranges run over the 16 codes.

### Start-up, swing and filter (`vco_startup`)

| Corner | Tail at the operating point (mA) | Start-up margin | Swing, single-ended peak (V) | Highest drain voltage (V) | Highest drain to tail (V) | Supply current from vreg (mA) | Filter corner (kHz) |
|---|---|---|---|---|---|---|---|
| typical | 4.22 | 4.57 to 5.43 | 0.423 to 0.459 | 1.444 | 0.927 | 4.31 to 4.36 | 62 |
| slow | 4.18 | 3.62 to 4.58 | 0.380 to 0.432 | 1.414 | 0.879 | 4.26 to 4.31 | 57 |
| fast | 4.26 | 5.42 to 6.10 | 0.455 to 0.473 | 1.465 | 0.955 | 4.36 to 4.39 | 66 |
| slow_cold | 4.08 | 4.56 to 5.62 | 0.408 to 0.468 | 1.431 | 0.946 | 4.24 to 4.32 | 57 |
| fast_hot_low | 4.24 | 4.36 to 5.03 | 0.401 to 0.417 | 1.419 | 0.845 | 4.28 to 4.29 | 63 |
| slow_passives_fast | 4.19 | 4.69 to 5.49 | 0.456 to 0.484 | 1.488 | 0.978 | 4.26 to 4.28 | 70 |
| fast_passives_slow | 4.25 | 4.21 to 5.09 | 0.387 to 0.423 | 1.390 | 0.856 | 4.35 to 4.44 | 54 |

The smallest margin is on code 15 at every corner, because the coil's loss rises as the frequency falls. The smallest swing is 0.380 V, also on code 15 at slow, against a floor of 0.35 V that leaves the CML divider 1.5 times its 0.23 V design input. The kit's models give 1.6 V as the limit on every terminal pair of an lv device (VGS_MAX to VSB_MAX). The highest voltage in the cell is a drain to the substrate, tabled above, and the gate to drain of the pair is twice the swing, under 1.0 V. The tuning bench on the schematic bank before the layout, over tune 0.3 to 0.9 V, found drain peaks up to 1.49 V at typical, 1.45 V at slow and 1.51 V at fast (code 0). The re-centred extracted bank has not been checked for them.

### Tail start (`vco_tail_start`)

The deck holds both drains at 1.0 V with no tank and steps 50 µA into `ibias` at 50 ns, so the tail current rises only as fast as the mirror's gate filter lets it. It prints the settled current (`tail_final`, at 39.9 µs), its drift over the last 10 µs, and the times from the step to 50, 90 and 99% of the settled current (`tail_start_50`, `tail_start_90`, `tail_start_99`). You run it at every corner and crossing with `make tail-start`. The figures below come from commit e0f6f04, and the single-section filter before it is compared in the oscillator noise note (section Lowering the slow path).

| Corner | Settled tail (mA) | 50% (µs) | 90% (µs) | 99% (µs) |
|---|---|---|---|---|
| typical | 4.253 | 3.06 | 7.24 | 13.00 |
| slow | 4.229 | 3.30 | 7.87 | 14.17 |
| fast | 4.273 | 2.82 | 6.67 | 11.96 |
| slow_cold | 4.192 | 3.42 | 7.90 | 14.11 |
| fast_hot_low | 4.190 | 2.66 | 6.43 | 11.55 |
| slow_passives_fast | 4.243 | 2.78 | 6.59 | 11.82 |
| fast_passives_slow | 4.244 | 3.34 | 7.96 | 14.32 |

The cold start's band search counts from about 1.2 to 5.6 µs after enable, so the tail is still below 90% of its current while the bands are compared.

### Two-section tail filter

`vco_startup` and `vco_tuning` ran by hand at typical on the schematic bank (`python3 -m menflat.run --corner typical bench/blocks/NAME.spice`), at commit 88de053 with the single section and at commit e0f6f04 with two sections and the source resistors.

| Figure | 88de053 | e0f6f04 |
|---|---|---|
| Tail at the operating point | 4.216 mA | 4.250 mA |
| Start-up margin over the 16 codes | 4.531 to 5.775 | 4.556 to 5.806 |
| Swing, single-ended peak | 0.4219 to 0.4680 V | 0.4215 to 0.4682 V |
| Highest drain voltage, and drain to tail | 1.471, 0.947 V | 1.472, 0.948 V |
| Supply current from vreg | 4.316 to 4.344 mA | 4.315 to 4.339 mA |
| Filter corner | 61.5 kHz | 64.1 kHz |
| Frequency change over 16 codes and 11 tune points (`vco_tuning`) | | −0.97 to +0.14 MHz |
| Swing and supply current change (`vco_tuning`) | | −0.10 to +0.08%, −0.15 to +0.06% |
| Kvco change at 0.6 V | | −0.20 to 0% |

`vco_startup` at slow and fast, run by hand in the same way on both netlists, gave:

| Corner | Start-up margin, 88de053 | Start-up margin, e0f6f04 | Swing, 88de053 (V) | Swing, e0f6f04 (V) | Filter corner, 88de053 and e0f6f04 (kHz) |
|---|---|---|---|---|---|
| slow | 3.567 to 4.953 | 3.590 to 4.985 | 0.3781 to 0.4445 | 0.3793 to 0.4458 | 57.0, 59.3 |
| fast | 5.383 to 6.393 | 5.389 to 6.400 | 0.4533 to 0.4790 | 0.4506 to 0.4773 | 65.9, 68.4 |

No device on the tank nodes changed, so the sign-off tuning bench was not rerun. `vco_startup` took 40 s and `vco_tuning` 7.3 minutes of CPU time each.

### Pushing (`vco_pushing`)

Pushing is df/dvreg from vreg 0.95 to 1.05 V, with tune held 0.4 V below vreg as the filter holds it (`vco_pushing`). The swing column gives how much the swing moves for each volt of vreg.

| Corner | Code 0 (MHz/V) | Code 15 (MHz/V) | Range over 16 codes (MHz/V) | Swing change (mV/V) |
|---|---|---|---|---|
| typical | -15.1 | -29.9 | -29.9 to -15.1 | 96 to 108 |
| slow | 13.0 | -0.3 | -0.3 to 13.0 | 81 to 87 |
| fast | -30.8 | -49.1 | -49.1 to -30.8 | 108 to 134 |
| fast_hot_low | 47.8 | 1.8 | 1.8 to 47.8 | 58 to 102 |

Pushing misses 20 MHz/V at typical (codes 4 to 15), fast (every code) and at the fast, hot, low-supply crossing (codes 0 to 9). Its sign follows temperature. The swing rises by about 10% for each volt of vreg, and the varactors turn that change of swing into a change of capacitance. A tuned varactor at tune − vreg = −0.4 V sits on the depletion side of its edge when cold and on the inversion side when hot, so a larger swing lowers the frequency when cold and raises it when hot.

### Start in the tuning sweep

Each tank deck of the tuning bench holds the loop filter and the disabled pump on tune and the well junctions on the tank (bank note), and starts its band code from a current kick after the operating point, and its first point is measured from `tank.START`, 5 ns. Every point's swing is split into four equal parts, and the point fails if the swing is under 0.2 V, if the last part falls below 0.8 of the first, or if it is still more than 1% above the first. At typical with the 10 ns start, the last part ranged from 0.35% below to 0.09% above the first over every point of the 16 codes.

The start check holds tune at 0.3 V for 25 ns, so that one run gives the first point of both schedules (6 to 21 ns and 10 to 25 ns), and it finds the time from which every cycle's swing stays within 1% of its mean from 10 to 25 ns. You run it with `python3 -m menflat.tuning --start-check 0,15`. The runs below were made by hand at each corner with `SIGNOFF_NETLIST` set to a copy of the netlist that signoff wrote for the tuning bench, so the bank is the extracted one and every other cell is its schematic (folders `build/run/tank-start-CORNER`). The shift is the first point's frequency after the shorter start less that after 10 ns, both read from the same run. The check ran once with `tank.START` at 5 ns and once at 6 ns, and both gave the same swings and settling times.

| Corner | Code | Differential swing, peak to peak (V) | Within 1% from (ns) | Frequency after 10 ns (GHz) | Shift after 5 ns (kHz) | Shift after 6 ns (kHz) | Cycles a feedback period after 6 ns | Cycles a feedback period after 10 ns |
|---|---|---|---|---|---|---|---|---|
| typical | 0 | 1.866 | 2.12 | 5.175945 | −2.0 | −1.9 | 32, 32 | 32 |
| typical | 15 | 1.703 | 2.52 | 4.771674 | −2.9 | −2.1 | 32 | 32 |
| slow | 0 | 1.647 | 2.28 | 5.280692 | −4.4 | −4.2 | 32 | 32 |
| slow | 15 | 1.434 | 2.52 | 4.810377 | −5.3 | −4.5 | 32 | 32 |
| fast | 0 | 2.047 | 2.16 | 5.051151 | +0.4 | +0.9 | 32, 32 | 32 |
| fast | 15 | 1.922 | 2.33 | 4.707054 | −2.0 | −0.7 | 32 | 32 |

Code 15 settles last, because its start-up margin is the smallest. The shift hardly changes between a 5 ns and a 6 ns start, so it does not come from the swing. vreg still falls by about 0.2 mV between 1 and 6 ns (code 15 at typical), which is a likely cause that was not isolated. The start was 6 ns, 2.4 times the slowest settling time (2.52 ns), until it was cut to 5 ns, just under twice that time, to give back sign-off time. The tank decks of codes 0 and 15 at slow and fast then read every point within 0.1 MHz of the clean-clone run of commit dca32ef, which started them at 6 ns, and passed the swing check with no divide error (`tank.run_code` by hand, sign-off time note). The check fails when the swing settles after `tank.START` or when the divider miscounts in either window. It took 1.3 to 1.5 CPU-minutes a corner for the two codes (0.7 to 2.6 minutes of wall time).

## Problems met

- The start-up margin was 2.07 at slow with 3.05 mA on a 256 µm pair. Without the bank's loss, slow code 15 still had only 2.46 at 4 mA and 2.85 at 5 mA, because a coil of Q 10 at 4.5 GHz alone loads the tank by about 3.9 mS, and a quarter more comes from the pair's gds and the bank. Doubling the bank's switches took the bank's share down by about 5%, and a 448 µm pair gives more gm for each milliampere than 256 µm. With both, 4.3 mA gives a margin of 3.62 at slow, and every other corner and crossing has more (scratch sizing runs at slow and fast, not kept, and the table above).
- At 5 mA on the 256 µm pair the drain reached 1.58 V at slow process with fast passives, close to the 1.6 V limit of the kit's models. The tail was set at 4.3 mA, the least that keeps the margin above 3.5 at slow, for this reason.
- In a scratch sizing deck the mirror filter's MOS capacitor was first connected the wrong way round (drain on the mirror gate, gate on ground), so the mirror gate was unfiltered and coupled to the tail's 2f ripple through Cgd. The capacitor's gate is now on the mirror gate, and the filter's corner is measured in `vco_startup` at every corner.
- At the larger swing the varactors' slope moved to higher tune, so that Kvco at 0.6 V fell to about 120 MHz/V with a 22 µm base varactor and rose by 1.3 to 1.7 times towards 0.8 V. The base varactor was made twice as wide and the bit varactors narrower (see `doc/notes/bank.md`), which put the slope back near 0.6 V.
- Pushing from vreg is open (table above). Three diagnostic runs at typical, codes 0 and 15, not kept, narrowed the cause. A tail of 2 µm length (half the channel-length modulation) changed the pushing by under 4 MHz/V, and the tail node stayed above 0.47 V at its lowest, so the tail is not the path. With the pair's bulk tied to its source, pushing grew to −116 and −85 MHz/V, so the pair's junctions and body effect supply a positive share that partly cancels the rest. Parking the idle varactors at vss left code 0 at −193 MHz/V before the bank's park resistors came back (see `doc/notes/bank.md`). What remains is the swing's dependence on vreg acting on the varactors. An amplitude loop that holds the swing against the tank's own common mode would remove it, and no fixed sizing does, because the sign turns over with temperature.
- The frequency count needs a steady swing. The count starts at 4 ns, and trap integration at 4 ps reads about 0.16% low against 2 ps steps, a systematic offset of the whole table.
- An amplitude loop would set the swing independent of corner and band and would allow a larger tail at start-up. It was not built, because its settling has to fit inside the 5 ns start of the tuning sweep, and because an unfiltered control path would undo the mirror filter.
