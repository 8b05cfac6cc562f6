v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=rst}
C {opin.sym} -300 -120 0 0 {name=p3 lab=q}
C {opin.sym} -300 -80 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
T {stage 1, follows x while ck is low, PMOS 2x for the stack; clock PMOS 4 um for a clock load of 18.5 um} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=p1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {stage 2, precharged while ck is low, 4 um precharge PMOS. The 6 um stack must pull n2 down before stage 3 discharges x: with 4.5 um, as in stage 3, x dipped to 0.17 V before each rise at slow_cold and qb passed the dip on as a clock edge} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {reset discharges n2 on every ck high, so x stays high and q low} 1760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=s2}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {stage 3, 4.5 um stack, 6 um PMOS for the load of x} 2060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=x}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M9 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=s3}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M10 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vss}
T {q drives fabdrv, 18 um, with even edges at 1.55 GHz} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M11p l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=x}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=q}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M11n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=q}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=x}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
T {qb through its own pair from x, so the next stage loads neither q nor fabdrv; kept small, because a wider first inverter couples the next stage onto x and adds a ÷8 pattern to clk_fab} 1160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M12p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=x}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=xn}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M12n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=xn}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=x}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M13p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=xn}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M13n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vss}
T {wire} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l65 lab=q}
C {lab_pin.sym} 0 630 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 300 630 0 0 {name=l68 lab=vss}
T {wire on every internal node, 1.5 fF each for the dynamic nodes of a drawn cell} 560 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l69 lab=p1}
C {lab_pin.sym} 600 1230 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C4 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l71 lab=n1}
C {lab_pin.sym} 900 1230 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C5 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l73 lab=n2}
C {lab_pin.sym} 1200 1230 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C6 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l75 lab=s2}
C {lab_pin.sym} 1500 1230 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C7 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l77 lab=s3}
C {lab_pin.sym} 1800 1230 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=C8 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l79 lab=x}
C {lab_pin.sym} 2100 1230 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C9 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l81 lab=xn}
C {lab_pin.sym} 0 1530 0 0 {name=l82 lab=vss}
T {keeper, holds x high while ck rests, so a held stage keeps its reset state; weak enough for tspc1 to toggle at 6.2 GHz at slow} 2360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M14 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l84 lab=xn}
C {lab_pin.sym} 2420 330 0 0 {name=l85 lab=x}
C {lab_pin.sym} 2420 300 0 0 {name=l86 lab=vdd}
