* vref against load current, and its filter corner
Vdd vdd 0 dc {vdd}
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

* leakage drawn from vref, swept by the control block
Ileak vref 0 dc 0 ac 1

.control
set num_threads=1

* shift of vref for 100 nA drawn
op
let vref_0 = v(vref)
set vref_0 = "$&vref_0"
alter ileak dc=100n
op
let vref_100n = v(vref)
let shift_100n = $vref_0 - vref_100n
print vref_100n shift_100n
echo vref with no load $vref_0
alter ileak dc=0

* output impedance of vref and its corner
ac dec 40 1k 100meg
let zref = abs(v(vref))
meas ac z_1k find zref at=1e3
let z_corner = z_1k / sqrt(2)
meas ac f_corner when zref=z_corner fall=1
meas ac z_1m find zref at=1e6
.endc
