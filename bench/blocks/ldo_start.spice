* start from en, shutdown when en falls
Vdd vdd 0 {vdd}
Ven enr 0 pwl(0 0 200n 0 201n {vdd} 4u {vdd} 4.001u 0)
Ren enr en 1k
Vr vr 0 0.6

* resistive loads of 1 and 6 mA at 1.0 V
Rr1 vr vref1 10k
Ib1 vdd ibias1 10u
Rl1 vreg1 0 1k
X1 vdd en vref1 ibias1 vreg1 0 ldo
Rr2 vr vref2 10k
Ib2 vdd ibias2 10u
Rl2 vreg6 0 167
X2 vdd en vref2 ibias2 vreg6 0 ldo

* no load, to show the discharge after en falls
Rr3 vr vref3 10k
Ib3 vdd ibias3 10u
X3 vdd en vref3 ibias3 vreg0 0 ldo

.option method=trap
.tran 1n 8u
.control
set num_threads=1
run
foreach node vreg1 vreg6 vreg0
  meas tran final find v($node) at=3.99u
  meas tran peak max v($node) from=201n to=4u
  let dev = abs(v($node) - final)
  meas tran t_in when dev=0.01 cross=last from=201n to=3.99u
  let t_start = t_in - 201e-9
  echo "$node: final $&final V, peak $&peak V, within 10 mV of final $&t_start s after en"
end
meas tran iin_max min i(vdd) from=201n to=4u
let inrush = -iin_max
echo "largest supply current during start: $&inrush A"

* shutdown
meas tran off1 find v(vreg1) at=6u
meas tran off0 find v(vreg0) at=6u
meas tran off0_end find v(vreg0) at=8u
echo "2 us after en falls: vreg1 $&off1 V (1 k load), vreg0 $&off0 V (no load), 4 us: $&off0_end V"
.endc
