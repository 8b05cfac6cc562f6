* ldo_osc starting with the oscillator, bank and CML divider as its load
vsupply vdd 0 {vdd}
ven enr 0 pwl(0 0 50n 0 51n {vdd})
ren enr en 1k
vr vr 0 0.6
rr vr vref 10k
ib vdd ibias 10u
xldo vdd en vref ibias vreg 0 ldo

* bias currents of the oscillator and divider start with en
itail vdd itail pwl(0 0 50n 0 51n 50u)
icml vdd icml pwl(0 0 50n 0 51n 50u)

* tank on band 8 at mid tune, divider into fabbuf on its own 1.0 V supply
vtune tune_drive 0 0.6
vband3 band3 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
xcoil outp outn vreg coil
xvco outp outn itail 0 vdd 0 vco
xbank outp outn tune band3 band2 band1 band0 vreg vdd 0 bank
xwells outp outn 0 wells
xcmldiv outp outn div2p div2n icml vreg 0 cmldiv
vclk vclk 0 1.0
xfabbuf div2p div2n div2 vclk 0 fabbuf

* loop filter and pump with en low on tune, as in the loop; C1 follows the source through its own 1 ohm
rtune tune_drive tune 100
rhold tune_drive xlpf.mid 1
xlpf tune vreg lpf
iicp vdd icp dc 50u
vvclamp vclamp 0 dc 0.6
xcp 0 vdd 0 vdd 0 0 0 vdd icp vclamp tune vdd 0 cp

* a 1 ns kick across the tank stands in for the noise that starts it
ikick outp outn pwl(0 0 300n 0 300.5n 100u 301n 100u 301.5n 0)

.option method=trap
.tran 5p 0.8u 0 5p
.control
set num_threads=1
save v(vreg) v(outp) v(outn) i(vsupply)
run
meas tran vreg_before find v(vreg) at=299n
meas tran vreg_min min v(vreg) from=300n to=0.8u
meas tran vreg_max max v(vreg) from=300n to=0.8u
meas tran vreg_end avg v(vreg) from=0.75u to=0.8u
let swing = v(outp) - v(outn)
meas tran swing_end pp swing from=0.79u to=0.8u
meas tran supply_end avg i(vsupply) from=0.75u to=0.8u
let load_end = -supply_end
echo "before the oscillator starts: vreg $&vreg_before V"
echo "after the kick: vreg from $&vreg_min to $&vreg_max V, $&vreg_end V at 0.75 to 0.8 us"
echo "oscillator swing at the end $&swing_end V pk-pk differential, supply current $&load_end A"
.endc
