* start of both regulators with the bandgap as their reference
Vdd vdd 0 dc {vdd}

* enable from logic on the 1.2 V rail, up at 0.2 us
Ven enx 0 pwl(0 0 200n 0 230n {vdd})
Ren enx en 1k
X1 vdd en icp itail icml ildo_osc ildo_clk vref vclamp 0 bias

* pump, oscillator and divider bias as diode loads
Xd1 icp icp 0 0 sg13_lv_nmos w=10u l=1u ng=2
Xd2 itail itail 0 0 sg13_lv_nmos w=10u l=1u ng=2
Xd3 icml icml 0 0 sg13_lv_nmos w=10u l=1u ng=2

* ldo_osc at 6 mA and ldo_clk at 1.1 mA, resistive so that both start from 0 V
Rl1 vreg 0 167
Xosc vdd en vref ildo_osc vreg 0 ldo
Rl2 vclk 0 909
Xclk vdd en vref ildo_clk vclk 0 ldo

.option method=trap
.tran 1n 4.2u
.control
set num_threads=1
run
let failed = 0
define missing(v) (v < -900)

* peaks during start, and the time spent above 1.05 V
foreach node x1.vbg vref vreg vclk
  let peak = -999
  let t_peak = -999
  meas tran peak max v($node) from=0.23u to=4.2u
  let level = peak - 1u
  meas tran t_peak when v($node)=level rise=1 from=0.23u to=4.2u
  if missing(peak) | missing(t_peak)
    let failed = 1
  end
  let after = t_peak - 0.23u
  echo "peak $node: $&peak V, $&after s after en"
end

* start: last entry into 1% of the final value, from en at 0.23 us
foreach node vreg vclk
  let final = -999
  let t_in = -999
  meas tran final find v($node) at=4.2u
  let dev = abs(v($node) - final) - 0.01 * final
  meas tran t_in when dev=0 fall=last from=0.23u to=4.2u
  if missing(final) | missing(t_in)
    let failed = 1
  end
  let start = t_in - 0.23u
  echo "start $node: final $&final V, within 1% $&start s after en"
end

* time above 1.05 V, zero when never crossed
foreach node vreg vclk
  let above = (v($node) gt 1.05) * 1
  let span = integ(above)
  let total = span[length(span) - 1]
  echo "above 1.05 V $node: $&total s"
end

let vref_final = -999
meas tran vref_final find v(vref) at=4.2u
if missing(vref_final)
  let failed = 1
end
echo "vref final: $&vref_final V"

if failed
  echo "ERROR: a start measure failed"
end
.endc
