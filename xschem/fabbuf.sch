v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -120 0 0 {name=p3 lab=ck}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vclk}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
T {coupling, 55 fF, about 4 x the inverter input} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=ab}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=inn}
T {self bias, about 11 kohm} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=y1}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=ab}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=y1b}
T {self-biased input inverter, 8/4 um for gain at 2.75 GHz on 1 V} 1160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M1p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=vclk}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=y1}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M1n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=y1}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M2p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=vclk}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=ab}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=y1b}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M2n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=y1b}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {weak cross pair, keeps the halves in antiphase. Gain below one at DC, so it never latches.} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vclk}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=y1}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=y1b}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M3n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=y1b}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=y1}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M4p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=vclk}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=y1b}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=y1}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M4n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=y1}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=y1b}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M5p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=vclk}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=y1}
C {lab_pin.sym} 1220 330 0 0 {name=l43 lab=y2}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M5n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=y2}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=y1}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {drives the 14 um of tspc1 clock gates} 1760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M6p l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l49 lab=vclk}
C {lab_pin.sym} 1780 300 0 0 {name=l50 lab=y2}
C {lab_pin.sym} 1820 330 0 0 {name=l51 lab=ck}
C {lab_pin.sym} 1820 300 0 0 {name=l52 lab=vclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M6n l=0.13u w=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 2080 300 0 0 {name=l54 lab=y2}
C {lab_pin.sym} 2120 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l56 lab=vss}
T {wire} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 0 630 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l59 lab=y2}
C {lab_pin.sym} 300 630 0 0 {name=l60 lab=vss}
