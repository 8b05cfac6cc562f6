* output against load and supply, dropout, quiescent and shutdown current
.param vin=1.14 il=6m enable=1.2
Vdd vdd 0 {vin}
Ven enr 0 {enable}
Ren enr en 1k
Vr vr 0 0.6
Rr vr vref 10k
Ib vdd ibias 10u
Il vreg 0 {il}
X1 vdd en vref ibias vreg 0 ldo

.control
set num_threads=1

* output over load and supply
let worst = 0
foreach supply 1.14 1.2 1.26
  foreach load 0.5m 1m 3m 6m 8m
    alterparam vin=$supply
    alterparam il=$load
    reset
    op
    let vout = v(vreg)
    let iq = -i(vdd) - $load
    let error = 100 * (vout - 1.0)
    if abs(error) > abs(worst)
      let worst = error
    end
    echo "vdd $supply V, load $load A: vreg $&vout V ($&error %), quiescent $&iq A"
  end
end
echo "largest error from 1.000 V: $&worst %"

* dropout at 6 mA: the supply at which vreg has fallen 10 mV below its value at 1.14 V
alterparam vin=1.14
alterparam il=6m
reset
dc vdd 1.3 0.9 -0.002
meas dc vnom find v(vreg) at=1.14
let vlow = vnom - 0.01
meas dc vdrop find v(vdd) when v(vreg)=vlow
meas dc vregdrop find v(vreg) when v(vreg)=vlow
let dropout = vdrop - vregdrop
echo "dropout at 6 mA: $&dropout V (supply $&vdrop V)"

* shutdown with en low and no load
alterparam enable=0
alterparam il=0
reset
op
let voff = v(vreg)
let ioff = -i(vdd) - 10e-6
echo "en low: vreg $&voff V, supply current besides ibias $&ioff A"
.endc
