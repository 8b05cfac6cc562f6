* pass device alone at 135 mV and 6 mA
.param wp=1000u lp=0.13u ngp=200
Vs s 0 1.135
Vg g 0 0.5
Vd1 d1 0 1.0
Vd2 d2 0 0.999
X1 d1 g s s sg13_lv_pmos w={wp} l={lp} ng={ngp}
X2 d2 g s s sg13_lv_pmos w={wp} l={lp} ng={ngp}

.control
set num_threads=1

* gate voltage for 6 mA, then gds from the 1 mV drain step and gm from a 2 mV gate step
alterparam wp=1000u
alterparam lp=0.13u
alterparam ngp=200
reset
dc vg 0.8 0.0 -0.002
let i1 = i(vd1)
let i2 = i(vd2)
meas dc vgate when i1=6m
meas dc ia find i1 at=vgate
meas dc ib find i2 at=vgate
let vgate2 = vgate + 0.002
meas dc ic find i1 at=vgate2
let gds = (ib - ia) / 0.001
let gm = (ia - ic) / 0.002
echo "pass 1000 um x 0.13 um: gate $&vgate V, gds $&gds S, gm $&gm S"

alterparam wp=2000u
alterparam lp=0.13u
alterparam ngp=400
reset
dc vg 0.8 0.0 -0.002
let i1 = i(vd1)
let i2 = i(vd2)
meas dc vgate when i1=6m
meas dc ia find i1 at=vgate
meas dc ib find i2 at=vgate
let vgate2 = vgate + 0.002
meas dc ic find i1 at=vgate2
let gds = (ib - ia) / 0.001
let gm = (ia - ic) / 0.002
echo "pass 2000 um x 0.13 um: gate $&vgate V, gds $&gds S, gm $&gm S"

alterparam wp=2000u
alterparam lp=0.2u
alterparam ngp=400
reset
dc vg 0.8 0.0 -0.002
let i1 = i(vd1)
let i2 = i(vd2)
meas dc vgate when i1=6m
meas dc ia find i1 at=vgate
meas dc ib find i2 at=vgate
let vgate2 = vgate + 0.002
meas dc ic find i1 at=vgate2
let gds = (ib - ia) / 0.001
let gm = (ia - ic) / 0.002
echo "pass 2000 um x 0.2 um: gate $&vgate V, gds $&gds S, gm $&gm S"

alterparam wp=4000u
alterparam lp=0.3u
alterparam ngp=800
reset
dc vg 0.8 0.0 -0.002
let i1 = i(vd1)
let i2 = i(vd2)
meas dc vgate when i1=6m
meas dc ia find i1 at=vgate
meas dc ib find i2 at=vgate
let vgate2 = vgate + 0.002
meas dc ic find i1 at=vgate2
let gds = (ib - ia) / 0.001
let gm = (ia - ic) / 0.002
echo "pass 4000 um x 0.3 um: gate $&vgate V, gds $&gds S, gm $&gm S"
.endc
