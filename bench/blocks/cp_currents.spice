* pump currents against tune

* power and bias the pump
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 50u
Vclampsrc vclampsrc 0 0.6
Rclamp vclampsrc vclamp 10k
Cclamp vclamp 0 100p

* set the controls
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vclamp clamp 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}

* hold tune
Vtune tune 0 0.6

Xcp up upb dn dnb en clamp trim1 trim0 ibias vclamp tune vdd vss cp

.option method=trap
.control
set wr_singlescale
set wr_vecnames

* read the corner's supply
op
let supply = v(vdd)
set high = "$&supply"
destroy all

let worst = 0
let code = 0
while code < 4
  * set the trim code
  if code = 0
    alter Vtrim1 dc = 0
    alter Vtrim0 dc = 0
  end
  if code = 1
    alter Vtrim1 dc = 0
    alter Vtrim0 dc = $high
  end
  if code = 2
    alter Vtrim1 dc = $high
    alter Vtrim0 dc = 0
  end
  if code = 3
    alter Vtrim1 dc = $high
    alter Vtrim0 dc = $high
  end

  * measure the up current alone
  alter Vup dc = $high
  alter Vupb dc = 0
  alter Vdn dc = 0
  alter Vdnb dc = $high
  dc Vtune 0.3 0.9 0.05
  let iup = i(Vtune)
  set upplot = $curplot

  * measure the down current alone
  alter Vup dc = 0
  alter Vupb dc = $high
  alter Vdn dc = $high
  alter Vdnb dc = 0
  dc Vtune 0.3 0.9 0.05
  let idn = -i(Vtune)
  let tune = v(tune)
  let mismatch = 200 * ({$upplot}.iup - idn) / ({$upplot}.iup + idn)
  let iup_ua = {$upplot}.iup * 1e6
  let idn_ua = idn * 1e6
  echo "code $&code"
  print tune iup_ua idn_ua mismatch
  let codeworst = vecmax(abs(mismatch))
  echo "code $&code worst mismatch $&codeworst %"
  if codeworst > worst
    let worst = codeworst
  end
  wrdata cp_currents_code$&code tune iup_ua idn_ua mismatch
  destroy all
  let code = code + 1
end
echo "worst mismatch $&worst %"

* check the source overdrive at the top code
alter Vtrim1 dc = $high
alter Vtrim0 dc = $high
alter Vup dc = $high
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $high
alter Vtune dc = 0.9
op
let vov = v(vdd) - v(xcp.vbp) - @n.xcp.xms.nsg13_lv_pmos[vth]
let vsd = v(vdd) - v(xcp.srcp)
print vov vsd @n.xcp.xms.nsg13_lv_pmos[vdss]
.endc
