* fabric and feedback path delay against supply
.option method=trap
.param fin=5e9 dvclk=0 dvdd=0

* step the supplies at 20 ns, so every case starts alike
vreg vreg 0 1.0
vclk vclk 0 pwl(0 1.0 20n 1.0 20.2n {1.0+dvclk})
vdrv vdd_drv 0 pwl(0 {vdd} 20n {vdd} 20.2n {vdd+dvdd})
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* stand in for the tank, 100 ohm a side
vsp sp 0 sin(1.0 0.5 {fin})
vsn sn 0 sin(1.0 -0.5 {fin})
rsp sp inp 100
rsn sn inn 100

* build the chain with its loads
xdiv inp inn divp divn ibias vreg 0 cmldiv
xbuf divp divn ck vclk 0 fabbuf
xt1 ck 0 q1 qb1 vclk 0 tspc
xdrv qb1 clk_fab vclk vdd_drv 0 fabdrv
xt2 q1 0 q2 qb2 vclk 0 tspc
xt3 q2 0 q3 qb3 vclk 0 tspc
xt4 q3 0 fb qb4 vclk 0 tspc
xt5 qb4 0 q5 qb5 vdd 0 tspc
cfab clk_fab 0 200f
xlp fbl fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xln fbl fb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1

.control

* run at the nominal supplies
alterparam dvclk=0
alterparam dvdd=0
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 700p
meas tran fab_qb1 when v(qb1)=0.5 fall=1 td=$&window
let window = fab_qb1 - 350p
meas tran fab_ck when v(ck)=0.5 rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=0.5 rise=1 td=26n
let window = fb_out - 1n
meas tran fb_q3 when v(q3)=0.5 rise=1 td=$&window
let window = fb_q3 - 1n
meas tran fb_q2 when v(q2)=0.5 rise=1 td=$&window
let window = fb_q2 - 700p
meas tran fb_q1 when v(q1)=0.5 rise=1 td=$&window
let window = fb_q1 - 350p
meas tran fb_ck when v(ck)=0.5 rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let nominal_fab = (fab_out - fab_div) * 1e12
let nominal_fb = (fb_out - fb_div) * 1e12
let nominal_drv = (fab_out - fab_qb1) * 1e12
echo "case nominal"
print nominal_fab nominal_fb nominal_drv
set nominal_fab = "$&nominal_fab"
set nominal_fb = "$&nominal_fb"

* raise vclk by 10 mV
alterparam dvclk=0.01
alterparam dvdd=0
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 700p
meas tran fab_qb1 when v(qb1)=0.5 fall=1 td=$&window
let window = fab_qb1 - 350p
meas tran fab_ck when v(ck)=0.5 rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=0.5 rise=1 td=26n
let window = fb_out - 1n
meas tran fb_q3 when v(q3)=0.5 rise=1 td=$&window
let window = fb_q3 - 1n
meas tran fb_q2 when v(q2)=0.5 rise=1 td=$&window
let window = fb_q2 - 700p
meas tran fb_q1 when v(q1)=0.5 rise=1 td=$&window
let window = fb_q1 - 350p
meas tran fb_ck when v(ck)=0.5 rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let vclk_up_fab = (fab_out - fab_div) * 1e12
let vclk_up_fb = (fb_out - fb_div) * 1e12
let vclk_up_drv = (fab_out - fab_qb1) * 1e12
echo "case vclk_up"
print vclk_up_fab vclk_up_fb vclk_up_drv
set vclk_up_fab = "$&vclk_up_fab"
set vclk_up_fb = "$&vclk_up_fb"

* lower vclk by 10 mV
alterparam dvclk=-0.01
alterparam dvdd=0
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 700p
meas tran fab_qb1 when v(qb1)=0.5 fall=1 td=$&window
let window = fab_qb1 - 350p
meas tran fab_ck when v(ck)=0.5 rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=0.5 rise=1 td=26n
let window = fb_out - 1n
meas tran fb_q3 when v(q3)=0.5 rise=1 td=$&window
let window = fb_q3 - 1n
meas tran fb_q2 when v(q2)=0.5 rise=1 td=$&window
let window = fb_q2 - 700p
meas tran fb_q1 when v(q1)=0.5 rise=1 td=$&window
let window = fb_q1 - 350p
meas tran fb_ck when v(ck)=0.5 rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let vclk_down_fab = (fab_out - fab_div) * 1e12
let vclk_down_fb = (fb_out - fb_div) * 1e12
let vclk_down_drv = (fab_out - fab_qb1) * 1e12
echo "case vclk_down"
print vclk_down_fab vclk_down_fb vclk_down_drv
set vclk_down_fab = "$&vclk_down_fab"
set vclk_down_fb = "$&vclk_down_fb"

* raise the fabdrv vdd by 10 mV
alterparam dvclk=0
alterparam dvdd=0.01
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 700p
meas tran fab_qb1 when v(qb1)=0.5 fall=1 td=$&window
let window = fab_qb1 - 350p
meas tran fab_ck when v(ck)=0.5 rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=0.5 rise=1 td=26n
let window = fb_out - 1n
meas tran fb_q3 when v(q3)=0.5 rise=1 td=$&window
let window = fb_q3 - 1n
meas tran fb_q2 when v(q2)=0.5 rise=1 td=$&window
let window = fb_q2 - 700p
meas tran fb_q1 when v(q1)=0.5 rise=1 td=$&window
let window = fb_q1 - 350p
meas tran fb_ck when v(ck)=0.5 rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let vdd_up_fab = (fab_out - fab_div) * 1e12
let vdd_up_fb = (fb_out - fb_div) * 1e12
let vdd_up_drv = (fab_out - fab_qb1) * 1e12
echo "case vdd_up"
print vdd_up_fab vdd_up_fb vdd_up_drv
set vdd_up_fab = "$&vdd_up_fab"
set vdd_up_fb = "$&vdd_up_fb"

* lower the fabdrv vdd by 10 mV
alterparam dvclk=0
alterparam dvdd=-0.01
reset
tran 1p 34n 0 1p
let ddiv = v(divp) - v(divn)
let half = v(vdd_drv)[length(time) - 1] / 2

* walk each output edge back to the divider edge that launched it
meas tran fab_out when v(clk_fab)=$&half rise=1 td=26n
let window = fab_out - 700p
meas tran fab_qb1 when v(qb1)=0.5 fall=1 td=$&window
let window = fab_qb1 - 350p
meas tran fab_ck when v(ck)=0.5 rise=1 td=$&window
let window = fab_ck - 350p
meas tran fab_div when ddiv=0 fall=1 td=$&window
meas tran fb_out when v(fb)=0.5 rise=1 td=26n
let window = fb_out - 1n
meas tran fb_q3 when v(q3)=0.5 rise=1 td=$&window
let window = fb_q3 - 1n
meas tran fb_q2 when v(q2)=0.5 rise=1 td=$&window
let window = fb_q2 - 700p
meas tran fb_q1 when v(q1)=0.5 rise=1 td=$&window
let window = fb_q1 - 350p
meas tran fb_ck when v(ck)=0.5 rise=1 td=$&window
let window = fb_ck - 350p
meas tran fb_div when ddiv=0 fall=1 td=$&window
let vdd_down_fab = (fab_out - fab_div) * 1e12
let vdd_down_fb = (fb_out - fb_div) * 1e12
let vdd_down_drv = (fab_out - fab_qb1) * 1e12
echo "case vdd_down"
print vdd_down_fab vdd_down_fb vdd_down_drv
set vdd_down_fab = "$&vdd_down_fab"
set vdd_down_fb = "$&vdd_down_fb"

* take sensitivities in ps/mV over the 20 mV span. Each run is its own plot, so the delays travel in variables.
let fab_vclk = ($vclk_up_fab - $vclk_down_fab) / 20
let fb_vclk = ($vclk_up_fb - $vclk_down_fb) / 20
let fab_vdd = ($vdd_up_fab - $vdd_down_fab) / 20
let fb_vdd = ($vdd_up_fb - $vdd_down_fb) / 20
print fab_vclk fb_vclk fab_vdd fb_vdd
.endc
