* supply rejection of both regulators at 1.14 V with the bandgap as their reference
Vdd vdd 0 dc 1.14 ac 1
Ven en vdd dc 0
X1 vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias

* pump, oscillator and divider bias as diode loads
Xd1 icp icp 0 0 sg13_lv_nmos w=10u l=1u ng=2
Xd2 itail itail 0 0 sg13_lv_nmos w=10u l=1u ng=2
Xd3 icml icml 0 0 sg13_lv_nmos w=10u l=1u ng=2

* ldo_osc at 6 mA, ldo_clk at 3 mA and then 1.1 mA
Il1 vreg 0 6m
Xosc vdd en vref ildo_osc vreg 0 ldo
Il2 vclk 0 3m
Xclk vdd en vref ildo_clk vclk 0 ldo

.control
set num_threads=1
let failed = 0

* check every measure, since a failed one keeps its old value
define missing(v) (v < -900)

op
let v_vreg = v(vreg)
let v_vclk = v(vclk)
let v_vref = v(vref)
echo "operating point at 1.14 V: vreg $&v_vreg V at 6 mA, vclk $&v_vclk V at 3 mA, vref $&v_vref V"

* rejection is -20 log of the output per volt of supply
ac dec 50 100k 100meg
let rej_vreg = -db(v(vreg))
let rej_vclk = -db(v(vclk))
let rej_vref = -db(v(vref))
foreach node rej_vreg rej_vclk rej_vref
  let r1 = -999
  let r5 = -999
  let r20 = -999
  let r50 = -999
  let low5 = -999
  let low50 = -999
  meas ac r1 find $node at=1e6
  meas ac r5 find $node at=5e6
  meas ac r20 find $node at=20e6
  meas ac r50 find $node at=50e6
  meas ac low5 min $node from=1e6 to=5e6
  meas ac low50 min $node from=1e6 to=50e6
  if missing(r1) | missing(r5) | missing(r20) | missing(r50) | missing(low5) | missing(low50)
    let failed = 1
  end
  echo "rejection $node, 6 and 3 mA: 1 MHz $&r1 dB, 5 MHz $&r5 dB, 20 MHz $&r20 dB, 50 MHz $&r50 dB, worst 1-5 MHz $&low5 dB, worst 1-50 MHz $&low50 dB"
end

* ldo_clk at its light load
alter il2 dc=1.1m
op
let v_vclk = v(vclk)
echo "operating point at 1.14 V: vclk $&v_vclk V at 1.1 mA"
ac dec 50 100k 100meg
let rej_vclk = -db(v(vclk))
let r1 = -999
let low50 = -999
meas ac r1 find rej_vclk at=1e6
meas ac low50 min rej_vclk from=1e6 to=50e6
if missing(r1) | missing(low50)
  let failed = 1
end
echo "rejection rej_vclk at 1.1 mA: 1 MHz $&r1 dB, worst 1-50 MHz $&low50 dB"

if failed
  echo "ERROR: a rejection measure failed"
end
.endc
