v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=en}
C {opin.sym} -400 -360 0 0 {name=p3 lab=icp}
C {opin.sym} -400 -340 0 0 {name=p4 lab=itail}
C {opin.sym} -400 -320 0 0 {name=p5 lab=icml}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ildo_osc}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ildo_clk}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vref}
C {opin.sym} -400 -240 0 0 {name=p9 lab=vclamp}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {en inverter, minimum size} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {en inverter, twice Mi1} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rsa w=1e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=sa}
T {5k, 50 mV at 10 uA, halves the mirror's threshold mismatch} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Ma l=4u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=sa}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
T {branch A, 10 uA, W/L 16 keeps pg above the amplifier's floor at 1.14 V and -40 C, 256 um2 for matching} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rsb w=1e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=sb}
T {matches Rsa} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mb l=4u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vdd}
T {branch B, matches Ma} 1540 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rsr w=1e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=sr}
T {matches Rsa} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mr l=4u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=vbg}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 320 270 0 0 {name=l25 lab=sr}
C {lab_pin.sym} 320 300 0 0 {name=l26 lab=vdd}
T {reference branch, matches Ma, its current over R2 gives 0.6 V} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R1a w=1e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l27 lab=a}
C {lab_pin.sym} 600 330 0 0 {name=l28 lab=vss}
T {125k, Vbe/R1 part of the current, 5.4 uA} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R1b w=1e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l29 lab=b}
C {lab_pin.sym} 900 330 0 0 {name=l30 lab=vss}
T {matches R1a} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R0 w=1e-6 l=73.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=b}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=eb}
T {19k, dVbe/R0 = 4.3 uA, length sets the temperature slope of vref} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R2 w=1e-6 l=235.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l33 lab=vt}
C {lab_pin.sym} 1500 330 0 0 {name=l34 lab=vss}
T {61k, length sets vref = 0.600 V at the centre of the corners} 1540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2t w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l35 lab=vbg}
C {lab_pin.sym} 0 630 0 0 {name=l36 lab=vt}
T {about 4 mV tap, centres the clamp buffer offset over the corners} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=Ca model=cap_cmim w=25e-6 l=25e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l37 lab=a}
C {lab_pin.sym} 300 630 0 0 {name=l38 lab=vss}
T {3.7 pF, matches the 24 emitters on b so a and b rise together at start} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 600 600 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 620 570 0 0 {name=l41 lab=a}
T {10 x 10 um, Vbe 0.50 to 0.79 V stays inside the amplifier's input range} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 900 600 0 0 {name=Q2_1 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 920 630 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 570 0 0 {name=l44 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1200 600 0 0 {name=Q2_2 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1220 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l47 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1500 600 0 0 {name=Q2_3 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1520 630 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1520 570 0 0 {name=l50 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 1540 540 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 0 900 0 0 {name=Q2_4 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 300 900 0 0 {name=Q2_5 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 320 930 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 280 900 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 870 0 0 {name=l56 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 600 900 0 0 {name=Q2_6 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 620 930 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 620 870 0 0 {name=l59 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 900 900 0 0 {name=Q2_7 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 920 930 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 880 900 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 920 870 0 0 {name=l62 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 940 840 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1200 900 0 0 {name=Q2_8 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1220 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l65 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1500 900 0 0 {name=Q2_9 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1520 930 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1480 900 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 870 0 0 {name=l68 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 1540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 0 1200 0 0 {name=Q2_10 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 20 1230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 20 1170 0 0 {name=l71 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 300 1200 0 0 {name=Q2_11 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 320 1230 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 320 1170 0 0 {name=l74 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 340 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 600 1200 0 0 {name=Q2_12 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 620 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 620 1170 0 0 {name=l77 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 640 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 900 1200 0 0 {name=Q2_13 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 920 1230 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 880 1200 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 1170 0 0 {name=l80 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 940 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1200 1200 0 0 {name=Q2_14 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1220 1230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l83 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 1240 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1500 1200 0 0 {name=Q2_15 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1520 1230 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1480 1200 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1520 1170 0 0 {name=l86 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 1540 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 0 1500 0 0 {name=Q2_16 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 20 1530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l89 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 300 1500 0 0 {name=Q2_17 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 320 1530 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 280 1500 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 320 1470 0 0 {name=l92 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 600 1500 0 0 {name=Q2_18 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 620 1530 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 580 1500 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 620 1470 0 0 {name=l95 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 900 1500 0 0 {name=Q2_19 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 920 1530 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 880 1500 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 920 1470 0 0 {name=l98 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1200 1500 0 0 {name=Q2_20 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1220 1530 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l101 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1500 1500 0 0 {name=Q2_21 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 1520 1530 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1480 1500 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1520 1470 0 0 {name=l104 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 1540 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 0 1800 0 0 {name=Q2_22 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 20 1830 0 0 {name=l105 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 20 1770 0 0 {name=l107 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 40 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 300 1800 0 0 {name=Q2_23 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 320 1830 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 320 1770 0 0 {name=l110 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 340 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 600 1800 0 0 {name=Q2_24 model=pnpMPA spiceprefix=X w=10e-6 l=10e-6 m=1}
C {lab_pin.sym} 620 1830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 620 1770 0 0 {name=l113 lab=eb}
T {one of 24, dVbe = Ut ln 24 = 82 mV shrinks the amplifier offset's weight} 640 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M1 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l114 lab=od}
C {lab_pin.sym} 880 1800 0 0 {name=l115 lab=b}
C {lab_pin.sym} 920 1830 0 0 {name=l116 lab=tl}
C {lab_pin.sym} 920 1800 0 0 {name=l117 lab=vss}
T {NMOS input, 128 um2 for 0.34 mV spread, weak inversion for gain} 940 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M2 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 1180 1800 0 0 {name=l119 lab=a}
C {lab_pin.sym} 1220 1830 0 0 {name=l120 lab=tl}
C {lab_pin.sym} 1220 1800 0 0 {name=l121 lab=vss}
T {matches M1} 1240 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l122 lab=od}
C {lab_pin.sym} 1480 1800 0 0 {name=l123 lab=od}
C {lab_pin.sym} 1520 1770 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1520 1800 0 0 {name=l125 lab=vdd}
T {load, W/L 8 keeps od 0.13 V above the tail node at 1.14 V} 1540 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l126 lab=pg}
C {lab_pin.sym} -20 2100 0 0 {name=l127 lab=od}
C {lab_pin.sym} 20 2070 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l129 lab=vdd}
T {matches M3} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l130 lab=tl}
C {lab_pin.sym} 280 2100 0 0 {name=l131 lab=nb}
C {lab_pin.sym} 320 2130 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 320 2100 0 0 {name=l133 lab=vss}
T {20 uA tail, 2 x Mnd} 340 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=Mn l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2130 0 0 {name=l134 lab=nr}
C {lab_pin.sym} 580 2100 0 0 {name=l135 lab=pg}
C {lab_pin.sym} 620 2070 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 620 2100 0 0 {name=l137 lab=vdd}
T {tail bias from the core mirror, 10 uA} 640 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 2100 0 0 {name=Rn w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2070 0 0 {name=l138 lab=nr}
C {lab_pin.sym} 900 2130 0 0 {name=l139 lab=nb}
T {30k, limits the tails to about twice their current while pg is pulled low} 940 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=Mnd l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l140 lab=nb}
C {lab_pin.sym} 1180 2100 0 0 {name=l141 lab=nb}
C {lab_pin.sym} 1220 2130 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l143 lab=vss}
T {tail diode} 1240 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=Mnoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l144 lab=nb}
C {lab_pin.sym} 1480 2100 0 0 {name=l145 lab=enb}
C {lab_pin.sym} 1520 2130 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1520 2100 0 0 {name=l147 lab=vss}
T {clears nb when en is low} 1540 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=Cc model=cap_cmim w=25e-6 l=25e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 0 2430 0 0 {name=l149 lab=pg}
T {1.8 pF compensation, about 55 degrees at -40 C, and ties pg to vdd above the loop bandwidth} 40 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=Moff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2430 0 0 {name=l150 lab=pg}
C {lab_pin.sym} 280 2400 0 0 {name=l151 lab=en}
C {lab_pin.sym} 320 2370 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 320 2400 0 0 {name=l153 lab=vdd}
T {holds pg at vdd when en is low} 340 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=Ms1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=l154 lab=x}
C {lab_pin.sym} 580 2400 0 0 {name=l155 lab=enb}
C {lab_pin.sym} 620 2370 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 620 2400 0 0 {name=l157 lab=vdd}
T {start-up pull-up, under 1 uA} 640 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=Ms2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l158 lab=x}
C {lab_pin.sym} 880 2400 0 0 {name=l159 lab=a}
C {lab_pin.sym} 920 2430 0 0 {name=l160 lab=xs}
C {lab_pin.sym} 920 2400 0 0 {name=l161 lab=vss}
T {with Ms5, pulls x low once a passes one threshold} 940 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=Ms3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l162 lab=pg}
C {lab_pin.sym} 1180 2400 0 0 {name=l163 lab=x}
C {lab_pin.sym} 1220 2430 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l165 lab=vss}
T {kick, pulls pg down while x is high} 1240 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=Ms4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l166 lab=x}
C {lab_pin.sym} 1480 2400 0 0 {name=l167 lab=enb}
C {lab_pin.sym} 1520 2430 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1520 2400 0 0 {name=l169 lab=vss}
T {clears x when en is low} 1540 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=Mm l=1u w=8.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l170 lab=rs}
C {lab_pin.sym} -20 2700 0 0 {name=l171 lab=pgo}
C {lab_pin.sym} 20 2670 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 20 2700 0 0 {name=l173 lab=vdd}
T {master, 10 uA, same L as the outputs so the ratios hold} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 2700 0 0 {name=Rs w=1e-6 l=234.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2670 0 0 {name=l174 lab=rs}
C {lab_pin.sym} 300 2730 0 0 {name=l175 lab=vss}
T {61k, vbg over Rs sets 10 uA, tracks the loop filter's rppd} 340 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=Mv1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l176 lab=ov}
C {lab_pin.sym} 580 2700 0 0 {name=l177 lab=rs}
C {lab_pin.sym} 620 2730 0 0 {name=l178 lab=sv}
C {lab_pin.sym} 620 2700 0 0 {name=l179 lab=vss}
T {current amplifier input, 1 mV offset is 0.2% of the current} 640 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=Mv2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=l180 lab=pgo}
C {lab_pin.sym} 880 2700 0 0 {name=l181 lab=vbg}
C {lab_pin.sym} 920 2730 0 0 {name=l182 lab=sv}
C {lab_pin.sym} 920 2700 0 0 {name=l183 lab=vss}
T {matches Mv1} 940 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=Mv3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 0 {name=l184 lab=ov}
C {lab_pin.sym} 1180 2700 0 0 {name=l185 lab=ov}
C {lab_pin.sym} 1220 2670 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1220 2700 0 0 {name=l187 lab=vdd}
T {current amplifier load} 1240 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2700 0 0 {name=Mv4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2730 0 0 {name=l188 lab=pgo}
C {lab_pin.sym} 1480 2700 0 0 {name=l189 lab=ov}
C {lab_pin.sym} 1520 2670 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1520 2700 0 0 {name=l191 lab=vdd}
T {matches Mv3} 1540 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Mv5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l192 lab=sv}
C {lab_pin.sym} -20 3000 0 0 {name=l193 lab=nb}
C {lab_pin.sym} 20 3030 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l195 lab=vss}
T {10 uA tail, 1 x Mnd} 40 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 3000 0 0 {name=Cv model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 300 3030 0 0 {name=l197 lab=pgo}
T {0.9 pF compensation on pgo} 340 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=Moff2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3030 0 0 {name=l198 lab=pgo}
C {lab_pin.sym} 580 3000 0 0 {name=l199 lab=en}
C {lab_pin.sym} 620 2970 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 620 3000 0 0 {name=l201 lab=vdd}
T {holds pgo at vdd when en is low} 640 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=Mo1 l=1u w=43.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3030 0 0 {name=l202 lab=icp}
C {lab_pin.sym} 880 3000 0 0 {name=l203 lab=pgo}
C {lab_pin.sym} 920 2970 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 920 3000 0 0 {name=l205 lab=vdd}
T {5 x Mm, 50 uA} 940 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Mo2 l=1u w=43.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 0 {name=l206 lab=itail}
C {lab_pin.sym} 1180 3000 0 0 {name=l207 lab=pgo}
C {lab_pin.sym} 1220 2970 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1220 3000 0 0 {name=l209 lab=vdd}
T {5 x Mm, 50 uA} 1240 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=Mo3 l=1u w=43.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3030 0 0 {name=l210 lab=icml}
C {lab_pin.sym} 1480 3000 0 0 {name=l211 lab=pgo}
C {lab_pin.sym} 1520 2970 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 1520 3000 0 0 {name=l213 lab=vdd}
T {5 x Mm, 50 uA} 1540 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=Mo4 l=1u w=8.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l214 lab=ildo_osc}
C {lab_pin.sym} -20 3300 0 0 {name=l215 lab=pgo}
C {lab_pin.sym} 20 3270 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 20 3300 0 0 {name=l217 lab=vdd}
T {1 x Mm, 10 uA} 40 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3300 0 0 {name=Mo5 l=1u w=8.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3330 0 0 {name=l218 lab=ildo_clk}
C {lab_pin.sym} 280 3300 0 0 {name=l219 lab=pgo}
C {lab_pin.sym} 320 3270 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 320 3300 0 0 {name=l221 lab=vdd}
T {1 x Mm, 10 uA} 340 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3300 0 0 {name=Mc1 l=3u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3270 0 0 {name=l222 lab=oc}
C {lab_pin.sym} 580 3300 0 0 {name=l223 lab=vt}
C {lab_pin.sym} 620 3330 0 0 {name=l224 lab=sc}
C {lab_pin.sym} 620 3300 0 0 {name=l225 lab=vss}
T {clamp buffer input, 72 um2 for 0.46 mV spread} 640 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3300 0 0 {name=Mc2 l=3u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3270 0 0 {name=l226 lab=vclamp}
C {lab_pin.sym} 880 3300 0 0 {name=l227 lab=vclamp}
C {lab_pin.sym} 920 3330 0 0 {name=l228 lab=sc}
C {lab_pin.sym} 920 3300 0 0 {name=l229 lab=vss}
T {matches Mc1, unity feedback} 940 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3300 0 0 {name=Mc3 l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 0 {name=l230 lab=oc}
C {lab_pin.sym} 1180 3300 0 0 {name=l231 lab=oc}
C {lab_pin.sym} 1220 3270 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 1220 3300 0 0 {name=l233 lab=vdd}
T {load, W/L 24 keeps oc high enough at 1.14 V and 125 C} 1240 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3300 0 0 {name=Mc4 l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3330 0 0 {name=l234 lab=vclamp}
C {lab_pin.sym} 1480 3300 0 0 {name=l235 lab=oc}
C {lab_pin.sym} 1520 3270 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 1520 3300 0 0 {name=l237 lab=vdd}
T {matches Mc3} 1540 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=Mc5 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l238 lab=sc}
C {lab_pin.sym} -20 3600 0 0 {name=l239 lab=nbf}
C {lab_pin.sym} 20 3630 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l241 lab=vss}
T {60 uA tail, 6 x Mndf, recharges the tune node through the pump's clamp} 40 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 3600 0 0 {name=Ccl model=cap_cmim w=25e-6 l=25e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 300 3570 0 0 {name=l242 lab=vclamp}
C {lab_pin.sym} 300 3630 0 0 {name=l243 lab=vss}
T {7.4 pF reservoir against the clamp's first charge step} 340 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=Mcoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l244 lab=vclamp}
C {lab_pin.sym} 580 3600 0 0 {name=l245 lab=enb}
C {lab_pin.sym} 620 3630 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 620 3600 0 0 {name=l247 lab=vss}
T {pulls vclamp low when en is low} 640 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 3600 0 0 {name=Rf w=1e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3570 0 0 {name=l248 lab=vrb}
C {lab_pin.sym} 900 3630 0 0 {name=l249 lab=mid}
T {12k, first filter stage, with the MOS capacitor Cf whose gate leakage stays behind Rf2} 940 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=Cf l=8u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1180 3600 0 0 {name=l251 lab=mid}
C {lab_pin.sym} 1220 3630 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 1220 3600 0 0 {name=l287 lab=vss}
T {MOS capacitor, 70 pF at 0.6 V, with Rf a 130 kHz corner. Its thin oxide leaks about 30 nA at 125 C.} 1240 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 3600 0 0 {name=Rd w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3570 0 0 {name=l252 lab=en}
C {lab_pin.sym} 1500 3630 0 0 {name=l253 lab=ds}
T {200k with Cd, bypass held about 0.6 to 0.95 us after en} 1540 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=Cd model=cap_cmim w=25e-6 l=25e-6 m=7 spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l254 lab=ds}
C {lab_pin.sym} 0 3930 0 0 {name=l255 lab=vss}
T {6.4 pF} 40 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3900 0 0 {name=Md1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3870 0 0 {name=l256 lab=dsb}
C {lab_pin.sym} 280 3900 0 0 {name=l257 lab=ds}
C {lab_pin.sym} 320 3930 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 320 3900 0 0 {name=l259 lab=vss}
T {0.5 um long to limit the crossbar current while ds rises slowly} 340 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3900 0 0 {name=Md2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3930 0 0 {name=l260 lab=dsb}
C {lab_pin.sym} 580 3900 0 0 {name=l261 lab=ds}
C {lab_pin.sym} 620 3870 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 620 3900 0 0 {name=l263 lab=vdd}
T {matches Md1} 640 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3900 0 0 {name=Md3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3870 0 0 {name=l264 lab=dsd}
C {lab_pin.sym} 880 3900 0 0 {name=l265 lab=dsb}
C {lab_pin.sym} 920 3930 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 920 3900 0 0 {name=l267 lab=vss}
T {second inverter, minimum size} 940 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3900 0 0 {name=Md4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3930 0 0 {name=l268 lab=dsd}
C {lab_pin.sym} 1180 3900 0 0 {name=l269 lab=dsb}
C {lab_pin.sym} 1220 3870 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 1220 3900 0 0 {name=l271 lab=vdd}
T {second inverter, twice Md3} 1240 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3900 0 0 {name=Mbn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3870 0 0 {name=l272 lab=vrb}
C {lab_pin.sym} 1480 3900 0 0 {name=l273 lab=dsb}
C {lab_pin.sym} 1520 3930 0 0 {name=l274 lab=mid}
C {lab_pin.sym} 1520 3900 0 0 {name=l275 lab=vss}
T {bypass across Rf, the buffer charges Cf until released. 16 um, because 4 um left vref 1.2 to 1.9 us from its 1% at the hot slow corners} 1540 3840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=Mbp l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4230 0 0 {name=l276 lab=vrb}
C {lab_pin.sym} -20 4200 0 0 {name=l277 lab=dsd}
C {lab_pin.sym} 20 4170 0 0 {name=l278 lab=mid}
C {lab_pin.sym} 20 4200 0 0 {name=l279 lab=mid}
T {bypass, own well on mid so vdd ripple stays off the filter} 40 4140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 4200 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 4170 0 0 {name=l280 lab=vref}
C {lab_pin.sym} 300 4230 0 0 {name=l281 lab=vss}
T {vref wire} 340 4140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 4200 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 4170 0 0 {name=l282 lab=vclamp}
C {lab_pin.sym} 600 4230 0 0 {name=l283 lab=vss}
T {vclamp wire} 640 4140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 4200 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 4170 0 0 {name=l284 lab=vbg}
C {lab_pin.sym} 900 4230 0 0 {name=l285 lab=vss}
T {vbg wire} 940 4140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=Mf1 l=3u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 0 {name=l288 lab=of}
C {lab_pin.sym} -20 4500 0 0 {name=l289 lab=vt}
C {lab_pin.sym} 20 4530 0 0 {name=l290 lab=sf}
C {lab_pin.sym} 20 4500 0 0 {name=l291 lab=vss}
T {vref buffer input, copy of Mc1 so both outputs share the tap's centring} 40 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4500 0 0 {name=Mf2 l=3u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4470 0 0 {name=l292 lab=vrb}
C {lab_pin.sym} 280 4500 0 0 {name=l293 lab=vrb}
C {lab_pin.sym} 320 4530 0 0 {name=l294 lab=sf}
C {lab_pin.sym} 320 4500 0 0 {name=l295 lab=vss}
T {matches Mf1, unity feedback} 340 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4500 0 0 {name=Mf3 l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4530 0 0 {name=l296 lab=of}
C {lab_pin.sym} 580 4500 0 0 {name=l297 lab=of}
C {lab_pin.sym} 620 4470 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} 620 4500 0 0 {name=l299 lab=vdd}
T {load, matches Mc3} 640 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4500 0 0 {name=Mf4 l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4530 0 0 {name=l300 lab=vrb}
C {lab_pin.sym} 880 4500 0 0 {name=l301 lab=of}
C {lab_pin.sym} 920 4470 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 920 4500 0 0 {name=l303 lab=vdd}
T {matches Mf3} 940 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4500 0 0 {name=Mf5 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4470 0 0 {name=l304 lab=sf}
C {lab_pin.sym} 1180 4500 0 0 {name=l305 lab=nbf}
C {lab_pin.sym} 1220 4530 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 1220 4500 0 0 {name=l307 lab=vss}
T {60 uA tail, 6 x Mndf, slews Cf within the bypass time} 1240 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4500 0 0 {name=Mfoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4470 0 0 {name=l308 lab=vrb}
C {lab_pin.sym} 1480 4500 0 0 {name=l309 lab=enb}
C {lab_pin.sym} 1520 4530 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 1520 4500 0 0 {name=l311 lab=vss}
T {pulls vrb and vref low when en is low} 1540 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=Ms5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 0 {name=l400 lab=xs}
C {lab_pin.sym} -20 4800 0 0 {name=l401 lab=vbg}
C {lab_pin.sym} 20 4830 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 20 4800 0 0 {name=l403 lab=vss}
T {holds the kick until vbg, and so the core current, passes 0.20 to 0.38 V. Without it a state with both pnp off holds at -40 C.} 40 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4800 0 0 {name=Mbn2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4770 0 0 {name=l404 lab=vclamp}
C {lab_pin.sym} 280 4800 0 0 {name=l405 lab=dsb}
C {lab_pin.sym} 320 4830 0 0 {name=l406 lab=mid}
C {lab_pin.sym} 320 4800 0 0 {name=l407 lab=vss}
T {second bypass, the clamp buffer helps charge Cf} 340 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4800 0 0 {name=Mbp2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4830 0 0 {name=l408 lab=vclamp}
C {lab_pin.sym} 580 4800 0 0 {name=l409 lab=dsd}
C {lab_pin.sym} 620 4770 0 0 {name=l410 lab=mid}
C {lab_pin.sym} 620 4800 0 0 {name=l411 lab=mid}
T {matches Mbp, own well on mid} 640 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 5400 0 0 {name=Rf2 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5370 0 0 {name=ln101 lab=mid}
C {lab_pin.sym} 0 5430 0 0 {name=ln102 lab=vref}
T {50k, second filter stage against the supply ripple of the buffer} 40 5340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 5400 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 5370 0 0 {name=ln103 lab=vref}
C {lab_pin.sym} 300 5430 0 0 {name=ln104 lab=vss}
T {3.9 pF MIM, so no gate leakage flows through Rf2. 9.7 pF slowed vref so that bias and regulator start summed 1.56 us at slow in the model} 340 5340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5400 0 0 {name=Mbn3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5370 0 0 {name=ln105 lab=mid}
C {lab_pin.sym} 580 5400 0 0 {name=ln106 lab=dsb}
C {lab_pin.sym} 620 5430 0 0 {name=ln107 lab=vref}
C {lab_pin.sym} 620 5400 0 0 {name=ln108 lab=vss}
T {bypass across Rf2 while Cf charges} 640 5340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5400 0 0 {name=Mbp3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5370 0 0 {name=ln109 lab=vref}
C {lab_pin.sym} 880 5400 0 0 {name=ln110 lab=dsd}
C {lab_pin.sym} 920 5430 0 0 {name=ln111 lab=mid}
C {lab_pin.sym} 920 5400 0 0 {name=ln112 lab=vref}
T {matches Mbn3, own well on vref} 940 5340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5700 0 0 {name=Mnf l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5730 0 0 {name=lf1 lab=nrf}
C {lab_pin.sym} -20 5700 0 0 {name=lf2 lab=pg}
C {lab_pin.sym} 20 5670 0 0 {name=lf3 lab=vdd}
C {lab_pin.sym} 20 5700 0 0 {name=lf4 lab=vdd}
T {follower tail bias, copy of Mn, 10 uA} 40 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 5700 0 0 {name=Rnf w=1e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 5670 0 0 {name=lf5 lab=nrf}
C {lab_pin.sym} 300 5730 0 0 {name=lf6 lab=nbf}
T {31k of rhigh limits the followers' tails while the kick holds pg low. Its -2300 ppm/K cuts that current at -40 C, where the kick's overshoot of vbg ends sooner and vref must not catch up with it, and keeps it at 125 C, where the start needs it. 27k let the rails reach 1.059 V at fast, and 35k took the model's start at slow to 1.29 us} 340 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5700 0 0 {name=Mndf l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5670 0 0 {name=lf7 lab=nbf}
C {lab_pin.sym} 580 5700 0 0 {name=lf8 lab=nbf}
C {lab_pin.sym} 620 5730 0 0 {name=lf9 lab=vss}
C {lab_pin.sym} 620 5700 0 0 {name=lf10 lab=vss}
T {follower tail diode, matches Mnd} 640 5640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5700 0 0 {name=Mnfoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5670 0 0 {name=lf11 lab=nbf}
C {lab_pin.sym} 880 5700 0 0 {name=lf12 lab=enb}
C {lab_pin.sym} 920 5730 0 0 {name=lf13 lab=vss}
C {lab_pin.sym} 920 5700 0 0 {name=lf14 lab=vss}
T {clears nbf when en is low} 940 5640 0 0 0.15 0.15 {}
