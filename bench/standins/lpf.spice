* lpf stand-in
.subckt lpf tune vreg
r1 tune mid 8.4k
c1 mid vreg 28p
c2 tune vreg 1.4p
.ends lpf
