v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {opin.sym} -400 -360 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clamp}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=448u ng=112 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pair: 448 um, start-up margin 3 at slow with the least tail current} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=448u ng=112 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=1u w=4u ng=2 m=88 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=tail_source}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {tail: 88 x the diode, 4.3 mA from 50 uA. Two units over 86 keep the mean current in oscillation where it was before R3 and R4} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R3 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=88}
C {lab_pin.sym} 0 470 0 0 {name=l27 lab=tail_source}
C {lab_pin.sym} 0 530 0 0 {name=l28 lab=vss}
T {tail source: 88 x R4, about 18 ohm and 78 mV. Cuts the tail's gm for gate noise by a third} 50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 320 330 0 0 {name=l15 lab=diode_source}
C {lab_pin.sym} 320 300 0 0 {name=l16 lab=vss}
T {diode: takes the 50 uA from bias} 350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R4 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l29 lab=diode_source}
C {lab_pin.sym} 300 530 0 0 {name=l30 lab=vss}
T {diode source: the unit of R3} 350 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 600 330 0 0 {name=l18 lab=filter}
T {filter, first section: 21 kohm} 650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MC1 l=10u w=10u ng=1 m=54 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l20 lab=filter}
C {lab_pin.sym} 820 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l26 lab=vss}
T {filter, first section: 21 pF of PMOS gate in depletion, source, drain and well on vss. An NMOS gate leaks 200 times more} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=R2 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l31 lab=filter}
C {lab_pin.sym} 1100 330 0 0 {name=l32 lab=nbias}
T {filter, second section: 78 kohm. Its own noise passes one pole only, so it is sized with MC2} 1150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MC2 l=10u w=10u ng=1 m=54 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 1320 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1320 300 0 0 {name=l36 lab=vss}
T {filter, second section: as MC1. With NMOS gates the leakage set 1 to 5% of the tail across R1 and R2} 1350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l22 lab=vss}
T {tank wires in the cell} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 800 30 0 0 {name=l24 lab=vss}
T {Bypass: the filter is shorted while tune is clamped, so the tail settles within 1 us for the band search} 600 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MS1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 580 700 0 0 {name=l41 lab=clamp}
C {lab_pin.sym} 620 730 0 0 {name=l42 lab=filter}
C {lab_pin.sym} 620 700 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MS2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 780 700 0 0 {name=l45 lab=clamp_b}
C {lab_pin.sym} 820 670 0 0 {name=l46 lab=filter}
C {lab_pin.sym} 820 700 0 0 {name=l47 lab=vdd}
T {across R1, equal widths so the gates' edges cancel their charge} 650 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MS3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=l48 lab=ibias}
C {lab_pin.sym} 1080 700 0 0 {name=l49 lab=clamp}
C {lab_pin.sym} 1120 730 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1120 700 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=MS4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 1280 700 0 0 {name=l53 lab=clamp_b}
C {lab_pin.sym} 1320 670 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 1320 700 0 0 {name=l55 lab=vdd}
T {across R1 and R2. The PMOS carries the slow corners, where the NMOS has 0.45 V of gate drive} 1150 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l56 lab=clamp_b}
C {lab_pin.sym} -20 700 0 0 {name=l57 lab=clamp}
C {lab_pin.sym} 20 730 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=l60 lab=clamp_b}
C {lab_pin.sym} 280 700 0 0 {name=l61 lab=clamp}
C {lab_pin.sym} 320 670 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 320 700 0 0 {name=l63 lab=vdd}
T {clamp inverter for the PMOS switches} 50 640 0 0 0.2 0.2 {}
