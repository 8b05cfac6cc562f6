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
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {en inverter, 2 x Mi1} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Msw l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=top}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {divider switch, 20 uA with a small drop} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=top}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=t10}
T {divider 10k, 20k and 10k over a diode, vref moves 0.78 x vdd} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=t10}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=t06}
T {divider middle, 20k} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=t06}
C {lab_pin.sym} 1500 30 0 0 {name=l18 lab=nd}
T {divider bottom, 10k into the Mdd diode} 1540 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rf1 w=0.5e-6 l=1250e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=t10}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=vref}
T {650k with 12 pF, corner near 20 kHz} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=13 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 300 330 0 0 {name=l22 lab=vss}
T {12 pF vref filter} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rf2 w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l23 lab=t06}
C {lab_pin.sym} 600 330 0 0 {name=l24 lab=f06}
T {current reference and vclamp filter, 15k and 3.7 pF} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l25 lab=f06}
C {lab_pin.sym} 900 330 0 0 {name=l26 lab=vss}
T {3.7 pF with Rf2, corner near 1.4 MHz} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=Rd w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l27 lab=top}
C {lab_pin.sym} 1200 330 0 0 {name=l28 lab=ds}
T {start-up delay 200k and 7 pF, about 0.8 us bypass} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=Cd model=cap_cmim w=20e-6 l=20e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l29 lab=ds}
C {lab_pin.sym} 1500 330 0 0 {name=l30 lab=vss}
T {7 pF with Rd} 1540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mby l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l31 lab=t10}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=ds}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 20 600 0 0 {name=l34 lab=t10}
T {shorts Rf1 until ds passes about 0.5 V} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Ma1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l35 lab=da}
C {lab_pin.sym} 280 600 0 0 {name=l36 lab=f06}
C {lab_pin.sym} 320 630 0 0 {name=l37 lab=sa}
C {lab_pin.sym} 320 600 0 0 {name=l38 lab=vss}
T {vclamp follower, 60 uA tail slews 30 pF in 0.3 us} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Ma2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l39 lab=vclamp}
C {lab_pin.sym} 580 600 0 0 {name=l40 lab=vclamp}
C {lab_pin.sym} 620 630 0 0 {name=l41 lab=sa}
C {lab_pin.sym} 620 600 0 0 {name=l42 lab=vss}
T {follower feedback side, matches Ma1} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Ma3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l44 lab=da}
C {lab_pin.sym} 920 630 0 0 {name=l45 lab=da}
C {lab_pin.sym} 920 600 0 0 {name=l46 lab=vdd}
T {mirror load, 20 uA each side} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Ma4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l48 lab=da}
C {lab_pin.sym} 1220 630 0 0 {name=l49 lab=vclamp}
C {lab_pin.sym} 1220 600 0 0 {name=l50 lab=vdd}
T {matches Ma3} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=Ma5 l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l51 lab=sa}
C {lab_pin.sym} 1480 600 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 1520 630 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l54 lab=vss}
T {6 x Mnd for a 60 uA tail, clamps 30 pF within 1 us at slow} 1540 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C3 model=cap_cmim w=25e-6 l=25e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l55 lab=vclamp}
C {lab_pin.sym} 0 930 0 0 {name=l56 lab=vss}
T {vclamp reservoir 15 pF} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l57 lab=vref}
C {lab_pin.sym} 300 930 0 0 {name=l58 lab=vss}
T {vref wire} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l59 lab=vclamp}
C {lab_pin.sym} 600 930 0 0 {name=l60 lab=vss}
T {vclamp wire} 640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mb1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l61 lab=db}
C {lab_pin.sym} 880 900 0 0 {name=l62 lab=rs}
C {lab_pin.sym} 920 930 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 920 900 0 0 {name=l64 lab=vss}
T {sets 0.6 V over Rs} 940 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mb2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 1180 900 0 0 {name=l66 lab=f06}
C {lab_pin.sym} 1220 930 0 0 {name=l67 lab=sb}
C {lab_pin.sym} 1220 900 0 0 {name=l68 lab=vss}
T {reference side, matches Mb1} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=Mb3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l70 lab=db}
C {lab_pin.sym} 1520 930 0 0 {name=l71 lab=db}
C {lab_pin.sym} 1520 900 0 0 {name=l72 lab=vdd}
T {mirror load, 5 uA each side} 1540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mb4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=db}
C {lab_pin.sym} 20 1230 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 20 1200 0 0 {name=l76 lab=vdd}
T {matches Mb3} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=Mb5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l77 lab=sb}
C {lab_pin.sym} 280 1200 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 320 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l80 lab=vss}
T {1 x Mnd for a 10 uA tail} 340 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=Rs w=1e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l81 lab=rs}
C {lab_pin.sym} 600 1230 0 0 {name=l82 lab=vss}
T {60k rppd sets 10 uA and tracks the filter rppd} 640 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mm l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 920 1230 0 0 {name=l85 lab=rs}
C {lab_pin.sym} 920 1200 0 0 {name=l86 lab=vdd}
T {master, 10 uA} 940 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mn l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 1220 1230 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 1220 1200 0 0 {name=l90 lab=vdd}
T {tail bias branch, 1 x Mm} 1240 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mnd l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l91 lab=nb}
C {lab_pin.sym} 1480 1200 0 0 {name=l92 lab=nb}
C {lab_pin.sym} 1520 1230 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l94 lab=vss}
T {tail bias diode} 1540 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mst l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 20 1530 0 0 {name=l97 lab=nb}
C {lab_pin.sym} 20 1500 0 0 {name=l98 lab=vdd}
T {trickle start-up, under 1 uA into nb} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=Moff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 280 1500 0 0 {name=l100 lab=en}
C {lab_pin.sym} 320 1530 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 320 1500 0 0 {name=l102 lab=vdd}
T {holds the mirror gate at vdd when en is low} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=Mo1 l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 580 1500 0 0 {name=l104 lab=pg}
C {lab_pin.sym} 620 1530 0 0 {name=l105 lab=icp}
C {lab_pin.sym} 620 1500 0 0 {name=l106 lab=vdd}
T {5 x Mm for 50 uA} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=Mo2 l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 880 1500 0 0 {name=l108 lab=pg}
C {lab_pin.sym} 920 1530 0 0 {name=l109 lab=itail}
C {lab_pin.sym} 920 1500 0 0 {name=l110 lab=vdd}
T {5 x Mm for 50 uA} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Mo3 l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l112 lab=pg}
C {lab_pin.sym} 1220 1530 0 0 {name=l113 lab=icml}
C {lab_pin.sym} 1220 1500 0 0 {name=l114 lab=vdd}
T {5 x Mm for 50 uA} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=Mo4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1480 1500 0 0 {name=l116 lab=pg}
C {lab_pin.sym} 1520 1530 0 0 {name=l117 lab=ildo_osc}
C {lab_pin.sym} 1520 1500 0 0 {name=l118 lab=vdd}
T {1 x Mm for 10 uA} 1540 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mo5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l120 lab=pg}
C {lab_pin.sym} 20 1830 0 0 {name=l121 lab=ildo_clk}
C {lab_pin.sym} 20 1800 0 0 {name=l122 lab=vdd}
T {1 x Mm for 10 uA} 40 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=Mdd l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l130 lab=nd}
C {lab_pin.sym} 280 1800 0 0 {name=l131 lab=nd}
C {lab_pin.sym} 320 1830 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l133 lab=vss}
T {divider diode, 0.45 V at 20 uA, offsets the taps so they follow vdd less} 340 1740 0 0 0.15 0.15 {}
