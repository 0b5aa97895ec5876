v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch   data-line write driver} 0 -460 0 0 0.4 0.4 {}
T {Enable devices sit on the data lines, so the data devices add no load in reads.} 0 -420 0 0 0.25 0.25 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=DL}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=DLB}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=WD}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=WEN}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l1 lab=WDB}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=WD}
C {lab_pin.sym} 220 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
T {data inverter} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MNI l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l5 lab=WDB}
C {lab_pin.sym} 600 -100 0 0 {name=l6 lab=WD}
C {lab_pin.sym} 640 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 640 -100 0 1 {name=l8 lab=VSS}
T {data inverter} 580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MEN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l9 lab=DL}
C {lab_pin.sym} 1020 -100 0 0 {name=l10 lab=WEN}
C {lab_pin.sym} 1060 -70 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 1060 -100 0 1 {name=l12 lab=VSS}
T {write 0, sized for the sf_cold flip} 1000 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -100 0 0 {name=MD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 1440 -100 0 0 {name=l14 lab=WDB}
C {lab_pin.sym} 1480 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 -100 0 1 {name=l16 lab=VSS}
T {write 0, sized for the sf_cold flip} 1420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MEN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=DLB}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=VSS}
T {write 1, sized for the sf_cold flip} 160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=MD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 600 160 0 0 {name=l22 lab=WD}
C {lab_pin.sym} 640 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 640 160 0 1 {name=l24 lab=VSS}
T {write 1, sized for the sf_cold flip} 580 210 0 0 0.2 0.2 {}
