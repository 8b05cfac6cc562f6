* fabdrv delay, edges and leakage into the fabric load
.option method=trap
vclk vclk 0 1.0
vdd vdd 0 {vdd}

* drive a 1.25 GHz clock through a vclk inverter, 30 ps source edges
vin source 0 pulse(0 1.0 1n 30p 30p 370p 800p)
rin source drive 50
xdp in drive vclk vclk sg13_lv_pmos w=3u l=0.13u ng=2
xdn in drive 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1

xdrv in out vclk vdd 0 fabdrv
cfab out 0 200f

.control
tran 1p 4n 0 1p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* time the whole cell from the input at vclk/2
meas tran delay_rise trig v(in) val=0.5 fall=3 targ v(out) val=$&half rise=3
meas tran delay_fall trig v(in) val=0.5 rise=3 targ v(out) val=$&half fall=3

* time the output stage alone, the part on vdd
meas tran stage_rise trig v(xdrv.b) val=0.5 fall=3 targ v(out) val=$&half rise=3
meas tran stage_fall trig v(xdrv.b) val=0.5 rise=3 targ v(out) val=$&half fall=3

* measure the edges
meas tran edge_rise trig v(out) val=$&low rise=3 targ v(out) val=$&high rise=3
meas tran edge_fall trig v(out) val=$&high fall=3 targ v(out) val=$&low fall=3

* read the static current with the input high, the output PMOS gate at vclk
op
let leak_ua = -1e6 * i(vdd)
print leak_ua
.endc
