* cmldiv stand-in
.subckt cmldiv inp inn outp outn ibias vreg vss
.model sense adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
.model half d_tff(clk_delay=20p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p)
.model drive dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model high d_pullup(load=0)
bin diff 0 v='v(inp)-v(inn)'
asense [diff] [clock] sense
apull one high
ahalf one clock null null q qb half
adrive [q qb] [lq lqb] drive
bp outp 0 v='v(vreg) - 0.3 + 0.3*v(lq)'
bn outn 0 v='v(vreg) - 0.3 + 0.3*v(lqb)'
rbias ibias vss 10k
.ends cmldiv
