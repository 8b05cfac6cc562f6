* bias core settling after a supply step, a check of its loop's damping
* 10 mV supply step with a 1 ns edge at 2 us
Vdd vdd 0 pwl(0 {vdd} 2u {vdd} 2.001u {vdd+0.01})
Ven en vdd dc 0
Vmdd vdd vddb 0
X1 vddb en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias

* pump with its switches open and its clamp closed onto the loop filter
Vreg vreg 0 dc 1.0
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
.tran 0.2n 3.5u
.control
set num_threads=1
run

* vbg before the step, its first peak and trough after it, and its final value
meas tran vbg_before find v(x1.vbg) at=1.99u
meas tran vbg_peak max v(x1.vbg) from=2.005u to=2.05u
meas tran vbg_trough min v(x1.vbg) from=2.05u to=2.2u
meas tran vbg_after find v(x1.vbg) at=3.4u
let rise = vbg_peak - vbg_after
let undershoot = vbg_after - vbg_trough
let ring_ratio = undershoot / rise
print ring_ratio
.endc
