* vco and bank Kvco per code over temperature

.param tune=0.6 b3=0 b2=0 b1=0 b0=0
.option method=trap

* supplies and bias
vvreg vreg 0 dc 1.0
vvdd vdd 0 dc {vdd}
vtune tune_drive 0 dc {tune}
ibias 0 ibias dc 50u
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

.ic v(outp)=1.1 v(outn)=0.9

.control
set num_threads=1
let codes = vector(16)
compose temps values -40 27 125
compose tunes values 0.4 0.5 0.55 0.65 0.75 0.85
let nc = length(codes)
let nt = length(tunes)
let itemp = 0
while itemp < 3
  let tc = temps[itemp]
  let ic = 0
  while ic < nc
    let code = codes[ic]
    * set the band bits from the code
    let bit3 = floor(code / 8)
    let bit2 = floor(code / 4) - 2 * bit3
    let bit1 = floor(code / 2) - 2 * floor(code / 4)
    let bit0 = code - 2 * floor(code / 2)
    alterparam b3 = $&bit3
    alterparam b2 = $&bit2
    alterparam b1 = $&bit1
    alterparam b0 = $&bit0
    let it = 0
    while it < nt
      let tv = tunes[it]
      alterparam tune = $&tv
      reset
      * set the temperature after the reset, which reloads the header's own
      option temp = $&tc

      * start-up, then 15 cycles
      tran 4p 7.6n 0 4p
      let ta = 0
      let tb = 0
      let vhi = 0
      let vlo = 0
      meas tran ta when v(diff)=0 rise=1 td=4n
      meas tran tb when v(diff)=0 rise=16 td=4n
      meas tran vhi max v(outp) from=4n to=7.6n
      meas tran vlo min v(outp) from=4n to=7.6n
      let freq = 15 / (tb - ta)
      echo "point $&tc $&code $&tv $&freq $&vhi $&vlo"
      let it = it + 1
    end
    let ic = ic + 1
  end
  let itemp = itemp + 1
end
.endc
