# vco

The oscillator core is an NMOS cross-coupled pair on an NMOS tail. The coil (`spice/coil.spice`, 1.0 nH differential) sits outside the cell with its centre tap on vreg, so both drains rest at 1.0 V. The tail mirrors the 50 µA that the bias cell sources into `ibias` up to about 4.3 mA (88 units against the diode's one). Both mirror devices carry a source resistor of the same unit, and the mirror's gate is filtered by two RC sections. The resistors cut the tail's transconductance for noise on its gate by about a third, and the second section cuts the noise of the diode, the first resistor and the bias cell by a further 20 dB a decade above its corner. What is left below about 1 MHz still sets the tail current's noise and, through the frequency's sensitivity to the tail current, the oscillator's slow phase noise (oscillator noise note, section Lowering the slow path). The tank capacitance and all tuning are in `bank` (see `doc/notes/bank.md`).

The filter's capacitors are PMOS gates in depletion, with source, drain and well on vss, because a thin NMOS gate leaks enough to drop 0.3 to 5% of the tail across the filter's resistors. The filter would take 6 to 8 µs to let the tail up to 90% of its current, longer than the whole band search, so two transmission gates short both resistors while `clamp` is high. The sequencer raises `clamp` with `en_bias` and drops it when it closes the loop, so the tail follows the diode within 0.1% 1.2 to 2.7 µs after the bias current arrives, and the search counts the oscillator within 1.9 MHz of its settled frequency at every corner and crossing (section The band search). In lock the gates are open and the filter is whole.

The swing is set by the tail current and the pair's own limiting, and the bank adds no loss to shape it. At 4.3 mA the pair runs near the edge of voltage limiting, so the swing stays within 0.38 to 0.49 V over every corner, crossing and band while the start-up margin stays above 3.6.

| Port | Direction | Use |
|---|---|---|
| outp, outn | out | tank nodes, to the coil ends, `bank` and the divider input |
| ibias | in | 50 µA from bias into a diode-connected NMOS |
| clamp | in | high while the sequencer clamps tune: shorts the tail filter |
| vdd | inout | 1.2 V, for the clamp inverter and the PMOS switches' well |
| vss | inout | ground |

| Device | Size | Reason |
|---|---|---|
| M1, M2 pair | 448 µm / 0.13 µm, 112 fingers | a start-up margin of 3 at slow on the least tail current; a wider pair adds capacitance faster than gm |
| M3 tail | 4 µm / 1 µm, 2 fingers, m=88 | about 4.3 mA from the diode's 50 µA. Two units over 86 keep the mean tail current in oscillation, and with it the swing, where it was before R3 and R4 (`vco_startup` at typical) |
| M4 diode | 4 µm / 1 µm, 2 fingers | takes ibias |
| R3, R4 | rppd 1 µm × 6 µm, m=88 under the tail and m=1 under the diode | about 18 Ω under the tail, 78 mV at typical. They cut the tail's transconductance for noise on its gate to about 0.65 of the device's own. In oscillation the tail device keeps at least 0.46 V across it (code 15, typical and slow), against a saturation voltage of 0.33 V at slow |
| R1 | rppd 0.5 µm × 40 µm, about 21 kΩ | first filter section |
| MC1 | sg13_lv_pmos 10 µm × 10 µm, m=54, gate on the filter's middle node | 21 pF at typical, as the 1800 µm² of NMOS gate before it. In depletion its capacitance follows the gate voltage, about 27% more at slow and 13% less at fast |
| R2 | rppd 0.5 µm × 150 µm, about 78 kΩ | second filter section. Its noise reaches the tail's gate through one pole only, so its length and MC2's area were chosen together |
| MC2 | sg13_lv_pmos 10 µm × 10 µm, m=54, gate on the tail's gate | as MC1. Its 54 gates leak about 0.3 nA at typical, where the NMOS gate of the same capacitance leaked 22 nA through R1 and R2 |
| MS1, MS2 | sg13_lv_nmos and sg13_lv_pmos 8 µm / 0.13 µm, across R1 | equal widths, so the charge of their opposite gate edges cancels when `clamp` falls (the tail steps by under 0.1%). The PMOS carries the slow corners, where the NMOS has about 0.5 V of gate drive at the filter's 0.65 V |
| MS3, MS4 | as MS1 and MS2, from `ibias` to the tail's gate | across R1 and R2 together |
| MI1, MI2 | 1 µm and 2 µm / 0.13 µm | `clamp` inverter for MS2 and MS4, on vdd |
| C2, C3 | cparasitic 10 fF a side | tank wiring in the cell |

The bias cell sees a 50 µA load, with its output at about 0.61 V at typical. The supply current that ldo_osc delivers to the oscillator is 4.3 to 4.4 mA. The PMOS switches' wells sit on vdd, so no well hangs on a bias node.

## Results

All figures come from schematic runs with `vco`, `bank`, the coil and 30 fF a side for the divider input, with vreg held at 1.0 V by a source. The benches are listed below, each run by `python3 -m menflat.run --corner CORNER bench/blocks/FILE.spice`, with its folder `build/run/FILE-CORNER`.

| Bench | What it runs |
|---|---|
| `vco_startup` | for every code at tune 0.6 V: the operating point and an AC run for the start-up margin, a transient for the swing and the highest voltages, then an AC run of the mirror-gate filter |
| `vco_tail_start` | the cell alone with both drains held at 1.0 V and 50 µA stepped into `ibias` at 50 ns: the time from the step to 50, 90 and 99% of the settled tail current with `clamp` low, then the same start with `clamp` raised at the step |
| `vco_tuning` | frequency and swing for every code at 11 tune points |
| `vco_pushing` | frequency and swing for every code at vreg 0.95 and 1.05 V, tune held 0.4 V below vreg as the filter holds it |
| `vco_temperature` | Kvco at tune 0.45, 0.6 and 0.8 V for every code at −40, 27 and 125 °C, typical process |

These benches set tune through 100 Ω into the loop filter, with the pump's `en` low, and hold the varactors' well junctions on the tank, as every tank deck does (bank note, section Tank decks with the loop filter and the well junctions). The tables of `vco_pushing` below were run before that change, with tune straight from a source and no junctions, and before the filter's PMOS capacitors, and were not run again.

The start-up margin is the pair's negative conductance, (gm − gds)/2, over the loss conductance of the whole tank. The loss is read from an AC run of the oscillator at its balanced operating point, where the differential susceptance crosses zero. The swing is half the peak-to-peak voltage of outp over the last 3.6 ns of a 7.6 ns run. The ranges run over the 16 codes.

### Start-up, swing and filter (`vco_startup`)

The runs below are at commit b97e159, one at each corner and crossing.

| Corner | Tail at the operating point (mA) | Start-up margin | Swing, single-ended peak (V) | Highest drain voltage (V) | Highest drain to tail (V) | Supply current from vreg (mA) | Filter corner (kHz) |
|---|---|---|---|---|---|---|---|
| typical | 4.30 | 4.59 to 5.85 | 0.425 to 0.471 | 1.476 | 0.953 | 4.36 to 4.39 | 65 |
| slow | 4.26 | 3.61 to 5.01 | 0.381 to 0.448 | 1.448 | 0.910 | 4.32 to 4.35 | 43 |
| fast | 4.34 | 5.45 to 6.47 | 0.456 to 0.482 | 1.493 | 0.973 | 4.41 to 4.43 | 85 |
| slow_cold | 4.20 | 4.62 to 6.19 | 0.410 to 0.494 | 1.487 | 1.000 | 4.30 to 4.36 | 61 |
| fast_hot_low | 4.39 | 4.39 to 5.39 | 0.402 to 0.424 | 1.438 | 0.859 | 4.42 to 4.43 | 64 |
| slow_passives_fast | 4.27 | 4.66 to 5.85 | 0.457 to 0.491 | 1.509 | 0.994 | 4.32 to 4.35 | 55 |
| fast_passives_slow | 4.33 | 4.25 to 5.55 | 0.385 to 0.439 | 1.431 | 0.888 | 4.39 to 4.44 | 68 |

The smallest margin is on code 15 at every corner, because the coil's loss rises as the frequency falls. The smallest swing is 0.381 V, also on code 15 at slow, against a floor of 0.35 V that leaves the CML divider 1.5 times its 0.23 V design input. The kit's models give 1.6 V as the limit on every terminal pair of an lv device (VGS_MAX to VSB_MAX). The highest voltage in the cell is a drain to the substrate, tabled above, and the gate to drain of the pair is twice the swing, under 1.0 V. The filter's corner follows the PMOS capacitance with the gate voltage: 43 kHz at slow, where the gate sits at 0.65 V, and 85 kHz at fast, at 0.58 V, against 57 to 70 kHz with the NMOS gates. The tuning bench on the schematic bank before the layout, over tune 0.3 to 0.9 V, found drain peaks up to 1.49 V at typical, 1.45 V at slow and 1.51 V at fast (code 0). The re-centred extracted bank has not been checked for them.

### Tail start (`vco_tail_start`)

The deck holds both drains at 1.0 V with no tank and steps 50 µA into `ibias` at 50 ns. With `clamp` low the tail current rises only as fast as the mirror's gate filter lets it. It prints the settled current (`tail_final`, at 39.9 µs), its drift over the last 10 µs, and the times from the step to 50, 90 and 99% of the settled current (`tail_start_50`, `tail_start_90`, `tail_start_99`). It then runs the same start with `clamp` raised at the step and prints the times to 90, 99 and 99.9% of the same settled current (`bypass_start_90`, `bypass_start_99`, `bypass_start_999`) and how far above it the shorted filter's tail settles (`bypass_excess`), which is the leakage drop across R1 and R2. You run it at every corner and crossing with `make tail-start`. The figures below come from commit b97e159.

| Corner | Settled tail (mA) | Filter: 50, 90, 99% (µs) | Shorted: 90, 99, 99.9% (µs) | Shorted tail above settled (%) |
|---|---|---|---|---|
| typical | 4.300 | 3.16, 7.19, 13.04 | 0.71, 1.21, 1.63 | 0.058 |
| slow | 4.263 | 3.67, 9.36, 18.09 | 1.00, 1.87, 2.69 | 0.022 |
| fast | 4.345 | 2.70, 5.87, 10.37 | 0.55, 0.89, 1.16 | 0.100 |
| slow_cold | 4.204 | 3.60, 7.83, 13.99 | 0.82, 1.38, 1.86 | 0.017 |
| fast_hot_low | 4.396 | 2.68, 6.71, 12.65 | 0.76, 1.33, 1.69 | 0.228 |
| slow_passives_fast | 4.270 | 3.08, 7.71, 14.71 | 0.95, 1.75, 2.51 | 0.015 |
| fast_passives_slow | 4.336 | 3.20, 7.06, 12.58 | 0.58, 0.95, 1.24 | 0.115 |

The shorted filter's start is set by the diode's transconductance against the two capacitors' 42 pF and the tail's gate, and by the charge those take from 50 µA. It is slowest at slow, where the PMOS gates hold the most charge and the diode the least transconductance.

### The band search

The model bench gives the tail's start at its corner from a run of the bias cell and this cell with `en` and `clamp` raised together, as the sequencer raises them, and the oscillator's shift against the tail's share of its settled current from a tank run with the mirror gate held at the start run's levels (band 8, tune 0.6 V, model note, section Tail). It prints the oscillator's distance from its settled frequency in each window of the model's cold start at 155.52 MHz, and the largest mean over a window is the row `search_tail` (`model.search_offset_mhz`, at most 4 MHz, a tenth of a band step). The table gives the same computation at every corner and crossing from `fit.tail_fit` run by hand at commit b97e159, whose run folders were not kept, with the windows of the nominal model's cold start, which opens its first window 1.70 µs after `en_bias`. The shift is positive where the tail is short.

| Corner | Tail at the first window's opening | Shift there (MHz) | Mean over the first window (MHz) | Largest mean over the five windows (MHz) |
|---|---|---|---|---|
| typical | 0.9998 | +0.10 | −0.15 | −0.23 |
| slow | 0.9863 | +4.67 | +1.84 | +1.84 |
| fast | 1.0010 | −0.40 | −0.40 | −0.41 |
| slow_cold | 0.9972 | +1.02 | +0.27 | +0.27 |
| fast_hot_low | 1.0002 | −0.08 | −0.64 | −0.89 |
| slow_passives_fast | 0.9902 | +4.07 | +1.52 | +1.52 |
| fast_passives_slow | 1.0011 | −0.39 | −0.41 | −0.42 |

After the first window the shorted tail sits 0.02 to 0.23% above its settled current, which the windows read as up to 0.9 MHz low. Once the loop closes, the tail relaxes to its settled value with the filter's own time constant, and the loop follows it.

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

- The cold start at 155.52 MHz ended on a wrong band and did not lock. The search opened its first window 1.3 µs after `en_bias`, while the filter let the tail up to 90% only after 6.4 to 8.0 µs, and a short tail runs the oscillator fast (about 200 MHz at a quarter to half of the tail at typical). With the tail's start in the model (commit 81978bc), the windows at typical counted the oscillator 84 to 209 MHz above its settled frequency and the search ended on band 14 where the settled tank called for band 8. The filter is now shorted while tune is clamped. Three tries led there. An NMOS switch alone, 4 and 16 µm wide, had about 0.45 V of gate drive at the slow corners and left the tail 25% and 5% short at slow_cold 1.29 µs after `en_bias`, so the PMOS half was added. With the NMOS filter gates the shorted filter set the tail 0.3 to 5.2% above its settled current (gate leakage of 0.5 to 2.4 nA per 100 µm² across R1 and R2, fast_hot_low worst), so the capacitors became PMOS gates. The 96-cycle wait still left the first window at slow 5.8 MHz high on average, so the sequencer waits 128 logic cycles.
- The start-up margin was 2.07 at slow with 3.05 mA on a 256 µm pair. Without the bank's loss, slow code 15 still had only 2.46 at 4 mA and 2.85 at 5 mA, because a coil of Q 10 at 4.5 GHz alone loads the tank by about 3.9 mS, and a quarter more comes from the pair's gds and the bank. Doubling the bank's switches took the bank's share down by about 5%, and a 448 µm pair gives more gm for each milliampere than 256 µm. With both, 4.3 mA gives a margin of 3.62 at slow, and every other corner and crossing has more (scratch sizing runs at slow and fast, not kept, and the table above).
- At 5 mA on the 256 µm pair the drain reached 1.58 V at slow process with fast passives, close to the 1.6 V limit of the kit's models. The tail was set at 4.3 mA, the least that keeps the margin above 3.5 at slow, for this reason.
- In a scratch sizing deck the mirror filter's MOS capacitor was first connected the wrong way round (drain on the mirror gate, gate on ground), so the mirror gate was unfiltered and coupled to the tail's 2f ripple through Cgd. The capacitor's gate is now on the mirror gate, and the filter's corner is measured in `vco_startup` at every corner.
- At the larger swing the varactors' slope moved to higher tune, so that Kvco at 0.6 V fell to about 120 MHz/V with a 22 µm base varactor and rose by 1.3 to 1.7 times towards 0.8 V. The base varactor was made twice as wide and the bit varactors narrower (see `doc/notes/bank.md`), which put the slope back near 0.6 V.
- Pushing from vreg is open (table above). Three diagnostic runs at typical, codes 0 and 15, not kept, narrowed the cause. A tail of 2 µm length (half the channel-length modulation) changed the pushing by under 4 MHz/V, and the tail node stayed above 0.47 V at its lowest, so the tail is not the path. With the pair's bulk tied to its source, pushing grew to −116 and −85 MHz/V, so the pair's junctions and body effect supply a positive share that partly cancels the rest. Parking the idle varactors at vss left code 0 at −193 MHz/V before the bank's park resistors came back (see `doc/notes/bank.md`). What remains is the swing's dependence on vreg acting on the varactors. An amplitude loop that holds the swing against the tank's own common mode would remove it, and no fixed sizing does, because the sign turns over with temperature.
- The frequency count needs a steady swing. The count starts at 4 ns, and trap integration at 4 ps reads about 0.16% low against 2 ps steps, a systematic offset of the whole table.
- An amplitude loop would set the swing independent of corner and band and would allow a larger tail at start-up. It was not built, because its settling has to fit inside the 5 ns start of the tuning sweep, and because an unfiltered control path would undo the mirror filter.
