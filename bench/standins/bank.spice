* bank stand-in
* A phase integrator with a linear tuning law: top frequency, step a code and Kvco.
.subckt bank outp outn tune band3 band2 band1 band0 vreg vdd vss
.param ftop=5.29e9 fstep=35e6 kvco=223e6 swing=0.45
bcode code 0 v='8*(v(band3)>0.6) + 4*(v(band2)>0.6) + 2*(v(band1)>0.6) + (v(band0)>0.6)'
gphase 0 phase cur='(time>0)*6.283185307*(ftop - fstep*v(code) + kvco*(v(tune)-0.6))'
cphase phase 0 1
* Hold the phase at zero for the operating point.
rphase phase 0 1e9
bp drivep 0 v='v(vreg) + swing*sin(v(phase))'
bn driven 0 v='v(vreg) - swing*sin(v(phase))'
rp drivep outp 5
rn driven outn 5
.ends bank
