* divider and fabric clock chain at the regulators' 0.96 V floor
.option method=trap
.param fin=5e9 swing=0.23 rail=0.96

* supplies through a small resistance, vclk shared as on the chip
vreg vreg_source 0 {rail}
rreg vreg_source vreg 1
vclk vclk_source 0 {rail}
rclk vclk_source vclk 1
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* stand in for the tank, 0.23 V a side around vreg behind 100 ohm
vsp sp 0 sin({rail} {swing} {fin})
vsn sn 0 sin({rail} {-swing} {fin})
rsp sp inp 100
rsn sn inn 100

* hold tspc2 to tspc4 in reset for the first 2 ns
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)

* build the chain as the top level wires it
xdiv inp inn divp divn ibias vreg 0 cmldiv
xbuf divp divn ck ibias vclk 0 fabbuf
xt1 ck 0 div4 div4b vclk 0 tspc
xdrv div4 clk_fab vclk vdd 0 fabdrv
xt2 div4b rst div8 div8b vclk 0 tspc
xt3 div8b rst tap tapb vclk 0 tspc
xt4 tapb rst fbb fb vclk 0 tspc
xt5 fbb 0 fb2 fb2b vclk 0 tspc

* load clk_fab with the fabric and fb with the phase detector's input
xload clk_fab 0 cap_cmim w=11.4u l=11.4u
xlp fbl fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xln fbl fb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1

.control
foreach f 4.4e9 5.0e9 5.6e9 6.2e9
  alterparam fin=$f
  reset
  tran 3p 52n 0 3p
  echo "case fin $f"
  let clock = 0.48
  let half = v(vdd)[0] / 2

  * check that reset holds fb high, the state just after its rising edge
  meas tran fb_in_reset min v(fb) from=1n to=2n
  meas tran div8_in_reset max v(div8) from=1n to=2n

  * time the first rising fb edge after release in input periods
  meas tran first_fb when v(fb)=$&clock rise=1 td=2.03n
  let release_cycles = (first_fb - 2.03n) * $f
  print release_cycles

  * count every stage over the last 30 ns
  meas tran t_ck trig v(ck) val=$&clock rise=1 td=20n targ v(ck) val=$&clock rise=41 td=20n
  meas tran t_div4 trig v(div4) val=$&clock rise=1 td=20n targ v(div4) val=$&clock rise=21 td=20n
  meas tran t_fab trig v(clk_fab) val=$&half rise=1 td=20n targ v(clk_fab) val=$&half rise=21 td=20n
  meas tran t_tap trig v(tap) val=$&clock rise=1 td=20n targ v(tap) val=$&clock rise=6 td=20n
  meas tran t_fb trig v(fb) val=$&clock rise=1 td=20n targ v(fb) val=$&clock rise=3 td=20n
  meas tran t_fb2 trig v(fb2) val=$&half rise=1 td=20n targ v(fb2) val=$&half rise=2 td=20n
  let ratio_ck = t_ck / 40 * $f
  let ratio_div4 = t_div4 / 20 * $f
  let ratio_fab = t_fab / 20 * $f
  let ratio_tap = t_tap / 5 * $f
  let ratio_fb = t_fb / 2 * $f
  let ratio_fb2 = t_fb2 * $f
  print ratio_ck ratio_div4 ratio_fab ratio_tap ratio_fb ratio_fb2

  * check that each clock reaches both rails
  meas tran ck_low min v(ck) from=20n to=52n
  meas tran ck_high max v(ck) from=20n to=52n
  meas tran div4_low min v(div4) from=20n to=52n
  meas tran div4_high max v(div4) from=20n to=52n
  meas tran div8_low min v(div8) from=20n to=52n
  meas tran div8_high max v(div8) from=20n to=52n
  meas tran fb_low min v(fb) from=20n to=52n
  meas tran fb_high max v(fb) from=20n to=52n

  * measure the clk_fab edges and the supply currents over two fb periods
  let low = v(vdd)[0] * 0.1
  let high = v(vdd)[0] * 0.9
  meas tran fab_rise trig v(clk_fab) val=$&low rise=30 targ v(clk_fab) val=$&high rise=30
  let fb_periods = 64 / $f
  let stop = 20n + fb_periods
  meas tran i_vreg avg i(vreg) from=20n to=$&stop
  meas tran i_vclk avg i(vclk) from=20n to=$&stop
  meas tran i_vdd avg i(vdd) from=20n to=$&stop
end
.endc
