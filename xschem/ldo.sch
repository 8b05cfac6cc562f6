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
T {ibias diode, 10 uA from bias} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {pair tail, 4 x M0 for 40 uA} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mnb l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {feeds the pb bias diode, 10 uA} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mpd l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=pc}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {pb bias, 10 uA, its drain at pc matches Mps} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mps l=1u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=a}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {fold source, 3.2 x Mpd, sized so the pair balances at vreg = vref} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Ma l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=a}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vreg}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {wide input pair, weak inversion at 1.0 V common mode} 1540 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mb l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {matches Ma, drain to vdd} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mcg l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=a}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=b}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vdd}
T {wide fold device, keeps node a about 0.2 V below vdd} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=b}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=b}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
T {diode load of the fold; a diode only at high frequency let the loop drift off at slow and fast} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M7 l=0.25u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=g}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=b}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
T {sinks M8 and Minj, about 250 uA at 6 mA} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=g}
C {lab_pin.sym} 1220 330 0 0 {name=l43 lab=g}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vdd}
T {gate diode, pass = 50 x M8} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=Mp l=0.13u w=1000u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=g}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=vreg}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vdd}
T {pass, 1000 um, gds 17 mS against gm 61 mS at 6 mA and 135 mV} 1540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mni l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vb}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {ripple-injection bias, 10 uA} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Mdi l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=vb}
C {lab_pin.sym} 320 630 0 0 {name=l55 lab=vb}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=vdd}
T {injection diode} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Rb w=0.5e-6 l=960e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l57 lab=vb}
C {lab_pin.sym} 600 630 0 0 {name=l58 lab=vbf}
T {500k and 6 pF hold vbf at ground above 50 kHz} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=Cb model=cap_cmim w=20e-6 l=20e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l59 lab=vbf}
C {lab_pin.sym} 900 630 0 0 {name=l60 lab=vss}
T {10 units of 20 um x 20 um} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mpre l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vbf}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vdd}
T {parks vbf at vdd while en is low, so the injection ramps in after start} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Minj l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l66 lab=vbf}
C {lab_pin.sym} 1520 630 0 0 {name=l67 lab=g}
C {lab_pin.sym} 1520 600 0 0 {name=l68 lab=vdd}
T {about 85 uA, injects ripple into g so g moves about 1.2 x vdd and cancels the pass gds} 1540 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Moff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=en}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=g}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=vdd}
T {holds the pass gate at vdd when en is low} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 280 900 0 0 {name=l74 lab=en}
C {lab_pin.sym} 320 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l76 lab=vss}
T {en inverter, minimum size} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l78 lab=en}
C {lab_pin.sym} 620 930 0 0 {name=l79 lab=enb}
C {lab_pin.sym} 620 900 0 0 {name=l80 lab=vdd}
T {en inverter, 2 x Mi1} 640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mdis l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l81 lab=vreg}
C {lab_pin.sym} 880 900 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 920 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l84 lab=vss}
T {pulls vreg low when en is low} 940 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mbo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=ibias}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vss}
T {stops every mirror when en is low} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=334 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l89 lab=vreg}
C {lab_pin.sym} 1500 930 0 0 {name=l90 lab=vss}
T {200 pF output, sets the dominant pole} 1540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l91 lab=vreg}
C {lab_pin.sym} 0 1230 0 0 {name=l92 lab=vss}
T {vreg wire} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=Mpc l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l93 lab=pc}
C {lab_pin.sym} 280 1200 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 320 1230 0 0 {name=l95 lab=pb}
C {lab_pin.sym} 320 1200 0 0 {name=l96 lab=vdd}
T {matches Mcg, holds Mpd at the drain voltage of Mps} 340 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mbz l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l101 lab=b}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 1220 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l104 lab=vss}
T {holds b low when en is low, since M6 is off then and leakage would lift b} 1240 1140 0 0 0.15 0.15 {}
