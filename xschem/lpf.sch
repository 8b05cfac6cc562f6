v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=64.75e-6 model=rppd body=vreg spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tune}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {R 8.4 kohm, 2 um wide, body on vreg as the cell has no vss} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=68.27e-6 l=68.27e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=vreg}
T {C1 28 pF, 4 x 4661 um2 at 1.5 fF/um2} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=tune}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vreg}
T {C2 1.0 pF drawn, pump 0.2 pF and bank 0.16 to 0.27 pF make 1.4 pF} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=tune}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=vreg}
T {tune routing to pump and bank} 940 -70 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=tune}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vreg}
