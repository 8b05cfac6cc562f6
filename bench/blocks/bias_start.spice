* bias start-up from en, clamp onto the loop filter, and shutdown
Vdd vdd 0 dc {vdd}

* enable from logic on the 1.2 V rail: up at 0.2 us, down at 5 us
Ven enx 0 pwl(0 0 200n 0 230n {vdd} 5u {vdd} 5.03u 0)
Ren enx en 1k
Vmdd vdd vddb 0
X1 vddb en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias

* pump with its switches open and its clamp closed onto the loop filter
Vreg vreg 0 dc 1.0
Vm1 icp icp_in 0
* clamp closed 1.23 us after en, as the sequencer does, and opened at 4 us
Vck clamp 0 pwl(0 0 1.43u 0 1.46u {vdd} 4u {vdd} 4.03u 0)
Xcp 0 vdd 0 vdd 0 clamp 0 vdd icp_in vclamp tune vdd 0 cp

* Start tune at 0 V, the far end from vclamp. The 1 G path gives the solver a DC level while the switch is off.
Rtune tune 0 1g
Xlpf tune vreg lpf

* oscillator tail bias, as drawn in the oscillator
Vm2 itail d2 0
Xd2 d2 d2 0 0 sg13_lv_nmos w=4u l=1u ng=2
Xr2 d2 g2 0 rppd w=0.5e-6 l=19e-6 b=0
Xc2 g2 0 cap_cmim w=26e-6 l=26e-6
Xg2 vreg g2 0 0 sg13_lv_nmos w=248u l=1u ng=124

* divider current mirror, as drawn in the divider
Vm3 icml d3 0
Xd3 d3 d3 0 0 sg13_lv_nmos w=2u l=0.3u ng=1
Xg3 vreg d3 0 0 sg13_lv_nmos w=80u l=0.3u ng=40

* regulator bias mirrors
Vm4 ildo_osc d4 0
Xd4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xg4 vreg d4 0 0 sg13_lv_nmos w=12u l=1u ng=4
Vm5 ildo_clk d5 0
Xd5 d5 d5 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xg5 vreg d5 0 0 sg13_lv_nmos w=12u l=1u ng=4

* Each regulator's reference input is a 20 um NMOS with 2 pF on its gate. Its drain goes to vdd here,
* the worst case for ripple coupled into vref.
Xe1 vdd vref s1 0 sg13_lv_nmos w=20u l=0.5u ng=4
Xe2 vdd vref s2 0 sg13_lv_nmos w=20u l=0.5u ng=4
Xcr1 vref 0 cap_cmim w=36e-6 l=36e-6
Xcr2 vref 0 cap_cmim w=36e-6 l=36e-6
Xt1 s1 d4 0 0 sg13_lv_nmos w=8u l=1u ng=2
Xt2 s2 d5 0 0 sg13_lv_nmos w=8u l=1u ng=2

.option method=trap
.tran 1n 7u
.control
set num_threads=1
run

* settled values, just before the clamp closes
meas tran vref_set find v(vref) at=1.42u
meas tran vclamp_set find v(vclamp) at=1.42u
meas tran icp_set find i(vm1) at=1.42u
meas tran ildo_set find i(vm4) at=1.42u
meas tran idd_on find i(vmdd) at=1.42u

* start from en at 0.23 us: last entry into 0.6 V +-2%, and icp into 2% of its settled value
meas tran vref_peak max v(vref) from=0.23u to=1.43u
meas tran vclamp_peak max v(vclamp) from=0.23u to=1.43u
let vref_dev = abs(v(vref) - 0.6) - 0.012
let vclamp_dev = abs(v(vclamp) - 0.6) - 0.012
let icp_dev = abs(i(vm1) - icp_set) - 0.02 * icp_set
meas tran t_vref_in when vref_dev=0 fall=last to=1.43u
meas tran t_vclamp_in when vclamp_dev=0 fall=last to=1.43u
meas tran t_icp_in when icp_dev=0 fall=last to=1.43u
let start_vref = t_vref_in - 0.23u
let start_vclamp = t_vclamp_in - 0.23u
let start_icp = t_icp_in - 0.23u
print start_vref start_vclamp start_icp

* bypass release, dsb falling through half the supply
let half = 0.5 * v(vdd)
meas tran t_release when v(x1.dsb)=half fall=1
let release = t_release - 0.23u
print release

* clamp: tune from 0 V to within 12 and 20 mV of the vclamp set before it, and vclamp back inside 0.6 V +-2%
meas tran vclamp_dip min v(vclamp) from=1.43u to=3.95u
meas tran t_vclamp_back when vclamp_dev=0 fall=last from=1.43u to=3.95u
let vclamp_recover = t_vclamp_back - 1.46u
let tune_12mv = vclamp_set - 0.012
let tune_20mv = vclamp_set - 0.02
meas tran t_tune_12mv when v(tune)=tune_12mv rise=last from=1.43u to=3.95u
meas tran t_tune_20mv when v(tune)=tune_20mv rise=last from=1.43u to=3.95u
let clamp_settle_12mv = t_tune_12mv - 1.46u
let clamp_settle_20mv = t_tune_20mv - 1.46u
meas tran vref_clamp_min min v(vref) from=1.43u to=3.95u
meas tran vref_clamp_max max v(vref) from=1.43u to=3.95u
print clamp_settle_12mv clamp_settle_20mv vclamp_recover

* shutdown, 2 us after en falls
meas tran idd_off find i(vmdd) at=6.95u
meas tran vref_off find v(vref) at=6.95u
meas tran icp_off find i(vm1) at=6.95u
.endc
