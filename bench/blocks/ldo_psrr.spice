* supply rejection at 1.14 V, both instances at their loads
.param vin=1.14
Vdd vdd 0 dc {vin} ac 1
Ven enr 0 1.2
Ren enr en 1k
Vr vr 0 0.6

* ldo_osc at 6 mA
Rr1 vr vref1 10k
Ib1 vdd ibias1 10u
Il1 vreg 0 6m
X1 vdd en vref1 ibias1 vreg 0 ldo

* ldo_clk at 3 mA and at 1.1 mA
Rr2 vr vref2 10k
Ib2 vdd ibias2 10u
Il2 vclk 0 3m
X2 vdd en vref2 ibias2 vclk 0 ldo
Rr3 vr vref3 10k
Ib3 vdd ibias3 10u
Il3 vclk1 0 1.1m
X3 vdd en vref3 ibias3 vclk1 0 ldo

.control
set num_threads=1
op
let vo1 = v(vreg)
let vo2 = v(vclk)
let vo3 = v(vclk1)
echo "operating point at 1.14 V: vreg $&vo1 V at 6 mA, vclk $&vo2 V at 3 mA, $&vo3 V at 1.1 mA"

* rejection is -20 log of the output per volt of supply
ac dec 50 100k 100meg
let rej1 = -db(v(vreg))
let rej2 = -db(v(vclk))
let rej3 = -db(v(vclk1))
foreach node rej1 rej2 rej3
  meas ac r1 find $node at=1e6
  meas ac r5 find $node at=5e6
  meas ac r20 find $node at=20e6
  meas ac r50 find $node at=50e6
  meas ac low5 min $node from=1e6 to=5e6
  meas ac low50 min $node from=1e6 to=50e6
  echo "rejection $node: 1 MHz $&r1 dB, 5 MHz $&r5 dB, 20 MHz $&r20 dB, 50 MHz $&r50 dB, worst 1-5 MHz $&low5 dB, worst 1-50 MHz $&low50 dB"
end
.endc
