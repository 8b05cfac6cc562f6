* bias with diode loads, clamp switch into 30 pF
Vdd vdd 0 dc {vdd} ac 1
Ven en 0 pwl(0 0 200n 0 230n {vdd})
X1 vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias

* consumer diodes, through ammeters
Vm1 icp d1 0
Xd1 d1 d1 0 0 sg13_lv_nmos w=10u l=1u ng=2
Vm2 itail d2 0
Xd2 d2 d2 0 0 sg13_lv_nmos w=10u l=1u ng=2
Vm3 icml d3 0
Xd3 d3 d3 0 0 sg13_lv_nmos w=10u l=1u ng=2
Vm4 ildo_osc d4 0
Xd4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vm5 ildo_clk d5 0
Xd5 d5 d5 0 0 sg13_lv_nmos w=2u l=1u ng=1

* tune node at 0 V, clamped at 3 us through the pump's clamp switch
Vck clamp 0 pwl(0 0 3u 0 3.03u {vdd})
Xsw vclamp clamp tune 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xct tune 0 cap_cmim w=20e-6 l=20e-6 m=50

* Tie tune to ground through 1 G, because with the switch off it floats and the operating point at -40 C does not converge.
Rtune tune 0 1g

.option method=trap
.tran 2n 6u
.control
set num_threads=1
run

* currents and voltages after start
meas tran i_icp find i(vm1) at=2.9u
meas tran i_itail find i(vm2) at=2.9u
meas tran i_icml find i(vm3) at=2.9u
meas tran i_ldo_osc find i(vm4) at=2.9u
meas tran i_ldo_clk find i(vm5) at=2.9u
meas tran v_icp find v(icp) at=2.9u
meas tran v_ldo find v(ildo_osc) at=2.9u
meas tran vref_dc find v(vref) at=2.9u
meas tran vclamp_dc find v(vclamp) at=2.9u
meas tran idd find i(vdd) at=2.9u

* start from en: currents within 5% and vref within 2% of their final values
let icp_95 = 0.95 * i_icp
let ildo_95 = 0.95 * i_ldo_osc
meas tran t_icp when i(vm1)=icp_95 rise=1
meas tran t_ldo when i(vm4)=ildo_95 rise=1
let vref_98 = 0.98 * vref_dc
meas tran t_vref when v(vref)=vref_98 rise=1
meas tran vref_1u find v(vref) at=1.23u

* clamp: tune to within 20 mV of vclamp
let tune_end = vclamp_dc - 0.02
meas tran t_tune when v(tune)=tune_end rise=1
let t_clamp = t_tune - 3e-6
echo "clamp settles in $&t_clamp s"

* ripple rejection at vref and vclamp, enabled
let vhigh = v(vdd)[0]
alter @ven[pwl] = [ 0 $&vhigh 1 $&vhigh ]
ac dec 20 100k 100meg
let rej_vref = db(v(vref))
let rej_vclamp = db(v(vclamp))
meas ac vref_1m find rej_vref at=1e6
meas ac vref_50m find rej_vref at=50e6
meas ac vclamp_1m find rej_vclamp at=1e6
meas ac vclamp_50m find rej_vclamp at=50e6
.endc
