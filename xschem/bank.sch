v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=tune}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=band3}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=band0}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vreg}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MV1 l=0.5u w=33u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 20 -570 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 20 -600 0 0 {name=l3 lab=outp}
C {lab_pin.sym} -20 -600 0 0 {name=l4 lab=tune}
T {base varactor: 33 um sets Kvco near 210 MHz/V} 50 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MV2 l=0.5u w=33u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 320 -570 0 0 {name=l6 lab=outn}
C {lab_pin.sym} 320 -600 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 280 -600 0 0 {name=l8 lab=tune}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=CF1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 600 -570 0 0 {name=l10 lab=outn}
T {fixed cap: about 4 fF, a trim that centres the range on the extracted bank with filter and wells} 650 -660 0 0 0.2 0.2 {}
T {bit 0: 1 unit} -300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=band0}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=bandb0}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=vdd}
T {inverter for the tune gate} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=bandb0}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=band0}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CS0A model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 200 30 0 0 {name=l24 lab=sa0}
T {MIM: 50 fF a unit, sets the switched range, 24 to 48 MHz a step} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CS0B model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 200 230 0 0 {name=l26 lab=sb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS0 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=sa0}
C {lab_pin.sym} 380 0 0 0 {name=l28 lab=band0}
C {lab_pin.sym} 420 30 0 0 {name=l29 lab=sb0}
C {lab_pin.sym} 420 0 0 0 {name=l30 lab=vss}
T {switch: 24 um a unit in 4 um fingers, 27 ohm, Q about 28} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MD0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l31 lab=sa0}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=band0}
C {lab_pin.sym} 620 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l34 lab=vss}
T {pull-down: 0.5 um, only holds dc} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MD0B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=sb0}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=band0}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 0 0 0 {name=RU0A w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 -30 0 0 {name=l39 lab=sa0}
C {lab_pin.sym} 1150 30 0 0 {name=l40 lab=vss}
T {14 kohm a unit: holds the open switch at vss against rectification} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1150 200 0 0 {name=RU0B w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 170 0 0 {name=l41 lab=sb0}
C {lab_pin.sym} 1150 230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MV0A l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1020 -70 0 0 {name=l44 lab=outp}
C {lab_pin.sym} 1020 -100 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 980 -100 0 0 {name=l46 lab=vg0}
T {varactor: 0.5 um a unit, dC/dV grows as C^1.5} 1050 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MV0B l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1020 130 0 0 {name=l48 lab=outn}
C {lab_pin.sym} 1020 100 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 980 100 0 0 {name=l50 lab=vg0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MT0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l51 lab=tune}
C {lab_pin.sym} 1280 0 0 0 {name=l52 lab=band0}
C {lab_pin.sym} 1320 30 0 0 {name=l53 lab=vg0}
C {lab_pin.sym} 1320 0 0 0 {name=l54 lab=vss}
T {passes tune while the bit is set} 1350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MT0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l55 lab=tune}
C {lab_pin.sym} 1280 200 0 0 {name=l56 lab=bandb0}
C {lab_pin.sym} 1320 230 0 0 {name=l57 lab=vg0}
C {lab_pin.sym} 1320 200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l59 lab=vreg}
C {lab_pin.sym} 1480 0 0 0 {name=l60 lab=band0}
C {lab_pin.sym} 1520 30 0 0 {name=l61 lab=vg0}
C {lab_pin.sym} 1520 0 0 0 {name=l62 lab=vreg}
T {parks the varactor at vreg} 1550 -60 0 0 0.2 0.2 {}
T {bit 1: 2 units} -300 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=band1}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=bandb1}
C {lab_pin.sym} 20 400 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=bandb1}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=band1}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CS1A model=cap_cmim w=5.7e-6 l=5.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 200 430 0 0 {name=l72 lab=sa1}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CS1B model=cap_cmim w=5.7e-6 l=5.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 200 630 0 0 {name=l74 lab=sb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MS1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l75 lab=sa1}
C {lab_pin.sym} 380 400 0 0 {name=l76 lab=band1}
C {lab_pin.sym} 420 430 0 0 {name=l77 lab=sb1}
C {lab_pin.sym} 420 400 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MD1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l79 lab=sa1}
C {lab_pin.sym} 580 400 0 0 {name=l80 lab=band1}
C {lab_pin.sym} 620 430 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MD1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l83 lab=sb1}
C {lab_pin.sym} 580 600 0 0 {name=l84 lab=band1}
C {lab_pin.sym} 620 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 400 0 0 {name=RU1A w=1.0e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 370 0 0 {name=l87 lab=sa1}
C {lab_pin.sym} 1150 430 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 600 0 0 {name=RU1B w=1.0e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 570 0 0 {name=l89 lab=sb1}
C {lab_pin.sym} 1150 630 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MV1A l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 1020 330 0 0 {name=l92 lab=outp}
C {lab_pin.sym} 1020 300 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 980 300 0 0 {name=l94 lab=vg1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MV1B l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 1020 530 0 0 {name=l96 lab=outn}
C {lab_pin.sym} 1020 500 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 980 500 0 0 {name=l98 lab=vg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l99 lab=tune}
C {lab_pin.sym} 1280 400 0 0 {name=l100 lab=band1}
C {lab_pin.sym} 1320 430 0 0 {name=l101 lab=vg1}
C {lab_pin.sym} 1320 400 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l103 lab=tune}
C {lab_pin.sym} 1280 600 0 0 {name=l104 lab=bandb1}
C {lab_pin.sym} 1320 630 0 0 {name=l105 lab=vg1}
C {lab_pin.sym} 1320 600 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l107 lab=vreg}
C {lab_pin.sym} 1480 400 0 0 {name=l108 lab=band1}
C {lab_pin.sym} 1520 430 0 0 {name=l109 lab=vg1}
C {lab_pin.sym} 1520 400 0 0 {name=l110 lab=vreg}
T {bit 2: 4 units} -300 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l112 lab=band2}
C {lab_pin.sym} 20 830 0 0 {name=l113 lab=bandb2}
C {lab_pin.sym} 20 800 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l115 lab=bandb2}
C {lab_pin.sym} -20 1000 0 0 {name=l116 lab=band2}
C {lab_pin.sym} 20 1030 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CS2A model=cap_cmim w=5.7e-6 l=5.7e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l119 lab=outp}
C {lab_pin.sym} 200 830 0 0 {name=l120 lab=sa2}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CS2B model=cap_cmim w=5.7e-6 l=5.7e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 200 1030 0 0 {name=l122 lab=sb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MS2 l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l123 lab=sa2}
C {lab_pin.sym} 380 800 0 0 {name=l124 lab=band2}
C {lab_pin.sym} 420 830 0 0 {name=l125 lab=sb2}
C {lab_pin.sym} 420 800 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MD2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l127 lab=sa2}
C {lab_pin.sym} 580 800 0 0 {name=l128 lab=band2}
C {lab_pin.sym} 620 830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MD2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l131 lab=sb2}
C {lab_pin.sym} 580 1000 0 0 {name=l132 lab=band2}
C {lab_pin.sym} 620 1030 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l134 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 800 0 0 {name=RU2A w=2.0e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 770 0 0 {name=l135 lab=sa2}
C {lab_pin.sym} 1150 830 0 0 {name=l136 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 1000 0 0 {name=RU2B w=2.0e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 970 0 0 {name=l137 lab=sb2}
C {lab_pin.sym} 1150 1030 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=MV2A l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l139 lab=outp}
C {lab_pin.sym} 1020 730 0 0 {name=l140 lab=outp}
C {lab_pin.sym} 1020 700 0 0 {name=l141 lab=outp}
C {lab_pin.sym} 980 700 0 0 {name=l142 lab=vg2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MV2B l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l143 lab=outn}
C {lab_pin.sym} 1020 930 0 0 {name=l144 lab=outn}
C {lab_pin.sym} 1020 900 0 0 {name=l145 lab=outn}
C {lab_pin.sym} 980 900 0 0 {name=l146 lab=vg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l147 lab=tune}
C {lab_pin.sym} 1280 800 0 0 {name=l148 lab=band2}
C {lab_pin.sym} 1320 830 0 0 {name=l149 lab=vg2}
C {lab_pin.sym} 1320 800 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l151 lab=tune}
C {lab_pin.sym} 1280 1000 0 0 {name=l152 lab=bandb2}
C {lab_pin.sym} 1320 1030 0 0 {name=l153 lab=vg2}
C {lab_pin.sym} 1320 1000 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l155 lab=vreg}
C {lab_pin.sym} 1480 800 0 0 {name=l156 lab=band2}
C {lab_pin.sym} 1520 830 0 0 {name=l157 lab=vg2}
C {lab_pin.sym} 1520 800 0 0 {name=l158 lab=vreg}
T {bit 3: 8 units} -300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l160 lab=band3}
C {lab_pin.sym} 20 1230 0 0 {name=l161 lab=bandb3}
C {lab_pin.sym} 20 1200 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l163 lab=bandb3}
C {lab_pin.sym} -20 1400 0 0 {name=l164 lab=band3}
C {lab_pin.sym} 20 1430 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CS3A model=cap_cmim w=5.7e-6 l=5.7e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l167 lab=outp}
C {lab_pin.sym} 200 1230 0 0 {name=l168 lab=sa3}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CS3B model=cap_cmim w=5.7e-6 l=5.7e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 200 1430 0 0 {name=l170 lab=sb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MS3 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l171 lab=sa3}
C {lab_pin.sym} 380 1200 0 0 {name=l172 lab=band3}
C {lab_pin.sym} 420 1230 0 0 {name=l173 lab=sb3}
C {lab_pin.sym} 420 1200 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MD3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l175 lab=sa3}
C {lab_pin.sym} 580 1200 0 0 {name=l176 lab=band3}
C {lab_pin.sym} 620 1230 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MD3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l179 lab=sb3}
C {lab_pin.sym} 580 1400 0 0 {name=l180 lab=band3}
C {lab_pin.sym} 620 1430 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l182 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 1200 0 0 {name=RU3A w=4.0e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 1170 0 0 {name=l183 lab=sa3}
C {lab_pin.sym} 1150 1230 0 0 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 1150 1400 0 0 {name=RU3B w=4.0e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 1370 0 0 {name=l185 lab=sb3}
C {lab_pin.sym} 1150 1430 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MV3A l=0.5u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l187 lab=outp}
C {lab_pin.sym} 1020 1130 0 0 {name=l188 lab=outp}
C {lab_pin.sym} 1020 1100 0 0 {name=l189 lab=outp}
C {lab_pin.sym} 980 1100 0 0 {name=l190 lab=vg3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MV3B l=0.5u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l191 lab=outn}
C {lab_pin.sym} 1020 1330 0 0 {name=l192 lab=outn}
C {lab_pin.sym} 1020 1300 0 0 {name=l193 lab=outn}
C {lab_pin.sym} 980 1300 0 0 {name=l194 lab=vg3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MT3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l195 lab=tune}
C {lab_pin.sym} 1280 1200 0 0 {name=l196 lab=band3}
C {lab_pin.sym} 1320 1230 0 0 {name=l197 lab=vg3}
C {lab_pin.sym} 1320 1200 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=MT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l199 lab=tune}
C {lab_pin.sym} 1280 1400 0 0 {name=l200 lab=bandb3}
C {lab_pin.sym} 1320 1430 0 0 {name=l201 lab=vg3}
C {lab_pin.sym} 1320 1400 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l203 lab=vreg}
C {lab_pin.sym} 1480 1200 0 0 {name=l204 lab=band3}
C {lab_pin.sym} 1520 1230 0 0 {name=l205 lab=vg3}
C {lab_pin.sym} 1520 1200 0 0 {name=l206 lab=vreg}
