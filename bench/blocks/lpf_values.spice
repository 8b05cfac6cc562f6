* filter element values

* drive tune, hold the return
Vt tune 0 dc 0.6 ac 1
Vreg vreg 0 1.0
Xlpf tune vreg lpf

.control
ac dec 10 1k 10g

* read R1 at 100 MHz, C2 at 1 GHz and C1 + C2 at 1 kHz
let yi = imag(-i(Vt))
let yre = real(-i(Vt))
meas ac ylow find yi at=1k
meas ac yr find yre at=100meg
meas ac yhigh find yi at=1g
let ctotal = ylow / (2 * 3.14159265 * 1e3) * 1e12
let rser = 1 / yr
let c2 = yhigh / (2 * 3.14159265 * 1e9) * 1e12
print ctotal rser c2
.endc
