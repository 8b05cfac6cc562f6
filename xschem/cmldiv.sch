v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vreg}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
T {bias diode, one unit of the tails} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tails, 10 units each for 0.5 mA, two a latch} 260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=am}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=bm}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=as}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.3u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=bs}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {clock pulls the idle pair's tail up and cuts it off, so only two levels sit under the loads. 6 um keeps the input near 14 fF.} 1460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vreg}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=am}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vreg}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=bm}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M8 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vreg}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=as}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M9 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vreg}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=bs}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {data pair, 8 um switches 0.5 mA on the 0.4 V swing} 260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=mn}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=am}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=mp}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=am}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
T {latch pair, same size so it holds at 2.75 GHz} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=mn}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=mp}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=bm}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=mp}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=mn}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=bm}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=mp}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=as}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=mn}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=as}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=bs}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M17 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=bs}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {load, 1200 ohm for about 0.4 V swing at 0.5 mA} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R1 w=0.5e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l69 lab=vreg}
C {lab_pin.sym} 300 630 0 0 {name=l70 lab=mp}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R2 w=0.5e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l71 lab=vreg}
C {lab_pin.sym} 600 630 0 0 {name=l72 lab=mn}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R3 w=0.5e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l73 lab=vreg}
C {lab_pin.sym} 900 630 0 0 {name=l74 lab=outp}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=0.5e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l75 lab=vreg}
C {lab_pin.sym} 1200 630 0 0 {name=l76 lab=outn}
T {wire} 1460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l77 lab=inp}
C {lab_pin.sym} 1500 630 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l79 lab=inn}
C {lab_pin.sym} 1800 630 0 0 {name=l80 lab=vss}
T {uneven on purpose, breaks the start-up symmetry} 2060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l81 lab=mp}
C {lab_pin.sym} 2100 630 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l83 lab=mn}
C {lab_pin.sym} 0 930 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 300 930 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 600 930 0 0 {name=l88 lab=vss}
T {wire on the tails, 2 fF each} 1760 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l89 lab=am}
C {lab_pin.sym} 1800 1230 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l91 lab=bm}
C {lab_pin.sym} 2100 1230 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l93 lab=as}
C {lab_pin.sym} 0 1530 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l95 lab=bs}
C {lab_pin.sym} 300 1530 0 0 {name=l96 lab=vss}
