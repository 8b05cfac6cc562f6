* pump leakage into tune while idle and while off

* power and bias the pump
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 50u
Vclampsrc vclampsrc 0 0.6
Rclamp vclampsrc vclamp 10k

* both switches on the dump node, as between comparisons in lock
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vclamp clamp 0 0
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}

* hold tune
Vtune tune 0 0.6

Xcp up upb dn dnb en clamp trim1 trim0 ibias vclamp tune vdd vss cp

.control
op
let supply = v(vdd)
set high = "$&supply"

* report the idle leakage with the pump enabled
op
let idle = i(Vtune) * 1e9
echo "idle_leakage_na = $&idle"

* report the leakage with en low and up held high
alter Ven dc = 0
alter Vup dc = $high
alter Vupb dc = 0
op
let upheld = i(Vtune) * 1e9
echo "off_up_leakage_na = $&upheld"

* report the leakage with en low and dn held high
alter Vup dc = 0
alter Vupb dc = $high
alter Vdn dc = $high
alter Vdnb dc = 0
op
let dnheld = i(Vtune) * 1e9
echo "off_dn_leakage_na = $&dnheld"
.endc
