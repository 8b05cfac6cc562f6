* enable step, then load steps
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 200n 0 230n {vdd})
Vref vref 0 1.0
Ib 0 ibias 10u
Il vreg 0 pwl(0 0 200n 0 230n 1m 3u 1m 3.01u 8m 4u 8m 4.01u 1m 5u 1m 5.01u 6m 14u 6m 14.01u 3m 18u 3m 18.01u 1m 22u 1m 22.01u 8m)
X1 vdd en vref ibias vreg 0 ldo

* same start with the bias cell supplying vref and ibias, 6 mA load
Vdd2 vdd2 0 {vdd}
X2 vdd2 en icp itail icml ildo_osc ildo_clk sysref vclamp 0 bias
X3 vdd2 en sysref ildo_osc sysreg 0 ldo
Isys sysreg 0 pwl(0 0 200n 0 230n 6m)

.option method=trap
.tran 1n 24u
.control
set num_threads=1
run

* start from en
meas tran t_95 when v(vreg)=0.95 rise=1
meas tran vreg_1u find v(vreg) at=1.23u
meas tran start_peak max v(vreg) from=230n to=1.23u
meas tran inrush min i(vdd) from=200n to=1.23u
let t_start = t_95 - 230e-9
let inrush_ma = -1e3 * inrush
echo "start to 0.95 V: $&t_start s, inrush $&inrush_ma mA"

* start with the bias cell
meas tran sys_3u find v(sysreg) at=2.99u
let sys_98 = 0.98 * sys_3u
meas tran sys_t98 when v(sysreg)=sys_98 rise=1
meas tran sys_peak max v(sysreg) from=230n to=3u
meas tran sys_1u find v(sysreg) at=1.23u
meas tran vreg_en1u find v(vreg) at=1.23u
meas tran sys_inrush min i(vdd2) from=200n to=3u

* load steps
meas tran vreg_1m find v(vreg) at=2.99u
meas tran dip_8m min v(vreg) from=3u to=3.5u
meas tran vreg_8m find v(vreg) at=3.99u
meas tran peak_1m max v(vreg) from=4u to=4.5u
meas tran vreg_1m_5u find v(vreg) at=4.99u
meas tran vreg_6m_6u find v(vreg) at=6u
meas tran vreg_6m find v(vreg) at=13.99u
meas tran vreg_3m find v(vreg) at=17.99u
meas tran vreg_1m_late find v(vreg) at=21.99u
meas tran vreg_8m_late find v(vreg) at=23.99u
meas tran ring_8m pp v(vreg) from=3.3u to=3.99u

* recovery to within 5 mV of the settled value after the 1 to 6 mA step
let rec_6m = vreg_6m - 0.005
meas tran t_rec_6m when v(vreg)=rec_6m rise=1 td=5.02u
let settle_6m = t_rec_6m - 5.01e-6
echo "recovery within 5 mV: $&settle_6m s after 1 to 6 mA"
.endc
