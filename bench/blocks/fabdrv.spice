* fabdrv delay, edges and leakage into the fabric load
.option method=trap

* supplies through a small resistance
vclk vclk_source 0 0.96
rclk vclk_source vclk 1
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1

* drive a 1.4 GHz clock through the q inverter of a tspc, 40 ps source edges
vin source 0 pulse(0 0.96 1n 40p 40p 317p 714p)
rin source drive 50
xdp in drive vclk vclk sg13_lv_pmos w=4u l=0.13u ng=2
xdn in drive 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwire in 0 cparasitic C=2f

* load it with the fabric, 200 fF of cap_cmim
xdrv in out vclk vdd 0 fabdrv
xload out 0 cap_cmim w=11.4u l=11.4u

.control
tran 1p 5n 0 1p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* time the whole cell from its input at vclk/2
meas tran delay_rise trig v(in) val=0.48 fall=3 targ v(out) val=$&half rise=3
meas tran delay_fall trig v(in) val=0.48 rise=3 targ v(out) val=$&half fall=3

* time the output stage alone, the part on vdd
meas tran stage_rise trig v(xdrv.b) val=0.48 fall=3 targ v(out) val=$&half rise=3
meas tran stage_fall trig v(xdrv.b) val=0.48 rise=3 targ v(out) val=$&half fall=3
let stage_worst_ps = 1e12 * max(stage_rise, stage_fall)
print stage_worst_ps

* measure the edges
meas tran edge_rise trig v(out) val=$&low rise=3 targ v(out) val=$&high rise=3
meas tran edge_fall trig v(out) val=$&high fall=3 targ v(out) val=$&low fall=3

* average the currents over two cycles
meas tran ivclk avg i(vclk) from=2.428n to=3.856n
meas tran ivdd avg i(vdd) from=2.428n to=3.856n

* read the static current on vdd with the output stage's PMOS gate at vclk
op
let leak_ua = -1e6 * i(vdd)
print leak_ua
.endc
