* pfd stand-in
* Tristate PFD of ideal flip-flops with a 150 ps reset path, and the reset held 0.4 ns after it, as in the cell.
.subckt pfd ref fb up upb dn dnb wide vdd vss
.model sense adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model store d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=5p fall_delay=5p)
.model both d_and(rise_delay=150p fall_delay=400p)
.model drive dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model high d_pullup(load=0)
asense [ref fb] [dref dfb] sense
apull one high
aup one dref null clear qup qupb store
adn one dfb null clear qdn qdnb store
aclear [qup qdn] clear both
adrive [qup qupb qdn qdnb] [lup lupb ldn ldnb] drive
bup up vss v='v(vdd)*v(lup)'
bupb upb vss v='v(vdd)*v(lupb)'
bdn dn vss v='v(vdd)*v(ldn)'
bdnb dnb vss v='v(vdd)*v(ldnb)'
rwide wide vss 1meg
* nodes that the loop bench sets at the start, as in the transistor cell
rqbu qbu vss 1meg
rqbd qbd vss 1meg
.ends pfd
