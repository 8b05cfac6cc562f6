* supply with ripple, regulator, 6 mA load
.param vin=1.135 fr=1e6
Vdd vdd 0 dc {vin} ac 1 sin({vin} 5m {fr})
Ven en 0 {vdd}
Vref vref 0 1.0
Ib 0 ibias 10u
Il vreg 0 dc 6m ac 0
X1 vdd en vref ibias vreg 0 ldo

.option method=trap
.control
set num_threads=1

* vreg and quiescent current from 1 to 8 mA at 1.135 V
foreach load 1m 3m 6m 8m
  alter il dc=$load
  op
  let vout = v(vreg)
  let iq = -i(vdd) - $load
  echo "load $load: vreg $&vout V, quiescent $&iq A"
end
alter il dc=6m

* small-signal rejection at 1.135 V and 1.14 V
foreach v 1.135 1.14
  alterparam vin=$v
  reset
  op
  let vout = v(vreg)
  let vgate = v(x1.g)
  echo "vdd $v: vreg $&vout V, pass gate $&vgate V"
  ac dec 40 100k 100meg
  let psrr = db(v(vreg))
  meas ac psrr_1 find psrr at=1e6
  meas ac psrr_1p7 find psrr at=1.7e6
  meas ac psrr_5 find psrr at=5e6
  meas ac psrr_50 find psrr at=50e6
  meas ac psrr_worst max psrr from=1e6 to=50e6
end

* output impedance at 1.135 V
alterparam vin=1.135
reset
alter @vdd[acmag]=0
alter @il[acmag]=1
ac dec 40 100k 1g
let zout = mag(v(vreg))
meas ac zout_1 find zout at=1e6
meas ac zout_50 find zout at=50e6
meas ac zout_peak max zout from=1e6 to=1e9
alter @vdd[acmag]=1
alter @il[acmag]=0

* dropout: lowest supply that holds vreg within 10 mV of its value at 1.135 V
alterparam vin=1.135
reset
dc vdd 1.3 0.95 -0.001
let vnom = v(vreg)[0]
meas dc vreg_135 find v(vreg) at=1.135
let vlow = vreg_135 - 0.01
meas dc vdd_drop find v(vdd) when v(vreg)=vlow
let dropout = vdd_drop - vreg_135
let margin = 1.135 - vdd_drop
echo "dropout $&dropout V, margin at 1.135 V $&margin V"

* large-signal ripple, 10 mV pk-pk at each frequency
foreach f 1e6 1.7e6 5e6 50e6
  alterparam fr=$f
  reset
  tran 0.2n 4u 1u
  meas tran vin_pp pp v(vdd) from=2u to=4u
  meas tran vout_pp pp v(vreg) from=2u to=4u
  let rej = db(vout_pp / vin_pp)
  echo "ripple at $f Hz: vreg $&vout_pp V pk-pk, rejection $&rej dB"
end
.endc
