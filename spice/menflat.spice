* menflat analog top
* The logic drives en_bias to hold, and reads fb, tap, wide, ref2 and fb2.
.subckt menflat vdd vss ref en_bias en_ldo en_cp clamp band3 band2 band1 band0 trim1 trim0 hold
+ clk_fab fb tap wide ref2 fb2

* bias and regulators
xbias vdd en_bias icp itail icml ildo_osc ildo_clk vref vclamp vss bias
xldo_osc vdd en_ldo vref ildo_osc vreg vss ldo
xldo_clk vdd en_ldo vref ildo_clk vclk vss ldo

* tank
xcoil outp outn vreg coil
xvco outp outn itail clamp vdd vss vco
xbank outp outn tune band3 band2 band1 band0 vreg vdd vss bank
xwells outp outn vss wells

* dividers and fabric path
xcmldiv outp outn div2p div2n icml vreg vss cmldiv
xfabbuf div2p div2n div2 icml vclk vss fabbuf
xtspc1 div2 vss div4 div4b vclk vss tspc
xfabdrv div4 clk_fab vclk vdd vss fabdrv

* Clock each stage from the previous qb and take fb from qb, so the reset state is the one just after a rising fb edge.
xtspc2 div4b hold div8 div8b vclk vss tspc
xtspc3 div8b hold tap tapb vclk vss tspc
xtspc4 tapb hold fbb fb vclk vss tspc

* Clock tspc5 from fbb, so fb2 moves on the falling edge of fb. It runs on vclk, because on 1.2 V its clock
* PMOS see only 0.18 V off at the fast process and 125 C, and it passed fb through undivided there.
xtspc5 fbb vss fb2 fb2b vclk vss tspc
xtspc_ref ref vss ref2 ref2b vdd vss tspc

* phase detector, pump and filter
xpfd ref fb up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb en_cp clamp trim1 trim0 icp vclamp tune vdd vss cp
xlpf tune vreg lpf
.ends menflat
