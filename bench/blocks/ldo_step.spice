* oscillator start-up step: 0 to 5 mA in 1 ns, then back
Vdd vdd 0 {vdd}
Ven enr 0 1.2
Ren enr en 1k
Vr vr 0 0.6
Rr vr vref 10k
Ib vdd ibias 10u
Il vreg 0 pwl(0 0 1u 0 1.001u 5m 6u 5m 6.001u 0)
X1 vdd en vref ibias vreg 0 ldo

.option method=trap
.tran 0.5n 11u
.control
set num_threads=1
run
meas tran before find v(vreg) at=0.99u
meas tran loaded find v(vreg) at=5.99u
meas tran droop_min min v(vreg) from=1u to=2u
let droop = before - droop_min
let undershoot = loaded - droop_min

* settling into bands of 10 and 2 mV around the loaded level, zero if the step never leaves one
let deviation = abs(v(vreg) - loaded)
meas tran deviation_max max deviation from=1.002u to=5.99u
foreach band 0.01 0.002
  let settle = 0
  if deviation_max > $band
    meas tran t_out when deviation=$band cross=last from=1.002u to=5.99u
    let settle = t_out - 1.001e-6
  end
  echo "band $band V: settled $&settle s after the step"
end
echo "0 to 5 mA: vreg $&before V before, droop $&droop V, $&undershoot V below the settled $&loaded V"
meas tran unloaded find v(vreg) at=10.99u
meas tran peak max v(vreg) from=6u to=7u
let rise = peak - unloaded
echo "5 to 0 mA: peak $&peak V, $&rise V over the settled $&unloaded V"
.endc
