* 10 mV pk-pk supply ripple at 1.14 V, both instances at their loads
.param fr=1e6
Vdd vdd 0 dc 1.14 sin(1.14 5m {fr})
Ven enr 0 1.2
Ren enr en 1k
Vr vr 0 0.6

* ldo_osc at 6 mA and ldo_clk at 3 mA
Rr1 vr vref1 10k
Ib1 vdd ibias1 10u
Il1 vreg 0 6m
X1 vdd en vref1 ibias1 vreg 0 ldo
Rr2 vr vref2 10k
Ib2 vdd ibias2 10u
Il2 vclk 0 3m
X2 vdd en vref2 ibias2 vclk 0 ldo

.option method=trap
.control
set num_threads=1

* measure over the last two cycles, after the first microsecond
foreach f 1e6 5e6 20e6 50e6
  alterparam fr=$f
  reset
  let period = 1 / $f
  let t_end = 1e-6 + 2 * period
  let t_step = period / 200
  tran $&t_step $&t_end 0 $&t_step
  meas tran vin_pp pp v(vdd) from=1e-6 to=t_end
  meas tran vreg_pp pp v(vreg) from=1e-6 to=t_end
  meas tran vclk_pp pp v(vclk) from=1e-6 to=t_end
  let rej_reg = -db(vreg_pp / vin_pp)
  let rej_clk = -db(vclk_pp / vin_pp)
  echo "ripple at $f Hz: vreg $&vreg_pp V pk-pk ($&rej_reg dB), vclk $&vclk_pp V pk-pk ($&rej_clk dB)"
end
.endc
