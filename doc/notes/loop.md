# Closed loop

The loop bench (`menflat/loop.py`, bench `loop`) first sweeps the tank with its regulators and divider chain at the
corner, picks the band whose 0.6 V frequency is nearest 5.000 GHz and interpolates the tune that gives 5.000 GHz on
it. It then runs the analog top (`spice/menflat.spice`) at 156.25 MHz. The dividers tspc2 to tspc4 are held in
reset and released 0.3 ns after the first reference edge, so feedback starts late by 0.3 ns or more.

## Behavioural first

The loop was closed first with every leaf replaced by its stand-in in `bench/standins/` (same name and ports as the
leaf), then with the leaves swapped for their transistor cells one group at a time. Runs at typical, by hand:

| Run | Transistor leaves | Initial error | lock_error_pct | Wall time |
|---|---|---|---|---|
| `python3 -m menflat.loop --standins vco,bank,cmldiv,fabbuf,tspc,fabdrv,pfd,cp,lpf,ldo,bias` | none | 607 ps | 1.75 | 0.35 min |

## Failures met

- The stand-in oscillator's phase integrator (a current into a capacitor) made the operating point singular.
  Its current is now zero at time zero and a 1 GΩ resistor holds the node, so the operating point is defined and
  the integrator leaks by less than 1e-9 of its phase a second.
- Three sweep runs sharing one folder rewrote its `.spiceinit` at once, and one ngspice read it half written and
  lost the kit's OSDI models. The file is now written under another name and renamed into place.
- The loop deck named the analog top without including it. The deck now includes `spice/menflat.spice`, as the
  levels above the leaves must be included rather than listed as cells.
