* cp stand-in
* Ideal up and down currents of the reset trim code.
.subckt cp up upb dn dnb en clamp trim1 trim0 ibias vclamp tune vdd vss
.param icp=400u
gup vss tune cur='icp*(0.5 + 0.5*tanh(20*(v(up)-0.5*v(vdd))))'
gdn tune vss cur='icp*(0.5 + 0.5*tanh(20*(v(dn)-0.5*v(vdd))))'
rbias ibias vss 10k
.ends cp
