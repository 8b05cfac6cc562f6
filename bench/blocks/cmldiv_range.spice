* cmldiv range and input sensitivity at the 0.96 V floor, with its buffer load
.option method=trap
.param fin=5e9 swing=0.23 rail=0.96

* supplies through a small resistance
vreg vreg_source 0 {rail}
rreg vreg_source vreg 1
vclk vclk_source 0 {rail}
rclk vclk_source vclk 1
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* stand in for the tank, swing a side around vreg behind 100 ohm
vsp sp 0 sin({rail} {swing} {fin})
vsn sn 0 sin({rail} {-swing} {fin})
rsp sp inp 100
rsn sn inn 100

xdiv inp inn divp divn ibias vreg 0 cmldiv
xbuf divp divn ck ibias vclk 0 fabbuf

.control
foreach f 4.4e9 5.0e9 5.6e9
  foreach a 0.23 0.18 0.14 0.11 0.08 0.06 0.04
    alterparam fin=$f
    alterparam swing=$a
    reset
    tran 2.5p 9n 0 2.5p

    * count the output's sign changes over the last 5 ns, 2.5 ps a point
    linearize v(divp) v(divn)
    let output = v(divp) - v(divn)
    let window = output[1600,3599]
    let positive = window gt 0
    let last = length(positive) - 1
    let prior = last - 1
    let changes = mean(abs(positive[1,$&last] - positive[0,$&prior])) * last
    let ratio = 2 * 5n * $f / changes
    let swing_v = (vecmax(window) - vecmin(window)) / 2

    * count it as dividing only with half its full swing, since a stalled output can still ripple at fin/2
    let divides = (ratio gt 1.99) * (ratio lt 2.01) * (swing_v gt 0.1)
    echo "input $f Hz, $a V a side"
    print ratio swing_v divides
  end
end
.endc
