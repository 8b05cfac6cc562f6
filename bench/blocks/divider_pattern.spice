* clk_fab edge pattern with quiet supplies
.option method=trap
.param rail=0.96

* supplies through a small resistance, vclk shared as on the chip
vreg vreg_source 0 {rail}
rreg vreg_source vreg 1
vclk vclk_source 0 {rail}
rclk vclk_source vclk 1

* Hold vclk with 200 pF, the smallest output capacitor a regulator cell has had, so that the pattern measured
* is the chain's own. On 1 ohm alone the switching of tspc2 to tspc5 moves every fourth edge by 0.3 ps.
xhold vclk 0 cap_cmim w=20e-6 l=20e-6 m=334
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
ibias vdd ibias 50u

* stand in for the tank at 5.0 GHz, 0.23 V a side behind 100 ohm
vsp sp 0 sin({rail} 0.23 5e9)
vsn sn 0 sin({rail} -0.23 5e9)
rsp sp inp 100
rsn sn inn 100

* build the chain as the top level wires it
xdiv inp inn divp divn ibias vreg 0 cmldiv
xbuf divp divn ck ibias vclk 0 fabbuf
xt1 ck 0 div4 div4b vclk 0 tspc
xdrv div4 clk_fab vclk vdd 0 fabdrv
xt2 div4b 0 div8 div8b vclk 0 tspc
xt3 div8b 0 tap tapb vclk 0 tspc
xt4 tapb 0 fbb fb vclk 0 tspc
xt5 fbb 0 fb2 fb2b vclk 0 tspc
xload clk_fab 0 cap_cmim w=11.4u l=11.4u
xlp fbl fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xln fbl fb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1

.control
tran 1p 45n 0 1p
let half = v(vdd)[0] / 2

* collect 24 rising clk_fab edges, three fb periods
let edges = vector(24)
let k = 0
while k < 24
  let n = k + 1
  meas tran edge when v(clk_fab)=$&half rise=$&n td=24n
  let edges[$&k] = edge
  let k = k + 1
end

* take each edge against the ideal 800 ps grid and remove the mean and the slope
let count = vector(24)
let residual = edges - edges[0] - 800p * count
let centred = count - mean(count)
let slope = mean(centred * (residual - mean(residual))) / mean(centred * centred)
let residual = residual - mean(residual) - slope * centred

* fold the residuals on the fb period, eight clk_fab edges
let phase = vector(8)
let p = 0
while p < 8
  let second = p + 8
  let third = p + 16
  let phase[$&p] = (residual[$&p] + residual[$&second] + residual[$&third]) / 3
  let p = p + 1
end
let pattern_ps = 1e12 * (vecmax(phase) - vecmin(phase))
let alternation_ps = 1e12 * (phase[0] + phase[2] + phase[4] + phase[6] - phase[1] - phase[3] - phase[5] - phase[7]) / 4
let spread_ps = 1e12 * (vecmax(residual) - vecmin(residual))
print pattern_ps alternation_ps spread_ps
echo "phase $&phase"
.endc
