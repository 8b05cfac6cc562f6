* oscillator and divider stand-in for the settling run
* Phase domain: no 5 GHz waveform. The oscillator's frequency on one band is a table against tune - vreg
* (x0..x8 in V, f0..f8 in Hz, from the tank sweep at the corner), its phase is integrated in feedback cycles,
* and fb rises each time the phase passes a whole cycle, the divider delay later. The dividers are released at
* the time release, and the first fb edge follows it by delay. The tank's capacitance on tune is left out.
* Bench use only: this cell is never part of the IP.
.subckt oscdiv tune vreg vclk itail icml fb vss
+ release=10.3n delay=0.9n target=5e9 ireg=5m iclk=2m
+ x0=-1 x1=-0.75 x2=-0.5 x3=-0.25 x4=0 x5=0.25 x6=0.5 x7=0.75 x8=1
+ f0=5e9 f1=5e9 f2=5e9 f3=5e9 f4=5e9 f5=5e9 f6=5e9 f7=5e9 f8=5e9

* frequency less target, in MHz to keep the node small
bdeviation deviation vss v='(pwl(v(tune)-v(vreg), x0,f0, x1,f1, x2,f2, x3,f3, x4,f4, x5,f5, x6,f6, x7,f7, x8,f8) - target)/1e6'

* phase deviation in feedback cycles, integrated from the release
gphase vss drift cur='(time > release) * v(deviation) * 1e6 / 32'
cphase drift vss 1
* Hold the drift at zero for the operating point.
rphase drift vss 1e12

* Take the phase the divider delay back: the drift term is the first-order correction of the deviation over it.
bphase phase vss v='(time - release - delay) * target / 32 + v(drift) - delay * v(deviation) * 1e6 / 32'

* fb rises at each whole cycle after the release, with edges of about 40 ps
bfb drive vss v='v(vclk) * (0.5 + 0.5*tanh(60*sin(6.283185307*v(phase)))) * (0.5 + 0.5*tanh(60*(v(phase) + 0.25)))'
rfb drive fb 500

* regulator loads, falling to zero below 0.8 V so the operating point has no forced current
bload_reg vreg vss i='ireg * min(1, max(0, v(vreg) / 0.8))'
bload_clk vclk vss i='iclk * min(1, max(0, v(vclk) / 0.8))'

* bias loads: the tail mirror's and the CML divider's diodes
xtail itail itail tail_source vss sg13_lv_nmos w=4u l=1u ng=2
xtailsource tail_source vss vss rppd w=1e-6 l=6e-6 b=0
xcml icml icml vss vss sg13_lv_nmos w=2u l=0.3u ng=1
.ends oscdiv
