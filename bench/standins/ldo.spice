* ldo stand-in
* vreg follows the 0.6 V reference through the cell's 3:5 divider
.subckt ldo vdd en vref ibias vreg vss
bout drive vss v='v(vref) / 0.6'
rout drive vreg 0.5
rbias ibias vss 50k
.ends ldo
