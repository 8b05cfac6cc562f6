v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias diode, 50 uA} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {1:1 into the source reference} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB2 l=1u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=trs0}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {trim0 adds 0.19 of MB1, widened for its single finger} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=trs0}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=trim0}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {trim0 switch} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB4 l=0.5u w=63.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vbph}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {source reference, MS is 8.52 x, 9.52 less the drain error of MB1} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB5 l=0.5u w=31.07u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=trs1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {on at trim1 low for 1.19 squared, widened for its switch} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MB6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=trs1}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=trim1}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {trim1 switch, low side on at trim1 low} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MS l=0.5u w=540u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=srcp}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=srch}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {up source, Vov 101 mV at the top code, slow} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MU1 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=tune}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=upb}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=srcp}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {up to tune} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MU2 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=dump}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=up}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=srcp}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vdd}
T {up to dump} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MD1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=tune}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=snkn}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
T {dn from tune} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MD2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=dump}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=dnb}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=snkn}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
T {dn from dump} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MK l=2.0u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=snkn}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=snkf}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
T {sink, long for matching, servoed to the source} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MKF l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=snkf}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=run}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
T {footer, run low stops the sink leaking 2 uA at slow} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MRS l=0.5u w=270.0u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l57 lab=srcr}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1820 270 0 0 {name=l59 lab=srcrh}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vdd}
T {replica source, half of MS for matching} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MRU l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l61 lab=rep}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2120 270 0 0 {name=l63 lab=srcr}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vdd}
T {replica up switch, held on} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MRD l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=rep}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=snkr}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {replica dn switch, held on} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MRK l=2.0u w=150.0u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=snkr}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=snkrf}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
T {replica sink, half of MK} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MRKF l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=snkrf}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vss}
T {replica footer, held on} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 900 630 0 0 {name=l78 lab=rep}
T {Miller compensation of the servo, 0.5 pF} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MA1 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l79 lab=Apa}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=tune}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=Atn}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=vss}
T {n pair, folded so vbn can sit below tune} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MA2 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l83 lab=Apb}
C {lab_pin.sym} 1480 600 0 0 {name=l84 lab=rep}
C {lab_pin.sym} 1520 630 0 0 {name=l85 lab=Atn}
C {lab_pin.sym} 1520 600 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MA3 l=1u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l87 lab=Atn}
C {lab_pin.sym} 1780 600 0 0 {name=l88 lab=ibias}
C {lab_pin.sym} 1820 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l90 lab=vss}
T {n tail 25.0 uA} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MA4 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l91 lab=Apa}
C {lab_pin.sym} 2080 600 0 0 {name=l92 lab=Apa}
C {lab_pin.sym} 2120 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2120 600 0 0 {name=l94 lab=vdd}
T {n pair loads} 2140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MA5 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l95 lab=Apb}
C {lab_pin.sym} -20 900 0 0 {name=l96 lab=Apb}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MA11 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l99 lab=Ana}
C {lab_pin.sym} 280 900 0 0 {name=l100 lab=Apa}
C {lab_pin.sym} 320 870 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 320 900 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MA12 l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l103 lab=Ana}
C {lab_pin.sym} 580 900 0 0 {name=l104 lab=Ana}
C {lab_pin.sym} 620 930 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MA13 l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l107 lab=vbn}
C {lab_pin.sym} 880 900 0 0 {name=l108 lab=Ana}
C {lab_pin.sym} 920 930 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MA14 l=0.5u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=vbn}
C {lab_pin.sym} 1180 900 0 0 {name=l112 lab=Apb}
C {lab_pin.sym} 1220 870 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MA6 l=0.5u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l115 lab=And}
C {lab_pin.sym} 1480 900 0 0 {name=l116 lab=rep}
C {lab_pin.sym} 1520 870 0 0 {name=l117 lab=Atp}
C {lab_pin.sym} 1520 900 0 0 {name=l118 lab=vdd}
T {p pair} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MA7 l=0.5u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l119 lab=vbn}
C {lab_pin.sym} 1780 900 0 0 {name=l120 lab=tune}
C {lab_pin.sym} 1820 870 0 0 {name=l121 lab=Atp}
C {lab_pin.sym} 1820 900 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MA8 l=0.5u w=28.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l123 lab=Atp}
C {lab_pin.sym} 2080 900 0 0 {name=l124 lab=vbp}
C {lab_pin.sym} 2120 870 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2120 900 0 0 {name=l126 lab=vdd}
T {p tail from the source reference, 25.0 uA at trim 3} 2140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MA9 l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l127 lab=And}
C {lab_pin.sym} -20 1200 0 0 {name=l128 lab=And}
C {lab_pin.sym} 20 1230 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l130 lab=vss}
T {p pair load} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MA10 l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l131 lab=vbn}
C {lab_pin.sym} 280 1200 0 0 {name=l132 lab=And}
C {lab_pin.sym} 320 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MF1 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l135 lab=Fpd}
C {lab_pin.sym} 580 1200 0 0 {name=l136 lab=tune}
C {lab_pin.sym} 620 1230 0 0 {name=l137 lab=Ftn}
C {lab_pin.sym} 620 1200 0 0 {name=l138 lab=vss}
T {n pair} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MF2 l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l139 lab=dump}
C {lab_pin.sym} 880 1200 0 0 {name=l140 lab=dump}
C {lab_pin.sym} 920 1230 0 0 {name=l141 lab=Ftn}
C {lab_pin.sym} 920 1200 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MF3 l=1u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l143 lab=Ftn}
C {lab_pin.sym} 1180 1200 0 0 {name=l144 lab=ibias}
C {lab_pin.sym} 1220 1230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l146 lab=vss}
T {n tail 150 uA} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MF4 l=0.5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l147 lab=Fpd}
C {lab_pin.sym} 1480 1200 0 0 {name=l148 lab=Fpd}
C {lab_pin.sym} 1520 1170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l150 lab=vdd}
T {n pair load} 1540 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MF5 l=0.5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l151 lab=dump}
C {lab_pin.sym} 1780 1200 0 0 {name=l152 lab=Fpd}
C {lab_pin.sym} 1820 1170 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MF6 l=0.5u w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l155 lab=Fnd}
C {lab_pin.sym} 2080 1200 0 0 {name=l156 lab=tune}
C {lab_pin.sym} 2120 1170 0 0 {name=l157 lab=Ftp}
C {lab_pin.sym} 2120 1200 0 0 {name=l158 lab=vdd}
T {p pair} 2140 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MF7 l=0.5u w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l159 lab=dump}
C {lab_pin.sym} -20 1500 0 0 {name=l160 lab=dump}
C {lab_pin.sym} 20 1470 0 0 {name=l161 lab=Ftp}
C {lab_pin.sym} 20 1500 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MF8 l=0.5u w=170.22u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l163 lab=Ftp}
C {lab_pin.sym} 280 1500 0 0 {name=l164 lab=vbp}
C {lab_pin.sym} 320 1470 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 320 1500 0 0 {name=l166 lab=vdd}
T {p tail from the source reference, 150 uA at trim 3} 340 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MF9 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l167 lab=Fnd}
C {lab_pin.sym} 580 1500 0 0 {name=l168 lab=Fnd}
C {lab_pin.sym} 620 1530 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l170 lab=vss}
T {p pair load} 640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MF10 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l171 lab=dump}
C {lab_pin.sym} 880 1500 0 0 {name=l172 lab=Fnd}
C {lab_pin.sym} 920 1530 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CD model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l175 lab=dump}
C {lab_pin.sym} 1200 1530 0 0 {name=l176 lab=vss}
T {dump reservoir, 1 pF} 1240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l185 lab=clampb}
C {lab_pin.sym} 2080 1500 0 0 {name=l186 lab=clamp}
C {lab_pin.sym} 2120 1470 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2120 1500 0 0 {name=l188 lab=vdd}
T {clamp inverter} 2140 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l189 lab=clampb}
C {lab_pin.sym} -20 1800 0 0 {name=l190 lab=clamp}
C {lab_pin.sym} 20 1830 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MC4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l193 lab=tune}
C {lab_pin.sym} 280 1800 0 0 {name=l194 lab=clamp}
C {lab_pin.sym} 320 1830 0 0 {name=l195 lab=vclamp}
C {lab_pin.sym} 320 1800 0 0 {name=l196 lab=vss}
T {clamp pass, a few kohm at 0.6 V} 340 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l197 lab=tune}
C {lab_pin.sym} 600 1830 0 0 {name=l198 lab=vss}
T {tune wiring} 640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l199 lab=vbp}
C {lab_pin.sym} 900 1830 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l201 lab=vbn}
C {lab_pin.sym} 1200 1830 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MSH l=0.13u w=540u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l401 lab=srch}
C {lab_pin.sym} -20 2400 0 0 {name=l402 lab=stop}
C {lab_pin.sym} 20 2370 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l404 lab=vdd}
T {source header, 3.6 mV at the top code, stop high turns the source off with its gate left on vbp} 40 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MRSH l=0.13u w=270u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2430 0 0 {name=l405 lab=srcrh}
C {lab_pin.sym} 280 2400 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 320 2370 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 320 2400 0 0 {name=l408 lab=vdd}
T {replica header, half of MSH, always on} 340 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MB4H l=0.13u w=63.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=l409 lab=vbph}
C {lab_pin.sym} 580 2400 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 620 2370 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 620 2400 0 0 {name=l412 lab=vdd}
T {reference header, MB4 over MS times MSH, so the headers drop alike} 640 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l413 lab=halt}
C {lab_pin.sym} -20 2700 0 0 {name=l414 lab=en}
C {lab_pin.sym} 20 2670 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 20 2700 0 0 {name=l416 lab=vdd}
T {halt high when en is low or clamp is high} 40 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2700 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2730 0 0 {name=l417 lab=halt}
C {lab_pin.sym} 280 2700 0 0 {name=l418 lab=clampb}
C {lab_pin.sym} 320 2670 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 320 2700 0 0 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l421 lab=halt}
C {lab_pin.sym} 580 2700 0 0 {name=l422 lab=en}
C {lab_pin.sym} 620 2730 0 0 {name=l423 lab=ns}
C {lab_pin.sym} 620 2700 0 0 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=l425 lab=ns}
C {lab_pin.sym} 880 2700 0 0 {name=l426 lab=clampb}
C {lab_pin.sym} 920 2730 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 920 2700 0 0 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MN5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 0 {name=l429 lab=run}
C {lab_pin.sym} 1180 2700 0 0 {name=l430 lab=halt}
C {lab_pin.sym} 1220 2670 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 1220 2700 0 0 {name=l432 lab=vdd}
T {run drives the sink footer MKF} 1240 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2700 0 0 {name=MN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 0 {name=l433 lab=run}
C {lab_pin.sym} 1480 2700 0 0 {name=l434 lab=halt}
C {lab_pin.sym} 1520 2730 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 1520 2700 0 0 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2700 0 0 {name=MN7 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2730 0 0 {name=l437 lab=stop}
C {lab_pin.sym} 1780 2700 0 0 {name=l438 lab=run}
C {lab_pin.sym} 1820 2670 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 1820 2700 0 0 {name=l440 lab=vdd}
T {stop drives the 540 um header, about 1 pF} 1840 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=MN8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 0 {name=l441 lab=stop}
C {lab_pin.sym} 2080 2700 0 0 {name=l442 lab=run}
C {lab_pin.sym} 2120 2730 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 2120 2700 0 0 {name=l444 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 2700 0 0 {name=CK model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2670 0 0 {name=l450 lab=vbn}
C {lab_pin.sym} 2400 2730 0 0 {name=l451 lab=run}
T {CK about 0.4 pF, returns to vbn the charge that the sink channel takes when the footer turns on} 2440 2630 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=clamp}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=trim1}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=trim0}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=ibias}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=vclamp}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=tune}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=vss}
