v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colmux.sch   column select transmission-gate pair} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=BLB}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=DL}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=DLB}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=SEL}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=SELB}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=DL}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
T {passes the write low} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -70 0 1 {name=l5 lab=DL}
C {lab_pin.sym} 600 -100 0 0 {name=l6 lab=SELB}
C {lab_pin.sym} 640 -130 0 1 {name=l7 lab=BL}
C {lab_pin.sym} 640 -100 0 1 {name=l8 lab=VDD}
T {passes the read split near VDD, 0.6u into light data lines} 580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 1020 -100 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 1060 -70 0 1 {name=l11 lab=DLB}
C {lab_pin.sym} 1060 -100 0 1 {name=l12 lab=VSS}
T {passes the write low} 1000 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -70 0 1 {name=l13 lab=DLB}
C {lab_pin.sym} 1440 -100 0 0 {name=l14 lab=SELB}
C {lab_pin.sym} 1480 -130 0 1 {name=l15 lab=BLB}
C {lab_pin.sym} 1480 -100 0 1 {name=l16 lab=VDD}
T {passes the read split near VDD, 0.6u into light data lines} 1420 -50 0 0 0.2 0.2 {}
