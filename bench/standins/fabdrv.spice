* fabdrv stand-in
.subckt fabdrv in out vclk vdd vss
bout drive vss v='v(vdd)*(0.5 + 0.5*tanh(40*(v(in)-0.5*v(vclk))))'
rout drive out 50
.ends fabdrv
