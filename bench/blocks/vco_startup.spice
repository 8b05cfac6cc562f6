* vco start-up margin, swing and tail filter per code

.param b3=0 b2=0 b1=0 b0=0
.option method=trap

* supplies and bias
vvreg vreg 0 dc 1.0
vvdd vdd 0 dc {vdd}
vtune tune_drive 0 dc 0.6
ibias 0 ibias dc 50u ac 1
vb3 band3 0 dc {b3*vdd}
vb2 band2 0 dc {b2*vdd}
vb1 band1 0 dc {b1*vdd}
vb0 band0 0 dc {b0*vdd}

* loop filter and pump with en low on tune, as in the loop; C1 follows the source through its own 1 ohm
rtune tune_drive tune 100
rhold tune_drive xlpf.mid 1
xlpf tune vreg lpf
iicp vdd icp dc 50u
vvclamp vclamp 0 dc 0.6
xcp 0 vdd 0 vdd 0 0 0 vdd icp vclamp tune vdd 0 cp

* oscillator, bank, coil and divider input
xvco outp outn ibias 0 vdd 0 vco
xbank outp outn tune band3 band2 band1 band0 vreg vdd 0 bank
xwells outp outn 0 wells
xcoil outp outn vreg coil
cloadp outp 0 30f
cloadn outn 0 30f
bdiff diff 0 v=v(outp)-v(outn)
bvds vds 0 v=max(v(outp),v(outn))-v(xvco.tail)

* differential test current, which the balanced pair keeps apart from the common-mode current on ibias
iprobe outn outp dc 0 ac 1

.ic v(outp)=1.1 v(outn)=0.9

.control
set num_threads=1
let codes = vector(16)
let ic = 0
while ic < 16
  let code = codes[ic]
  set codev = $&code

  * set the band bits from the code
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset

  * pair conductances at the balanced operating point
  op
  let gm = @n.xvco.xm1.nsg13_lv_nmos[gm]
  let gds = @n.xvco.xm1.nsg13_lv_nmos[gds]
  let itail = -i(vvreg)
  set gmv = $&gm
  set gdsv = $&gds
  set itailv = $&itail

  * tank admittance where its susceptance crosses zero
  ac lin 801 3.5e9 6.5e9
  let ydiff = 1 / v(outp, outn)
  let yim = imag(ydiff)
  let yre = real(ydiff)
  let f0 = 0
  let gnet = 0
  meas ac f0 when yim=0 cross=1
  meas ac gnet find yre at=f0
  let gneg = ($gmv - $gdsv) / 2
  let gtank = gnet + gneg
  let margin = gneg / gtank
  echo "startup $codev $&f0 $gmv $gdsv $&gtank $&margin $itailv"

  * steady swing and the highest voltages on the pair
  tran 4p 7.6n 0 4p
  let vhi = 0
  let vlo = 0
  let vdsmax = 0
  let ivreg = 0
  meas tran vhi max v(outp) from=4n to=7.6n
  meas tran vlo min v(outp) from=4n to=7.6n
  meas tran vdsmax max v(vds) from=4n to=7.6n
  meas tran ivreg avg i(vvreg) from=4n to=7.6n
  let swing = (vhi - vlo) / 2
  let isupply = -ivreg
  echo "swing $codev $&swing $&vhi $&vlo $&vdsmax $&isupply"
  let ic = ic + 1
end

* tail mirror gate filter, from the diode's gate to the tail's gate
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
ac dec 40 100 100e6
let gain = vdb(xvco.nbias) - vdb(ibias)
let corner = 0
meas ac corner when gain=-3 fall=1
echo "filter $&corner"
.endc
