* vco stand-in
* The bank stand-in carries the oscillation; this one only loads the tail bias.
.subckt vco outp outn ibias clamp vdd vss
rbias ibias vss 10k
.ends vco
