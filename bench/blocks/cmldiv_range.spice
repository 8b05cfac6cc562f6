* cmldiv division range with its buffer load
.option method=trap
.param fin=5e9

* supply and bias
vreg vreg 0 1.0
vclk vclk 0 1.0
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* stand in for the tank, 100 ohm a side
vsp sp 0 sin(1.0 0.5 {fin})
vsn sn 0 sin(1.0 -0.5 {fin})
rsp sp inp 100
rsn sn inn 100

xdiv inp inn divp divn ibias vreg 0 cmldiv
xbuf divp divn ck vclk 0 fabbuf

.control
foreach f 3e9 4e9 4.5e9 5e9 5.5e9 6e9 6.5e9
  alterparam fin=$f
  reset
  tran 2p 10n 0 2p
  let ddiv = v(divp) - v(divn)

  * time six output periods, 12 input periods when it divides
  echo "input $f Hz"
  meas tran six_periods trig ddiv val=0 rise=5 targ ddiv val=0 rise=11
  meas tran six_ck trig v(ck) val=0.5 rise=5 targ v(ck) val=0.5 rise=11
  meas tran swing max ddiv from=4n to=10n
  meas tran ck_low min v(ck) from=4n to=10n
  meas tran ck_high max v(ck) from=4n to=10n
end
.endc
