* divider and fabric clock chain
.option method=trap
.param fin=5e9

* give each block its own supply source to split the currents
vreg vreg 0 1.0
vbuf vclk_buf 0 1.0
vt1 vclk_t1 0 1.0
vt24 vclk_t24 0 1.0
vdrv vdd_drv 0 {vdd}
vdrvl vclk_drv 0 1.0
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* stand in for the tank, 100 ohm a side
vsp sp 0 sin(1.0 0.5 {fin})
vsn sn 0 sin(1.0 -0.5 {fin})
rsp sp inp 100
rsn sn inn 100

* hold tspc2 to tspc4 in reset for the first 1 ns
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)

* build the chain
xdiv inp inn divp divn ibias vreg 0 cmldiv
xbuf divp divn ck vclk_buf 0 fabbuf
xt1 ck 0 q1 qb1 vclk_t1 0 tspc
xdrv qb1 clk_fab vclk_drv vdd_drv 0 fabdrv
xt2 q1 rst q2 qb2 vclk_t24 0 tspc
xt3 q2 rst q3 qb3 vclk_t24 0 tspc
xt4 q3 rst fb qb4 vclk_t24 0 tspc
xt5 qb4 0 q5 qb5 vdd 0 tspc

* load clk_fab with the fabric wire and fb with a kit-size inverter
cfab clk_fab 0 200f
xlp fbl fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xln fbl fb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1

.control
set wr_singlescale
set wr_vecnames
foreach f 4.5e9 5.5e9 5.0e9
  alterparam fin=$f
  reset
  tran 4p 40n 0 4p
  let ddiv = v(divp) - v(divn)
  let half = v(vdd)[0] / 2
  let low = v(vdd)[0] * 0.1
  let high = v(vdd)[0] * 0.9

  * average the periods over the last 20 ns
  meas tran tdiv trig ddiv val=0 rise=1 td=18n targ ddiv val=0 rise=41 td=18n
  meas tran tck trig v(ck) val=0.5 rise=1 td=18n targ v(ck) val=0.5 rise=41 td=18n
  meas tran tfab trig v(clk_fab) val=$&half rise=1 td=18n targ v(clk_fab) val=$&half rise=21 td=18n
  meas tran tfb trig v(fb) val=0.5 rise=1 td=8n targ v(fb) val=0.5 rise=5 td=8n
  meas tran t5 trig v(q5) val=$&half rise=1 td=8n targ v(q5) val=$&half rise=2 td=8n
  let ratio_fab = tfab / 20 * $f
  let ratio_fb = tfb / 4 * $f
  let ratio_5 = t5 * $f
  print ratio_fab ratio_fb ratio_5

  * measure edges and supply currents
  meas tran rise_fab trig v(clk_fab) val=$&low rise=10 targ v(clk_fab) val=$&high rise=10
  meas tran fall_fab trig v(clk_fab) val=$&high fall=10 targ v(clk_fab) val=$&low fall=10
  meas tran ireg avg i(vreg) from=14.4n to=27.2n
  meas tran ibuf avg i(vbuf) from=14.4n to=27.2n
  meas tran it1 avg i(vt1) from=14.4n to=27.2n
  meas tran it24 avg i(vt24) from=14.4n to=27.2n
  meas tran idrv avg i(vdrv) from=14.4n to=27.2n
  meas tran ipre avg i(vdrvl) from=14.4n to=27.2n
  meas tran idd avg i(vdd) from=14.4n to=27.2n
  wrdata divider_chain_{$f}.dat ddiv v(ck) v(q1) v(qb1) v(q2) v(q3) v(fb) v(clk_fab) v(q5) v(rst)
end
.endc
