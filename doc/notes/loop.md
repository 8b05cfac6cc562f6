# Closed loop

The loop bench (`menflat/loop.py`, bench `loop`) first sweeps the tank with its regulators and divider chain at the
corner, picks the band whose 0.6 V frequency is nearest 5.000 GHz and interpolates the tune that gives 5.000 GHz on
it. It then runs the analog top (`spice/menflat.spice`) at 156.25 MHz for 120 reference cycles, trap, 4 ps steps
(50 a cycle at 5 GHz). The reference comes through 50 Ω with 50 ps edges, the fabric output drives a 200 fF
cap_cmim, and the logic inputs are held at their locked values (pump enabled, clamp off, trim code 1). The dividers
tspc2 to tspc4 are held in reset and released 0.3 ns after the first reference edge, so feedback starts late by
0.3 ns or more.

## Behavioural first

The loop was closed first with every leaf replaced by its stand-in in `bench/standins/` (same name and ports as the
leaf), then with the leaves swapped for their transistor cells one group at a time. Runs at typical, by hand, with
`python3 -m menflat.loop --standins LIST`:

| Stand-ins (`--standins`) | Transistor leaves | Initial error | lock_error_pct | Wall time | Run folder |
|---|---|---|---|---|---|
| every leaf | none | 607 ps | 1.75 | 0.35 min | `build/run/beh` |
| vco, bank, cmldiv, fabbuf, tspc, fabdrv, pfd, cp | lpf, ldo, bias | 587 ps | 1.09 | 9.7 min | `build/run/swap1` |
| vco, bank, cmldiv, fabbuf, tspc, fabdrv | + pfd, cp | 603 ps | 41.9 (failed, see below) | 25.9 min | `build/run/swap2` |
| vco, bank | + cmldiv, fabbuf, tspc, fabdrv | 1302 ps | 0.32 | 44.7 min | `build/run/swap3` |
| none | every leaf | 1266 ps | 1.51 | 60.6 min | `build/run/loop-typical`, with the regulator's earlier fold load |

The wall times were taken with other simulations sharing the machine.

## Results

With every leaf on transistors, from `signoff run signoff/menflat.toml` (bench `loop`, schematic, run folders
`build/signoff/menflat/spec/loop/CORNER`):

| Corner | Band, preset tune | Initial error | lock_error_pct | count_error | correction_sign | power_mw | Wall time |
|---|---|---|---|---|---|---|---|
| typical | 7, 0.656 V | 1215 ps | 1.09 | 0 | 1 | 10.23 | 50.3 min |
| slow | 4, 0.568 V | 1309 ps | 210.7 | −4 | 1 | 7.33 | 46.8 min |
| fast | 8, 0.594 V | 971 ps | 1.18 | 0 | 1 | 12.47 | 51.7 min |

`make loop` gave the same typical figures (`build/run/loop-typical`, 51.6 min) and drew `doc/lock_transient.png`.
At slow the loop does not lock: the CML divider miscounts above about 4.8 GHz there (bench `tuning` at slow, see the
divider note), and band 4 sits at 5.0 GHz.

## Failures met

- The stand-in oscillator's phase integrator (a current into a capacitor) made the operating point singular.
  Its current is now zero at time zero and a 1 GΩ resistor holds the node, so the operating point is defined and
  the integrator leaks by less than 1e-9 of its phase a second.
- Three sweep runs sharing one folder rewrote its `.spiceinit` at once, and one ngspice read it half written and
  lost the kit's OSDI models. The file is now written under another name and renamed into place.
- The loop deck named the analog top without including it. The deck now includes `spice/menflat.spice`, as the
  levels above the leaves must be included rather than listed as cells.
- With the transistor PFD in the loop, tune fell to the ground rail in the first nanosecond and the loop slipped
  cycles for 400 ns. The operating point had left both of the PFD's dynamic flop nodes low, so up and dn were both
  set at time zero, and dn stayed set through the following cycles while each reference edge gave only a short
  reset. The deck now starts both flops idle with `.ic` on `xpfd.qbu` and `xpfd.qbd`, as the PFD bench does.
  The PFD recovery bench (`bench/blocks/pfd_recovery.spice`) shows that a dn pulse set before a reference edge
  clears at that edge at every corner once the flops start from a defined state.
- The first point of the tank sweep counted 31 oscillator cycles in one feedback period on codes 3 to 5 at tune
  0.3 V (bench `tuning`, typical). The dividers had started less than one feedback period before the window. The
  first point now waits 10 ns before it is measured.

## Run time

With every leaf on transistors the deck has 338 MOS devices. A 14 ns stretch of the typical deck
(`build/run/timing`) took 51.5 s of transient analysis for 3,521 time points, 14.6 ms a point at 4.4 iterations a
point, with the machine busy. The 120-cycle run is about 195,000 points, so it takes about 48 minutes a corner,
over the 30 minutes that the specification allows for a single settling run. The whole runs took 47 to 52 minutes a
corner in `signoff run`, with the three corners side by side on eight cores.

## Two-run form (planned)

Where a corner's transistor run passes 30 minutes, two runs will take its place, as the specification's
verification section describes, and each figure will name its run:

1. A settling run of 120 reference cycles with the oscillator and the dividers as stand-ins fitted at that corner
   (the bank stand-in takes the corner's swept frequency against code and tune, the divider stand-ins their
   measured delays) and the PFD, pump, filter, regulators and bias on transistors. It gives `lock_error_pct`.
2. Ten reference cycles with every leaf on transistors, started in lock from the settled tune of the first run,
   which give `count_error` and `correction_sign` from a small phase step of known sign, and `power_mw`.

This needs the stand-ins' fit from the tuning sweep and a preset of the dividers' phase, and it stands open in
`signoff/pending` until it is built. Until then the bench runs the whole transistor deck at every corner.
