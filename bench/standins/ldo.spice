* ldo stand-in
.subckt ldo vdd en vref ibias vreg vss
bout drive vss v='v(vref)'
rout drive vreg 0.5
rbias ibias vss 50k
.ends ldo
