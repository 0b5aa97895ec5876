v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch   data-line write driver} 0 -460 0 0 0.4 0.4 {}
T {Enable devices sit on the data lines, so the data devices add no load in reads.} 0 -420 0 0 0.25 0.25 {}
T {Once the low data line is down, the footer opens and CB kicks BOOST below ground, which drives the cell's pass gate harder at slow corners.} 0 -390 0 0 0.25 0.25 {}
T {HOLD falls five stages after WEN. Opened before the bitline is down, the footer leaves the data line floating, and the cell charges it back up.} 0 -360 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MEN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l9 lab=DL}
C {lab_pin.sym} 1020 -100 0 0 {name=l10 lab=WEN}
C {lab_pin.sym} 1060 -70 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 1060 -100 0 1 {name=l12 lab=VSS}
T {write 0 enable, 3 um for less data-line load in reads} 1000 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -100 0 0 {name=MD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 1440 -100 0 0 {name=l14 lab=WDB}
C {lab_pin.sym} 1480 -70 0 1 {name=l15 lab=BOOST}
C {lab_pin.sym} 1480 -100 0 1 {name=l16 lab=VSS}
T {write 0, sized for the sf_cold flip} 1420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MEN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=DLB}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=VSS}
T {write 1 enable, 3 um for less data-line load in reads} 160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=MD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 600 160 0 0 {name=l22 lab=WD}
C {lab_pin.sym} 640 190 0 1 {name=l23 lab=BOOST}
C {lab_pin.sym} 640 160 0 1 {name=l24 lab=VSS}
T {write 1, sized for the sf_cold flip} 580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MF l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l25 lab=BOOST}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=HOLD}
C {lab_pin.sym} 1060 190 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=VSS}
T {footer, 8 um so that it adds little to the discharge} 1000 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 160 0 0 {name=CB model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 130 0 1 {name=l29 lab=KICK}
C {lab_pin.sym} 1460 190 0 1 {name=l30 lab=BOOST}
T {kick, 26 fF at cap wcs, BOOST to about -0.17 V at ss_cold} 1420 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=MPS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 180 420 0 0 {name=l32 lab=WEN}
C {lab_pin.sym} 220 450 0 1 {name=l33 lab=DELAY1}
C {lab_pin.sym} 220 420 0 1 {name=l34 lab=VDD}
T {delay stage, minimum size} 160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=MNS1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l35 lab=DELAY1}
C {lab_pin.sym} 600 420 0 0 {name=l36 lab=WEN}
C {lab_pin.sym} 640 450 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 640 420 0 1 {name=l38 lab=VSS}
T {delay stage, minimum size} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=MPS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1020 420 0 0 {name=l40 lab=DELAY1}
C {lab_pin.sym} 1060 450 0 1 {name=l41 lab=DELAY2}
C {lab_pin.sym} 1060 420 0 1 {name=l42 lab=VDD}
T {delay stage, minimum size} 1000 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 420 0 0 {name=MNS2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=l43 lab=DELAY2}
C {lab_pin.sym} 1440 420 0 0 {name=l44 lab=DELAY1}
C {lab_pin.sym} 1480 450 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1480 420 0 1 {name=l46 lab=VSS}
T {delay stage, minimum size} 1420 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=MPS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 180 680 0 0 {name=l48 lab=DELAY2}
C {lab_pin.sym} 220 710 0 1 {name=l49 lab=DELAY3}
C {lab_pin.sym} 220 680 0 1 {name=l50 lab=VDD}
T {delay stage, minimum size} 160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 680 0 0 {name=MNS3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=l51 lab=DELAY3}
C {lab_pin.sym} 600 680 0 0 {name=l52 lab=DELAY2}
C {lab_pin.sym} 640 710 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 640 680 0 1 {name=l54 lab=VSS}
T {delay stage, minimum size} 580 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=MPS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1020 680 0 0 {name=l56 lab=DELAY3}
C {lab_pin.sym} 1060 710 0 1 {name=l57 lab=DELAY4}
C {lab_pin.sym} 1060 680 0 1 {name=l58 lab=VDD}
T {delay stage, minimum size} 1000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 680 0 0 {name=MNS4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 650 0 1 {name=l59 lab=DELAY4}
C {lab_pin.sym} 1440 680 0 0 {name=l60 lab=DELAY3}
C {lab_pin.sym} 1480 710 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1480 680 0 1 {name=l62 lab=VSS}
T {delay stage, minimum size} 1420 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MPS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 180 940 0 0 {name=l64 lab=DELAY4}
C {lab_pin.sym} 220 970 0 1 {name=l65 lab=HOLD}
C {lab_pin.sym} 220 940 0 1 {name=l66 lab=VDD}
T {opens the 8 um footer} 160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 940 0 0 {name=MNS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=l67 lab=HOLD}
C {lab_pin.sym} 600 940 0 0 {name=l68 lab=DELAY4}
C {lab_pin.sym} 640 970 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 640 940 0 1 {name=l70 lab=VSS}
T {opens the 8 um footer} 580 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 940 0 0 {name=MPS6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1020 940 0 0 {name=l72 lab=HOLD}
C {lab_pin.sym} 1060 970 0 1 {name=l73 lab=DELAY5}
C {lab_pin.sym} 1060 940 0 1 {name=l74 lab=VDD}
T {delay stage, minimum size} 1000 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 940 0 0 {name=MNS6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 910 0 1 {name=l75 lab=DELAY5}
C {lab_pin.sym} 1440 940 0 0 {name=l76 lab=HOLD}
C {lab_pin.sym} 1480 970 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1480 940 0 1 {name=l78 lab=VSS}
T {delay stage, minimum size} 1420 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPS7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l80 lab=DELAY5}
C {lab_pin.sym} 220 1230 0 1 {name=l81 lab=KICK}
C {lab_pin.sym} 220 1200 0 1 {name=l82 lab=VDD}
T {drives the 26 fF of CB} 160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MNS7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l83 lab=KICK}
C {lab_pin.sym} 600 1200 0 0 {name=l84 lab=DELAY5}
C {lab_pin.sym} 640 1230 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 640 1200 0 1 {name=l86 lab=VSS}
T {drives the 26 fF of CB} 580 1250 0 0 0.2 0.2 {}
