* pfd start states against its steady pulses

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk vclk 0 1.0

* ref edges at 1 ns and every 6.4 ns
Vrefs refs 0 pulse(0 {vdd} 1n 40p 40p 3.16n 6.4n)

* fb 0.2 and 0.4 ns after ref and before it
Vfblag fblag 0 pulse(0 1.0 1.2n 40p 40p 3.16n 6.4n)
Vfblead fblead 0 pulse(0 1.0 0.8n 40p 40p 3.16n 6.4n)
Vfblag4 fblag4 0 pulse(0 1.0 1.4n 40p 40p 3.16n 6.4n)
Vfblead4 fblead4 0 pulse(0 1.0 0.6n 40p 40p 3.16n 6.4n)

* one detector driving its pump, with its own input buffers and tune held at 0.6 V
.subckt stage refs fbs vdd vss vclk
Rref refs refr 50
Xrp1 refm refr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xrn1 refm refr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xrp2 ref refm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xrn2 ref refm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Rfb fbs fbr 50
Xfp1 fbm fbr vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
Xfn1 fbm fbr vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xfp2 fb fbm vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
Xfn2 fb fbm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpfd ref fb up upb dn dnb wide vdd vss pfd
Ibias vdd ibias 50u
Vclampsrc vclamp 0 0.6
Ven en 0 {vdd}
Vclamp clamp 0 0
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vtune tune 0 0.6
Xcp up upb dn dnb en clamp trim1 trim0 ibias vclamp tune vdd vss cp
.ends

Xidle_lag refs fblag vdd vss vclk stage
Xup_lag refs fblag vdd vss vclk stage
Xdn_lag refs fblag vdd vss vclk stage
Xboth_lag refs fblag vdd vss vclk stage
Xop_lag refs fblag vdd vss vclk stage
Xidle_lead refs fblead vdd vss vclk stage
Xup_lead refs fblead vdd vss vclk stage
Xdn_lead refs fblead vdd vss vclk stage
Xboth_lead refs fblead vdd vss vclk stage
Xop_lead refs fblead vdd vss vclk stage
Xidle_lag4 refs fblag4 vdd vss vclk stage
Xup_lag4 refs fblag4 vdd vss vclk stage
Xdn_lag4 refs fblag4 vdd vss vclk stage
Xboth_lag4 refs fblag4 vdd vss vclk stage
Xop_lag4 refs fblag4 vdd vss vclk stage
Xidle_lead4 refs fblead4 vdd vss vclk stage
Xup_lead4 refs fblead4 vdd vss vclk stage
Xdn_lead4 refs fblead4 vdd vss vclk stage
Xboth_lead4 refs fblead4 vdd vss vclk stage
Xop_lead4 refs fblead4 vdd vss vclk stage

* set the start states; the op copies start from the operating point alone
.ic v(xidle_lag.xpfd.qbu)={vdd} v(xidle_lag.xpfd.qbd)={vdd}
.ic v(xup_lag.xpfd.qbu)=0 v(xup_lag.xpfd.qbd)={vdd}
.ic v(xdn_lag.xpfd.qbu)={vdd} v(xdn_lag.xpfd.qbd)=0
.ic v(xboth_lag.xpfd.qbu)=0 v(xboth_lag.xpfd.qbd)=0
.ic v(xidle_lead.xpfd.qbu)={vdd} v(xidle_lead.xpfd.qbd)={vdd}
.ic v(xup_lead.xpfd.qbu)=0 v(xup_lead.xpfd.qbd)={vdd}
.ic v(xdn_lead.xpfd.qbu)={vdd} v(xdn_lead.xpfd.qbd)=0
.ic v(xboth_lead.xpfd.qbu)=0 v(xboth_lead.xpfd.qbd)=0
.ic v(xidle_lag4.xpfd.qbu)={vdd} v(xidle_lag4.xpfd.qbd)={vdd}
.ic v(xup_lag4.xpfd.qbu)=0 v(xup_lag4.xpfd.qbd)={vdd}
.ic v(xdn_lag4.xpfd.qbu)={vdd} v(xdn_lag4.xpfd.qbd)=0
.ic v(xboth_lag4.xpfd.qbu)=0 v(xboth_lag4.xpfd.qbd)=0
.ic v(xidle_lead4.xpfd.qbu)={vdd} v(xidle_lead4.xpfd.qbd)={vdd}
.ic v(xup_lead4.xpfd.qbu)=0 v(xup_lead4.xpfd.qbd)={vdd}
.ic v(xdn_lead4.xpfd.qbu)={vdd} v(xdn_lead4.xpfd.qbd)=0
.ic v(xboth_lead4.xpfd.qbu)=0 v(xboth_lead4.xpfd.qbd)=0

* a shunt on every node gives the dynamic nodes a DC value at -40 C
.option method=trap rshunt=1e12
.control
tran 2p 17.5n 0 5p

* compare windows 2 and 3 (ref edges 2 and 3, each +-3.2 ns) with the idle start's window 3
let failures = 0
let drifts = 0
let checked = 0
foreach offset lag lead lag4 lead4
  meas tran qsteady integ i(v.xidle_{$offset}.vtune) from=10.6n to=17.0n
  meas tran usteady integ v(xidle_{$offset}.up) from=10.6n to=17.0n
  meas tran dsteady integ v(xidle_{$offset}.dn) from=10.6n to=17.0n
  let qs = qsteady * 1e15
  let us = usteady / v(vdd)[0] * 1e12
  let ds = dsteady / v(vdd)[0] * 1e12
  echo "offset $offset: steady charge $&qs fC, up $&us ps, dn $&ds ps"
  foreach state idle up dn both op
    foreach window 1 2 3
      let t0 = 1e-9 + ($window - 1) * 6.4e-9 - 3.2e-9
      if t0 < 0
        let t0 = 0
      end
      let t1 = 1e-9 + ($window - 1) * 6.4e-9 + 3.2e-9
      meas tran qwin integ i(v.x{$state}_{$offset}.vtune) from=$&t0 to=$&t1
      meas tran uwin integ v(x{$state}_{$offset}.up) from=$&t0 to=$&t1
      meas tran dwin integ v(x{$state}_{$offset}.dn) from=$&t0 to=$&t1
      let q = qwin * 1e15
      let u = uwin / v(vdd)[0] * 1e12
      let d = dwin / v(vdd)[0] * 1e12
      * steady pulses are within 20 ps of the idle start's third window; the pump's charge is reported beside them
      let off = (abs(u - us) gt 20) or (abs(d - ds) gt 20)
      let drift = abs(q - qs) gt 10
      * count a window only once its measures exist, so a failed run cannot report zero failures
      if $window > 1
        let failures = failures + off
        let drifts = drifts + drift
        let checked = checked + 1 + 0 * off * drift
      end
      echo "start $state offset $offset window $window charge $&q fC up $&u ps dn $&d ps off $&off charge_off $&drift"
    end
  end
end
echo "start_checked = $&checked"
echo "start_failures = $&failures"
echo "charge_unsettled = $&drifts"
.endc
