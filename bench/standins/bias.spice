* bias stand-in
.subckt bias vdd en icp itail icml ildo_osc ildo_clk vref vclamp vss
iicp vdd icp 50u
iitail vdd itail 50u
iicml vdd icml 50u
iildo_osc vdd ildo_osc 10u
iildo_clk vdd ildo_clk 10u
vvref vref vss 0.6
vvclamp vclamp vss 0.6
.ends bias
