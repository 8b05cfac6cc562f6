* fabric and feedback path delay against supply
.option method=trap
.param fin=5e9 dvclk=0 dvdd=0

* step vclk or the fabdrv supply at 20 ns from the regulated 1.0 V and the raw rail
vreg vreg_source 0 1.0
rreg vreg_source vreg 1
vclk vclk_source 0 pwl(0 1.0 20n 1.0 20.2n {1.0+dvclk})
rclk vclk_source vclk 1
vdrv vdd_drv_source 0 pwl(0 {vdd} 20n {vdd} 20.2n {vdd+dvdd})
rdrv vdd_drv_source vdd_drv 1
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* stand in for the tank, 0.35 V a side behind 100 ohm
vsp sp 0 sin(1.0 0.35 {fin})
vsn sn 0 sin(1.0 -0.35 {fin})
rsp sp inp 100
rsn sn inn 100

* build the chain as the top level wires it, with its loads
xdiv inp inn divp divn ibias vreg 0 cmldiv
xbuf divp divn ck ibias vclk 0 fabbuf
xt1 ck 0 div4 div4b vclk 0 tspc
xdrv div4 clk_fab vclk vdd_drv 0 fabdrv
xt2 div4b 0 div8 div8b vclk 0 tspc
xt3 div8b 0 tap tapb vclk 0 tspc
xt4 tapb 0 fbb fb vclk 0 tspc
xt5 fbb 0 fb2 fb2b vclk 0 tspc
xload clk_fab 0 cap_cmim w=11.4u l=11.4u
xlp fbl fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xln fbl fb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1

* fabbuf inverts, so each rising ck is launched by a falling divider crossing
.control

* run at the nominal supplies
alterparam dvclk=0
alterparam dvdd=0
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2
let clock = v(vclk)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 600p
meas tran fab_div4 when v(div4)=$&clock fall=1 td=$&window
let window = fab_div4 - 350p
meas tran fab_ck when v(ck)=$&clock rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=$&clock rise=1 td=26n
let window = fb_out - 600p
meas tran fb_tapb when v(tapb)=$&clock rise=1 td=$&window
let window = fb_tapb - 600p
meas tran fb_div8b when v(div8b)=$&clock rise=1 td=$&window
let window = fb_div8b - 600p
meas tran fb_div4b when v(div4b)=$&clock rise=1 td=$&window
let window = fb_div4b - 350p
meas tran fb_ck when v(ck)=$&clock rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let nominal_fab = (fab_out - fab_div) * 1e12
let nominal_fb = (fb_out - fb_div) * 1e12
let nominal_drv = (fab_out - fab_div4) * 1e12
let nominal_fab_edge = fab_out * 1e12
let nominal_fb_edge = fb_out * 1e12
echo "case nominal"
print nominal_fab nominal_fb nominal_drv
set nominal_fab_edge = "$&nominal_fab_edge"
set nominal_fb_edge = "$&nominal_fb_edge"

* raise vclk by 10 mV
alterparam dvclk=0.01
alterparam dvdd=0
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2
let clock = v(vclk)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 600p
meas tran fab_div4 when v(div4)=$&clock fall=1 td=$&window
let window = fab_div4 - 350p
meas tran fab_ck when v(ck)=$&clock rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=$&clock rise=1 td=26n
let window = fb_out - 600p
meas tran fb_tapb when v(tapb)=$&clock rise=1 td=$&window
let window = fb_tapb - 600p
meas tran fb_div8b when v(div8b)=$&clock rise=1 td=$&window
let window = fb_div8b - 600p
meas tran fb_div4b when v(div4b)=$&clock rise=1 td=$&window
let window = fb_div4b - 350p
meas tran fb_ck when v(ck)=$&clock rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let vclk_up_fab = (fab_out - fab_div) * 1e12
let vclk_up_fb = (fb_out - fb_div) * 1e12
let vclk_up_drv = (fab_out - fab_div4) * 1e12
let vclk_up_fab_edge = fab_out * 1e12
let vclk_up_fb_edge = fb_out * 1e12
echo "case vclk_up"
print vclk_up_fab vclk_up_fb vclk_up_drv
set vclk_up_fab_edge = "$&vclk_up_fab_edge"
set vclk_up_fb_edge = "$&vclk_up_fb_edge"

* lower vclk by 10 mV
alterparam dvclk=-0.01
alterparam dvdd=0
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2
let clock = v(vclk)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 600p
meas tran fab_div4 when v(div4)=$&clock fall=1 td=$&window
let window = fab_div4 - 350p
meas tran fab_ck when v(ck)=$&clock rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=$&clock rise=1 td=26n
let window = fb_out - 600p
meas tran fb_tapb when v(tapb)=$&clock rise=1 td=$&window
let window = fb_tapb - 600p
meas tran fb_div8b when v(div8b)=$&clock rise=1 td=$&window
let window = fb_div8b - 600p
meas tran fb_div4b when v(div4b)=$&clock rise=1 td=$&window
let window = fb_div4b - 350p
meas tran fb_ck when v(ck)=$&clock rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let vclk_down_fab = (fab_out - fab_div) * 1e12
let vclk_down_fb = (fb_out - fb_div) * 1e12
let vclk_down_drv = (fab_out - fab_div4) * 1e12
let vclk_down_fab_edge = fab_out * 1e12
let vclk_down_fb_edge = fb_out * 1e12
echo "case vclk_down"
print vclk_down_fab vclk_down_fb vclk_down_drv
set vclk_down_fab_edge = "$&vclk_down_fab_edge"
set vclk_down_fb_edge = "$&vclk_down_fb_edge"

* raise the fabdrv supply by 10 mV
alterparam dvclk=0
alterparam dvdd=0.01
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2
let clock = v(vclk)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 600p
meas tran fab_div4 when v(div4)=$&clock fall=1 td=$&window
let window = fab_div4 - 350p
meas tran fab_ck when v(ck)=$&clock rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=$&clock rise=1 td=26n
let window = fb_out - 600p
meas tran fb_tapb when v(tapb)=$&clock rise=1 td=$&window
let window = fb_tapb - 600p
meas tran fb_div8b when v(div8b)=$&clock rise=1 td=$&window
let window = fb_div8b - 600p
meas tran fb_div4b when v(div4b)=$&clock rise=1 td=$&window
let window = fb_div4b - 350p
meas tran fb_ck when v(ck)=$&clock rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let vdd_up_fab = (fab_out - fab_div) * 1e12
let vdd_up_fb = (fb_out - fb_div) * 1e12
let vdd_up_drv = (fab_out - fab_div4) * 1e12
let vdd_up_fab_edge = fab_out * 1e12
let vdd_up_fb_edge = fb_out * 1e12
echo "case vdd_up"
print vdd_up_fab vdd_up_fb vdd_up_drv
set vdd_up_fab_edge = "$&vdd_up_fab_edge"
set vdd_up_fb_edge = "$&vdd_up_fb_edge"

* lower the fabdrv supply by 10 mV
alterparam dvclk=0
alterparam dvdd=-0.01
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2
let clock = v(vclk)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 600p
meas tran fab_div4 when v(div4)=$&clock fall=1 td=$&window
let window = fab_div4 - 350p
meas tran fab_ck when v(ck)=$&clock rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=$&clock rise=1 td=26n
let window = fb_out - 600p
meas tran fb_tapb when v(tapb)=$&clock rise=1 td=$&window
let window = fb_tapb - 600p
meas tran fb_div8b when v(div8b)=$&clock rise=1 td=$&window
let window = fb_div8b - 600p
meas tran fb_div4b when v(div4b)=$&clock rise=1 td=$&window
let window = fb_div4b - 350p
meas tran fb_ck when v(ck)=$&clock rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let vdd_down_fab = (fab_out - fab_div) * 1e12
let vdd_down_fb = (fb_out - fb_div) * 1e12
let vdd_down_drv = (fab_out - fab_div4) * 1e12
let vdd_down_fab_edge = fab_out * 1e12
let vdd_down_fb_edge = fb_out * 1e12
echo "case vdd_down"
print vdd_down_fab vdd_down_fb vdd_down_drv
set vdd_down_fab_edge = "$&vdd_down_fab_edge"
set vdd_down_fb_edge = "$&vdd_down_fb_edge"

* take the sensitivities in ps/mV over the 20 mV span from the edge times, since the tank edges are fixed
let fab_vclk = ($vclk_up_fab_edge - $vclk_down_fab_edge) / 20
let fb_vclk = ($vclk_up_fb_edge - $vclk_down_fb_edge) / 20
let fab_vdd = ($vdd_up_fab_edge - $vdd_down_fab_edge) / 20
let fb_vdd = ($vdd_up_fb_edge - $vdd_down_fb_edge) / 20
print fab_vclk fb_vclk fab_vdd fb_vdd
.endc
