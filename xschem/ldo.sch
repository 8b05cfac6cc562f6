v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vreg}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias diode, 10 uA} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mt l=1u w=15.12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {tail, 7.56 x M0 for 76 uA} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Min l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {pair at the 0.6 V common mode} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mref l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {pair, matches Min} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {diode load, wide so the pair keeps 0.3 V of drain headroom} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=d2}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
T {diode load, matches M3} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l25 lab=x}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 320 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l28 lab=vdd}
T {2 x M4 into x} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M6 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=d3}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 620 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd}
T {2 x M3 into the NMOS mirror} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M9 l=1u w=22u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l33 lab=d3}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=d3}
C {lab_pin.sym} 920 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l36 lab=vss}
T {mirror diode, sized so d3 sits inside the range of x} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=1u w=22u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=x}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=d3}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {mirror out of x, matches M9} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rlo w=1e-6 l=145e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=x}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=h}
T {38 k, sets the amplifier's gain above the lag zero} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Clag l=10u w=10u ng=1 m=53 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l44 lab=h}
C {lab_pin.sym} 320 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l46 lab=vss}
T {53 pF of gate, lag zero near 80 kHz} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M7 l=0.13u w=50u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l47 lab=g}
C {lab_pin.sym} 580 600 0 0 {name=l48 lab=x}
C {lab_pin.sym} 620 630 0 0 {name=l49 lab=s7}
C {lab_pin.sym} 620 600 0 0 {name=l50 lab=vss}
T {gate driver, narrow so x stays above 0.2 V at light load when fast and hot} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=Mlim l=0.5u w=300u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l51 lab=s7}
C {lab_pin.sym} 880 600 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 920 630 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l54 lab=vss}
T {limits M7 to about 3 mA, so the pass current at start} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M8 l=0.2u w=250u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=g}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=g}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l58 lab=vdd}
T {gate diode, pass = 20 x M8, holds g to vdd} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mp l=0.2u w=5000u ng=500 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l59 lab=vreg}
C {lab_pin.sym} -20 900 0 0 {name=l60 lab=g}
C {lab_pin.sym} 20 870 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l62 lab=vdd}
T {pass, low gds at 140 mV and 6 mA at ss, 125 C} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=Rt1 w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l63 lab=vreg}
C {lab_pin.sym} 300 930 0 0 {name=l64 lab=t1}
T {divider, 2 of 5 equal units above fb} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=Rt2 w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l65 lab=t1}
C {lab_pin.sym} 600 930 0 0 {name=l66 lab=fb}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=Rb1 w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 0 {name=l67 lab=fb}
C {lab_pin.sym} 900 930 0 0 {name=l68 lab=b1}
T {divider, 3 of 5 units below fb, fb = 0.6 x vreg} 940 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=Rb2 w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 1200 930 0 0 {name=l70 lab=b2}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rb3 w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l71 lab=b2}
C {lab_pin.sym} 0 1230 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=Ct model=cap_cmim w=10e-6 l=10e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l73 lab=vreg}
C {lab_pin.sym} 300 1230 0 0 {name=l74 lab=fb}
T {keeps the divider at 0.6 above its RC corner} 340 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=Cb model=cap_cmim w=10e-6 l=10e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l75 lab=fb}
C {lab_pin.sym} 600 1230 0 0 {name=l76 lab=vss}
T {3 units, Min's gate makes up the rest} 640 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=Co l=10u w=100u ng=10 m=400 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 880 1200 0 0 {name=l78 lab=vreg}
C {lab_pin.sym} 920 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l80 lab=vss}
T {5 nF output, 400,000 um2 of gate, the dominant pole} 940 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=Cvr model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l81 lab=vref}
C {lab_pin.sym} 1200 1230 0 0 {name=l82 lab=vss}
T {2 pF, holds vref against the pair's drain ripple} 1240 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Moff l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l83 lab=g}
C {lab_pin.sym} -20 1500 0 0 {name=l84 lab=en}
C {lab_pin.sym} 20 1470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l86 lab=vdd}
T {holds the pass gate at vdd while en is low} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 280 1500 0 0 {name=l88 lab=en}
C {lab_pin.sym} 320 1530 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l90 lab=vss}
T {en inverter} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=Mi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 580 1500 0 0 {name=l92 lab=en}
C {lab_pin.sym} 620 1470 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 620 1500 0 0 {name=l94 lab=vdd}
T {en inverter} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=Mdis l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l95 lab=vreg}
C {lab_pin.sym} 880 1500 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 920 1530 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l98 lab=vss}
T {discharges vreg while en is low} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Mbo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} 1180 1500 0 0 {name=l100 lab=enb}
C {lab_pin.sym} 1220 1530 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l102 lab=vss}
T {stops every mirror while en is low} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mxz l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l103 lab=x}
C {lab_pin.sym} -20 1800 0 0 {name=l104 lab=enb}
C {lab_pin.sym} 20 1830 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l106 lab=vss}
T {holds x low while en is low} 40 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l107 lab=vreg}
C {lab_pin.sym} 300 1830 0 0 {name=l108 lab=vss}
T {vreg wire} 340 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l109 lab=g}
C {lab_pin.sym} 600 1830 0 0 {name=l110 lab=vss}
T {pass gate wire} 640 1740 0 0 0.15 0.15 {}
