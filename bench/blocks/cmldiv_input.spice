* cmldiv input capacitance at 5 GHz
.option method=trap

* supplies at the 0.96 V floor through a small resistance
vreg vreg_source 0 0.96
rreg vreg_source vreg 1
vclk vclk_source 0 0.96
rclk vclk_source vclk 1
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* stand in for the tank, 0.23 V a side behind 100 ohm
vsp sp 0 sin(0.96 0.23 5e9)
vsn sn 0 sin(0.96 -0.23 5e9)
rsp sp inp 100
rsn sn inn 100

* load the divider with its buffer
xdiv inp inn divp divn ibias vreg 0 cmldiv
xbuf divp divn ck ibias vclk 0 fabbuf

.control
* save ten input periods once the bias has settled
tran 0.5p 6n 4n 0.5p
linearize v(sp) v(inp)

* project the input current and voltage on the 5 GHz fundamental
let w = 2 * pi * 5e9
let current = (v(sp) - v(inp)) / 100
let voltage = v(inp) - mean(v(inp))
let ic = mean(current * cos(w * time))
let is = mean(current * sin(w * time))
let vc = mean(voltage * cos(w * time))
let vs = mean(voltage * sin(w * time))
let cin_ff = 1e15 * (ic * vs - is * vc) / (vc * vc + vs * vs) / w
let gin_ms = 1e3 * (ic * vc + is * vs) / (vc * vc + vs * vs)
print cin_ff gin_ms
.endc
