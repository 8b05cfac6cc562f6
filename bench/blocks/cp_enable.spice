* pump enable and clamp

* power and bias the pump
Vdd vdd 0 {vdd}
Vss vss 0 0
Vreg vreg 0 1.0
Ibias vdd ibias 50u
Vclampsrc vclampsrc 0 0.6
Rclamp vclampsrc vclamp 10k
Cclamp vclamp 0 100p

* hold both switches on the dump node
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}

* release the clamp at 60 ns, raise en at 100 ns
Vclamp clamp 0 pwl(0 {vdd} 60n {vdd} 61n 0)
Ven en 0 pwl(0 0 100n 0 101n {vdd})

Xcp up upb dn dnb en clamp trim1 trim0 ibias vclamp tune vdd vss cp
Xlpf tune vreg lpf

* start tune away from the clamp level
.ic v(tune)=0.9

.option method=trap
.control
tran 10p 300n 0 20p

* report the sink gate settling after en rises
meas tran tune_clamped find v(tune) at=60n
meas tran vbn_final find v(xcp.vbn) at=299n
let target = 0.95 * vbn_final
meas tran vbn_settled when v(xcp.vbn)=target rise=1 td=101n
let recovery = (vbn_settled - 101n) * 1e9
echo "sink gates at 95% $&recovery ns after en"
meas tran vbp_final find v(xcp.vbp) at=299n
meas tran vbp_off find v(xcp.vbp) at=99n
.endc
