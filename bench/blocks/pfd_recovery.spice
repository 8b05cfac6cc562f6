* pfd recovery from a set dn with fb low

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk vclk 0 1.0

* ref through 50 ohm and two inverters on vdd
Vrefs refs 0 pulse(0 {vdd} 1n 40p 40p 3.16n 6.4n)
Rref refs refr 50
Xrp1 refm refr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xrn1 refm refr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xrp2 ref refm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xrn2 ref refm vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* fb leads ref by 4.4 ns, so each ref edge arrives with fb low and dn set
Vfbs fbs 0 pulse(0 1.0 3.0n 40p 40p 3.16n 6.4n)
Rfb fbs fbr 50
Xfp1 fbm fbr vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
Xfn1 fbm fbr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xfp2 fb fbm vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
Xfn2 fb fbm vss vss sg13_lv_nmos w=1u l=0.13u ng=1

Xpfd ref fb up upb dn dnb wide vdd vss pfd
Xul up vss cparasitic C=20f
Xubl upb vss cparasitic C=20f
Xdl dn vss cparasitic C=20f
Xdbl dnb vss cparasitic C=20f

* start with dn set and fb low
.ic v(xpfd.qbu)={vdd} v(xpfd.qbd)=0

.option method=trap
.control
tran 4p 40n 0 4p
* dn must clear at each ref edge, so it is low just before the next fb edge
meas tran dn_before_fb3 find v(dn) at=15.6n
meas tran dn_before_fb5 find v(dn) at=28.4n
meas tran up_before_fb5 find v(up) at=28.4n
meas tran dn_width trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=1 td=16.0n
quit
.endc
