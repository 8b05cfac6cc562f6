* pfd pulse widths and wide flag

* power the pump, which is the load
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk vclk 0 1.0
Ibias vdd ibias 50u
Vclampsrc vclamp 0 0.6
Ven en 0 {vdd}
Vclamp clamp 0 0
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vtune tune 0 0.6

* drive ref through 50 ohm and two inverters on vdd
Vrefs refs 0 pulse(0 {vdd} 1n 40p 40p 3.16n 6.4n)
Rref refs refr 50
Xrp1 refm refr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xrn1 refm refr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xrp2 ref refm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xrn2 ref refm vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* drive fb through 50 ohm and two inverters on vclk
Vfbs fbs 0 pulse(0 1.0 1n 40p 40p 3.16n 6.4n)
Rfb fbs fbr 50
Xfp1 fbm fbr vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
Xfn1 fbm fbr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xfp2 fb fbm vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
Xfn2 fb fbm vss vss sg13_lv_nmos w=1u l=0.13u ng=1

Xpfd ref fb up upb dn dnb wide vdd vss pfd
Xcp up upb dn dnb en clamp trim1 trim0 ibias vclamp tune vdd vss cp

* start both flops idle, because their dynamic nodes have no DC value
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd}

.option method=trap
.control
set noaskquit
op
let supply = v(vdd)
let half = supply / 2
set mid = "$&half"
destroy all
echo "offset_ns up_ps upb_ps dn_ps wide charge_fc"
foreach offset -1.0 -0.6 -0.45 -0.35 -0.25 0 0.25 0.35 0.45 0.6 1.0
  * move the fb edge, later for a positive offset
  let start = (1 + $offset) * 1e-9
  alter @Vfbs[pulse] = [ 0 1.0 $&start 40p 40p 3.16n 6.4n ]
  tran 1p 20n 0 4p
  * measure in the third reference cycle
  meas tran upw trig v(up) val=$mid rise=1 td=12.3n targ v(up) val=$mid fall=1 td=12.3n
  meas tran upbw trig v(upb) val=$mid fall=1 td=12.3n targ v(upb) val=$mid rise=1 td=12.3n
  meas tran dnw trig v(dn) val=$mid rise=1 td=12.3n targ v(dn) val=$mid fall=1 td=12.3n
  meas tran wideflag find v(wide) at=18.9n
  meas tran charge integ i(Vtune) from=12.3n to=18.9n
  let upps = upw * 1e12
  let dnps = dnw * 1e12
  let upbps = upbw * 1e12
  let qfc = charge * 1e15
  echo "$offset $&upps $&upbps $&dnps $&wideflag $&qfc"
  destroy all
end

* measure the drive skew at zero offset
alter @Vfbs[pulse] = [ 0 1.0 1n 40p 40p 3.16n 6.4n ]
tran 1p 20n 0 4p
meas tran uprise when v(up)=$mid rise=1 td=12.3n
meas tran upbfall when v(upb)=$mid fall=1 td=12.3n
meas tran dnrise when v(dn)=$mid rise=1 td=12.3n
meas tran dnbfall when v(dnb)=$mid fall=1 td=12.3n
let upskew = (upbfall - uprise) * 1e12
let dnskew = (dnbfall - dnrise) * 1e12
echo "skew up $&upskew ps dn $&dnskew ps"

* time the wide sampling edge from ref
meas tran refedge when v(ref)=$mid rise=1 td=12.3n
meas tran sampling when v(xpfd.late)=$mid rise=1 td=12.3n
let sampleps = (sampling - refedge) * 1e12
echo "sampling $&sampleps ps after ref"
.endc
