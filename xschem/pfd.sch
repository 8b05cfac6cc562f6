v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XR1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=refb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ref buffer} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=XR1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=refb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=XR2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=refi}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=refb}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=XR2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=refi}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=refb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=XF1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=fbb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {fb from 1.0 V, threshold near 0.5 V, pmos never fully on} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=XF1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=fbb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=XF2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=fbi}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=fbb}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=XF2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=fbi}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=fbb}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MU1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=yU}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=refi}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {precharge while the clock is low} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MU2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=yU}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vss}
T {reset discharges y} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MU3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=qbu}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=yU}
C {lab_pin.sym} 620 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
T {qb rises on reset} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MU4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=qbu}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=refi}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=sU}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
T {qb falls on the clock edge} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MU5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=sU}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=yU}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MD1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=yD}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=fbi}
C {lab_pin.sym} 1520 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
T {precharge while the clock is low} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=yD}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vss}
T {reset discharges y} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l61 lab=qbd}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=yD}
C {lab_pin.sym} 2120 270 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vdd}
T {qb rises on reset} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MD4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=qbd}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=fbi}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=sD}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {qb falls on the clock edge} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MD5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=sD}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=yD}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=XU1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l73 lab=up}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=qbu}
C {lab_pin.sym} 620 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vdd}
T {up drive, half of the upb driver so up and upb cross together} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=XU1N l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=up}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=qbu}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=XU2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=upf}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=qbu}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vdd}
T {light stage, so upb trails up by little} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=XU2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=upf}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=qbu}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=XU3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l89 lab=upb}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=upf}
C {lab_pin.sym} 1820 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=XU3N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l93 lab=upb}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=upf}
C {lab_pin.sym} 2120 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=XD1P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=dn}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=qbd}
C {lab_pin.sym} 20 870 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vdd}
T {dn falls slowly, so the sink charge equals the up charge at zero phase} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=XD1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l101 lab=dn}
C {lab_pin.sym} 280 900 0 0 {name=l102 lab=qbd}
C {lab_pin.sym} 320 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=XD2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l105 lab=dnf}
C {lab_pin.sym} 580 900 0 0 {name=l106 lab=qbd}
C {lab_pin.sym} 620 870 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=XD2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l109 lab=dnf}
C {lab_pin.sym} 880 900 0 0 {name=l110 lab=qbd}
C {lab_pin.sym} 920 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=XD3P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l113 lab=dnb}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=dnf}
C {lab_pin.sym} 1220 870 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=XD3N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l117 lab=dnb}
C {lab_pin.sym} 1480 900 0 0 {name=l118 lab=dnf}
C {lab_pin.sym} 1520 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=XNP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l121 lab=XNs}
C {lab_pin.sym} 1780 900 0 0 {name=l122 lab=qbu}
C {lab_pin.sym} 1820 870 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1820 900 0 0 {name=l124 lab=vdd}
T {both pulses high, its own delay sets the 150 ps pulses} 1840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=XNP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l125 lab=rst}
C {lab_pin.sym} 2080 900 0 0 {name=l126 lab=qbd}
C {lab_pin.sym} 2120 870 0 0 {name=l127 lab=XNs}
C {lab_pin.sym} 2120 900 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=XNN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=rst}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=qbu}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=XNN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l133 lab=rst}
C {lab_pin.sym} 280 1200 0 0 {name=l134 lab=qbd}
C {lab_pin.sym} 320 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=XW1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l137 lab=either}
C {lab_pin.sym} 580 1200 0 0 {name=l138 lab=qbu}
C {lab_pin.sym} 620 1170 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l140 lab=vdd}
T {either pulse high, taken before the skewed drives} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=XW1P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l141 lab=either}
C {lab_pin.sym} 880 1200 0 0 {name=l142 lab=qbd}
C {lab_pin.sym} 920 1170 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=XW1N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l145 lab=either}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=qbu}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 lab=XW1s}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=XW1N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 lab=XW1s}
C {lab_pin.sym} 1480 1200 0 0 {name=l150 lab=qbd}
C {lab_pin.sym} 1520 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=XW2P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l153 lab=first}
C {lab_pin.sym} 1780 1200 0 0 {name=l154 lab=refb}
C {lab_pin.sym} 1820 1170 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l156 lab=vdd}
T {first edge of ref or fb} 1840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=XW2P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l157 lab=first}
C {lab_pin.sym} 2080 1200 0 0 {name=l158 lab=fbb}
C {lab_pin.sym} 2120 1170 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2120 1200 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=XW2N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l161 lab=first}
C {lab_pin.sym} -20 1500 0 0 {name=l162 lab=refb}
C {lab_pin.sym} 20 1530 0 0 {name=l163 lab=XW2s}
C {lab_pin.sym} 20 1500 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=XW2N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l165 lab=XW2s}
C {lab_pin.sym} 280 1500 0 0 {name=l166 lab=fbb}
C {lab_pin.sym} 320 1530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=XW3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l169 lab=w1}
C {lab_pin.sym} 580 1500 0 0 {name=l170 lab=first}
C {lab_pin.sym} 620 1470 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 620 1500 0 0 {name=l172 lab=vdd}
T {sampling delay: w1 falls through RW onto CWD and recovers through XW3P} 640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=XW3N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l173 lab=wr}
C {lab_pin.sym} 880 1500 0 0 {name=l174 lab=first}
C {lab_pin.sym} 920 1530 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=XW6P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l193 lab=late}
C {lab_pin.sym} -20 1800 0 0 {name=l194 lab=w1}
C {lab_pin.sym} 20 1770 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=XW6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l197 lab=late}
C {lab_pin.sym} 280 1800 0 0 {name=l198 lab=w1}
C {lab_pin.sym} 320 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l201 lab=wa}
C {lab_pin.sym} 580 1800 0 0 {name=l202 lab=either}
C {lab_pin.sym} 620 1770 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 620 1800 0 0 {name=l204 lab=vdd}
T {sampling flop, true single phase} 640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 0 {name=l205 lab=wx}
C {lab_pin.sym} 880 1800 0 0 {name=l206 lab=late}
C {lab_pin.sym} 920 1770 0 0 {name=l207 lab=wa}
C {lab_pin.sym} 920 1800 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MW3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l209 lab=wx}
C {lab_pin.sym} 1180 1800 0 0 {name=l210 lab=either}
C {lab_pin.sym} 1220 1830 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MW4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l213 lab=wy}
C {lab_pin.sym} 1480 1800 0 0 {name=l214 lab=late}
C {lab_pin.sym} 1520 1770 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1520 1800 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MW5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l217 lab=wy}
C {lab_pin.sym} 1780 1800 0 0 {name=l218 lab=wx}
C {lab_pin.sym} 1820 1830 0 0 {name=l219 lab=wb}
C {lab_pin.sym} 1820 1800 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MW6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l221 lab=wb}
C {lab_pin.sym} 2080 1800 0 0 {name=l222 lab=late}
C {lab_pin.sym} 2120 1830 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MW7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l225 lab=wqb}
C {lab_pin.sym} -20 2100 0 0 {name=l226 lab=wy}
C {lab_pin.sym} 20 2070 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MW8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l229 lab=wqb}
C {lab_pin.sym} 280 2100 0 0 {name=l230 lab=late}
C {lab_pin.sym} 320 2130 0 0 {name=l231 lab=wc}
C {lab_pin.sym} 320 2100 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MW9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l233 lab=wc}
C {lab_pin.sym} 580 2100 0 0 {name=l234 lab=wy}
C {lab_pin.sym} 620 2130 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 620 2100 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=XW7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2130 0 0 {name=l237 lab=wide}
C {lab_pin.sym} 880 2100 0 0 {name=l238 lab=wqb}
C {lab_pin.sym} 920 2070 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 920 2100 0 0 {name=l240 lab=vdd}
T {wide out} 940 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=XW7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l241 lab=wide}
C {lab_pin.sym} 1180 2100 0 0 {name=l242 lab=wqb}
C {lab_pin.sym} 1220 2130 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2100 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 0 {name=l245 lab=up}
C {lab_pin.sym} 1500 2130 0 0 {name=l246 lab=vss}
T {route to pump} 1540 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2100 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1800 2070 0 0 {name=l247 lab=upb}
C {lab_pin.sym} 1800 2130 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2100 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 0 {name=l249 lab=dn}
C {lab_pin.sym} 2100 2130 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l251 lab=dnb}
C {lab_pin.sym} 0 2430 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l253 lab=wide}
C {lab_pin.sym} 300 2430 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MU6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l401 lab=yU}
C {lab_pin.sym} -20 2700 0 0 {name=l402 lab=rsth}
C {lab_pin.sym} 20 2730 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l404 lab=vss}
T {hold keeps y low after the reset, same as MU2} 40 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=MD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l405 lab=yD}
C {lab_pin.sym} 280 2700 0 0 {name=l406 lab=rsth}
C {lab_pin.sym} 320 2730 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 320 2700 0 0 {name=l408 lab=vss}
T {hold keeps y low after the reset, same as MD2} 340 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2700 0 0 {name=XH1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2730 0 0 {name=l409 lab=hr}
C {lab_pin.sym} 580 2700 0 0 {name=l410 lab=rst}
C {lab_pin.sym} 620 2670 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 620 2700 0 0 {name=l412 lab=vdd}
T {hold release, charges hb through RH} 640 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2700 0 0 {name=RH w=0.5e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2670 0 0 {name=l413 lab=hr}
C {lab_pin.sym} 900 2730 0 0 {name=l414 lab=hb}
T {RH about 7 kohm with CH sets the hold, 0.3 to 0.5 ns} 940 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=XH1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l415 lab=hb}
C {lab_pin.sym} 1180 2700 0 0 {name=l416 lab=rst}
C {lab_pin.sym} 1220 2730 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 1220 2700 0 0 {name=l418 lab=vss}
T {wide, so rsth rises before rst falls} 1240 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2700 0 0 {name=CH l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 1480 2700 0 0 {name=l420 lab=hb}
C {lab_pin.sym} 1520 2730 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 1520 2700 0 0 {name=l422 lab=vss}
T {MOS capacitor about 40 fF} 1540 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2700 0 0 {name=XH2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2730 0 0 {name=l423 lab=rsth}
C {lab_pin.sym} 1780 2700 0 0 {name=l424 lab=hb}
C {lab_pin.sym} 1820 2670 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 1820 2700 0 0 {name=l426 lab=vdd}
T {drives MU6 and MD6} 1840 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=XH2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 0 {name=l427 lab=rsth}
C {lab_pin.sym} 2080 2700 0 0 {name=l428 lab=hb}
C {lab_pin.sym} 2120 2730 0 0 {name=l429 lab=vss}
C {lab_pin.sym} 2120 2700 0 0 {name=l430 lab=vss}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RW w=0.5e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l431 lab=w1}
C {lab_pin.sym} 0 3030 0 0 {name=l432 lab=wr}
T {RW about 16 kohm, with CWD most of the sampling delay, so wide flags pulses over about 0.5 ns} 40 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=CWD l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 280 3000 0 0 {name=l434 lab=w1}
C {lab_pin.sym} 320 3030 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 320 3000 0 0 {name=l436 lab=vss}
T {MOS capacitor, falls at slow where RW rises} 340 2930 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -560 0 0 {name=p3 lab=up}
C {opin.sym} -400 -540 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -520 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -500 0 0 {name=p6 lab=dnb}
C {opin.sym} -400 -480 0 0 {name=p7 lab=wide}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vss}
