v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -120 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vclk}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
T {tail, 12 units of the cmldiv bias diode for 0.6 mA} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair, 8 um keeps the load on cmldiv low} 260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ab}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {loads, about 2 kohm for 0.5 V swing at ss} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=vclk}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=a}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=vclk}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=ab}
T {threshold references, about 11 kohm for 30 uA each} 1460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=vclk}
C {lab_pin.sym} 1500 30 0 0 {name=l18 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R4 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 2100 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vclk}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vclk}
T {each gate coupled on its own by 96 fF and biased at its threshold through 21 kohm} 260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l29 lab=a}
C {lab_pin.sym} 300 330 0 0 {name=l30 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l31 lab=a}
C {lab_pin.sym} 600 330 0 0 {name=l32 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l33 lab=ab}
C {lab_pin.sym} 900 330 0 0 {name=l34 lab=gnb}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l35 lab=ab}
C {lab_pin.sym} 1200 330 0 0 {name=l36 lab=gpb}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 1500 330 0 0 {name=l38 lab=gn}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 1800 330 0 0 {name=l40 lab=gp}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=R7 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 2100 330 0 0 {name=l42 lab=gnb}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R8 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 0 630 0 0 {name=l44 lab=gpb}
T {split-gate inverters, 4.5x the references, both halves so the pair sees equal loads} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M6p l=0.13u w=13.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=vclk}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 320 630 0 0 {name=l47 lab=y}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M6n l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l49 lab=y}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 620 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M7p l=0.13u w=13.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l53 lab=vclk}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=gpb}
C {lab_pin.sym} 920 630 0 0 {name=l55 lab=yb}
C {lab_pin.sym} 920 600 0 0 {name=l56 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M7n l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=yb}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=gnb}
C {lab_pin.sym} 1220 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l60 lab=vss}
T {second split-gate stage from y, so the clock keeps its duty cycle at every corner} 1460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M8p l=0.13u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l61 lab=vclk}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=gp2}
C {lab_pin.sym} 1520 630 0 0 {name=l63 lab=cki}
C {lab_pin.sym} 1520 600 0 0 {name=l64 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M8n l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l65 lab=cki}
C {lab_pin.sym} 1780 600 0 0 {name=l66 lab=gn2}
C {lab_pin.sym} 1820 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l68 lab=vss}
T {wire} 2060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 2100 630 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l71 lab=a}
C {lab_pin.sym} 0 930 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l73 lab=ab}
C {lab_pin.sym} 300 930 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l75 lab=y}
C {lab_pin.sym} 600 930 0 0 {name=l76 lab=vss}
T {wire on the inverter, tail, bias and gate nodes, 2 to 3 fF each} 1160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l77 lab=yb}
C {lab_pin.sym} 1200 1230 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 1500 1230 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1800 1230 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l83 lab=vbp}
C {lab_pin.sym} 2100 1230 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l85 lab=gn}
C {lab_pin.sym} 0 1530 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l87 lab=gp}
C {lab_pin.sym} 300 1530 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l89 lab=gnb}
C {lab_pin.sym} 600 1530 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l91 lab=gpb}
C {lab_pin.sym} 900 1530 0 0 {name=l92 lab=vss}
T {couples y into the output stage, 96 fF against about 30 fF of gate, biased like the first stage} 1160 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C17 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l201 lab=y}
C {lab_pin.sym} 1200 1530 0 0 {name=l202 lab=gn2}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=C18 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l203 lab=y}
C {lab_pin.sym} 1500 1530 0 0 {name=l204 lab=gp2}
C {sg13g2_pr/rppd.sym} 1800 1500 0 0 {name=R9 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l205 lab=vbn}
C {lab_pin.sym} 1800 1530 0 0 {name=l206 lab=gn2}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=R10 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l207 lab=vbp}
C {lab_pin.sym} 2100 1530 0 0 {name=l208 lab=gp2}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l209 lab=gn2}
C {lab_pin.sym} 1200 1830 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l211 lab=gp2}
C {lab_pin.sym} 1500 1830 0 0 {name=l212 lab=vss}
T {clock buffer into the 18.5 um of tspc1 clock gates. Its trip point sits below the level at which the split-gate stage rests, so ck rests low when the divider has no input; a clock resting between the rails made tspc1 a ring at its balance point, and the whole top found no operating point} 2360 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M9p l=0.13u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l213 lab=vclk}
C {lab_pin.sym} 2380 600 0 0 {name=l214 lab=cki}
C {lab_pin.sym} 2420 630 0 0 {name=l215 lab=ck}
C {lab_pin.sym} 2420 600 0 0 {name=l216 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=M9n l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l217 lab=ck}
C {lab_pin.sym} 2680 600 0 0 {name=l218 lab=cki}
C {lab_pin.sym} 2720 630 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 2720 600 0 0 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 600 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l221 lab=cki}
C {lab_pin.sym} 3000 630 0 0 {name=l222 lab=vss}
