* loop gain with the loop broken at the amplifier input
* The copy ldo_open brings out the gate of Min (fbin) apart from the divider tap (fb); make ldo-open builds it.
.include ../../netlist/ldo_open.spice
.param vin=1.14 il=6m
Vdd vdd 0 {vin}
Ven enr 0 1.2
Ren enr en 1k
Vr vr 0 0.6
Rr vr vref 10k
Ib vdd ibias 10u
Il vreg 0 {il}
X1 vdd en vref ibias vreg 0 fb fbin ldo_open

* closed at DC, open in AC
Lbreak fb fbin 1k
Cbreak fbin drive 1
Vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
let worst = 180
foreach supply 1.14 1.26
  foreach load 0.5m 1m 3m 6m 8m
    alterparam vin=$supply
    alterparam il=$load
    reset
    ac dec 40 1k 1g
    let loop = -v(fb) / v(fbin)
    let gain = db(loop)
    let phase = 180 / pi * cph(loop)
    meas ac dc_gain find gain at=1e3
    meas ac gain_1m find gain at=1e6
    meas ac crossover when gain=0
    meas ac phase_x find phase at=crossover
    let margin = 180 + phase_x
    if margin < worst
      let worst = margin
    end
    echo "vdd $supply V, load $load A: dc gain $&dc_gain dB, gain at 1 MHz $&gain_1m dB, crossover $&crossover Hz, phase margin $&margin deg"
  end
end
echo "smallest phase margin: $&worst deg"
.endc
