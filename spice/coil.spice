* menflat tank coil
* Differential 1.0 nH with a centre tap, Q set by coil_q at 5 GHz.
* The kit has no inductor model, so the coil stays a pi model outside every drawn cell.
.subckt coil p n ct
.param lhalf=0.5n rhalf={2*3.14159265*5e9*lhalf/coil_q}
* winding halves
l1 p a {lhalf}
r1 a ct {rhalf}
l2 n b {lhalf}
r2 b ct {rhalf}
* oxide capacitance to substrate
c1 p 0 15f
c2 n 0 15f
.ends coil
