** regulator netlist whose amplifier input is not on fb, which the open-loop copy must refuse
.subckt ldo vdd en vref ibias vreg vss
*.PININFO vdd:B en:I vref:I ibias:I vreg:O vss:B
XMt tail ibias vss vss sg13_lv_nmos w=15.12u l=1u ng=2 m=1
XMin d1 fb2 tail vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1
XMref d2 vref tail vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1
XRb1 fb b1 vss rppd w=1e-6 l=70e-6 m=1 b=0
.ends
