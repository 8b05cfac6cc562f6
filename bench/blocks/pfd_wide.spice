* pfd wide threshold in pulse width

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

.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd}

.option method=trap
.control
op
let mid = v(vdd) / 2
set half = "$&mid"
destroy all

* step the offset outwards on each side; the pulse is the flop's low time, and wide is read in the second comparison
foreach step 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  let start = (1 + $step) * 1e-9
  alter @Vfbs[pulse] = [ 0 1.0 $&start 40p 40p 3.16n 6.4n ]
  tran 2p 13.6n 0 5p
  meas tran width trig v(xpfd.qbu) val=$half fall=1 td=6.0n targ v(xpfd.qbu) val=$half rise=1 td=6.0n
  meas tran flag find v(wide) at=13.5n
  let ns = width * 1e9
  let high = flag gt $half
  echo "side up offset $step ns pulse $&ns ns wide $&high"
end
foreach step 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60
  let start = (1 - $step) * 1e-9
  alter @Vfbs[pulse] = [ 0 1.0 $&start 40p 40p 3.16n 6.4n ]
  tran 2p 13.6n 0 5p
  meas tran width trig v(xpfd.qbd) val=$half fall=1 td=6.0n targ v(xpfd.qbd) val=$half rise=1 td=6.0n
  meas tran flag find v(wide) at=13.5n
  let ns = width * 1e9
  let high = flag gt $half
  echo "side dn offset $step ns pulse $&ns ns wide $&high"
end
.endc
