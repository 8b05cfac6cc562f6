* tspc stand-in
.subckt tspc ck rst q qb vdd vss
.model sense adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model half d_tff(clk_delay=30p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p)
.model drive dac_bridge(out_low=0 out_high=1 t_rise=25p t_fall=25p)
.model high d_pullup(load=0)
asense [ck rst] [clock reset] sense
apull one high
ahalf one clock null reset dq dqb half
adrive [dq dqb] [lq lqb] drive
bq q vss v='v(vdd)*v(lq)'
bqb qb vss v='v(vdd)*v(lqb)'
.ends tspc
