* bias with en tied to a supply ramping from 0 V in 2 us
Vdd vdd 0 pwl(0 0 0.1u 0 2.1u {vdd})
Ven en vdd dc 0
Vmdd vdd vddb 0
X1 vddb en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias

* pump with its switches open and its clamp closed onto the loop filter
Vreg vreg 0 pwl(0 0 0.1u 0 2.1u 1.0)
Vm1 icp icp_in 0
Xcp 0 vdd 0 vdd 0 vdd 0 vdd icp_in vclamp tune vdd 0 cp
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
.tran 2n 5u
.control
set num_threads=1
run
meas tran vref_end find v(vref) at=4.9u
meas tran vclamp_end find v(vclamp) at=4.9u
meas tran icp_end find i(vm1) at=4.9u
meas tran vbg_end find v(x1.vbg) at=4.9u

* 1 and 2.8 us after the ramp ends
meas tran vref_1us find v(vref) at=3.1u
meas tran vclamp_1us find v(vclamp) at=3.1u
meas tran icp_1us find i(vm1) at=3.1u
.endc
