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
save all @n.xcp.xmk.nsg13_lv_nmos[ids] @n.xcp.xms.nsg13_lv_pmos[ids]
tran 10p 300n 0 20p
let isink = @n.xcp.xmk.nsg13_lv_nmos[ids]
let isource = @n.xcp.xms.nsg13_lv_pmos[ids]

* report the clamp and the currents while off
meas tran tune_clamped find v(tune) at=60n
meas tran sink_off find isink at=99n
meas tran source_off find isource at=99n

* time the sink and the source to within 5% of their final currents after en rises
meas tran sink_final find isink at=299n
meas tran source_final find isource at=299n
let sink_target = 0.95 * sink_final
let source_target = 0.95 * source_final
meas tran sink_settled when isink=sink_target rise=last
meas tran source_settled when isource=source_target rise=last
let sink_recovery = (sink_settled - 101n) * 1e9
let source_recovery = (source_settled - 101n) * 1e9
echo "sink within 5% $&sink_recovery ns after en, source $&source_recovery ns"
meas tran vbn_final find v(xcp.vbn) at=299n
meas tran vbn_off find v(xcp.vbn) at=99n
meas tran vbp_final find v(xcp.vbp) at=299n
.endc
