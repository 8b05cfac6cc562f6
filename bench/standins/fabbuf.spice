* fabbuf stand-in
.subckt fabbuf inp inn ck ibias vclk vss
bck ck vss v='v(vclk)*(0.5 + 0.5*tanh(40*(v(inp)-v(inn))))'
.ends fabbuf
