v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rowdrv.sch   row NAND and wordline driver} 0 -350 0 0 0.4 0.4 {}
T {Small devices on WLE, because it reaches all 16 rows and the replica row.} 0 -310 0 0 0.25 0.25 {}
C {ipin.sym} 0 -220 0 0 {name=p1 lab=P1}
C {ipin.sym} 0 -190 0 0 {name=p2 lab=P0}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=WLE}
C {opin.sym} 0 -130 0 0 {name=p4 lab=WL}
C {iopin.sym} 0 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=WLB}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {row select, static through the access, small} 260 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l6 lab=P0}
C {lab_pin.sym} 820 130 0 1 {name=l7 lab=WLB}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=VDD}
T {as MP1} 860 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l10 lab=WLE}
C {lab_pin.sym} 1420 130 0 1 {name=l11 lab=WLB}
C {lab_pin.sym} 1420 100 0 1 {name=l12 lab=VDD}
T {ends the wordline; 1.2u, since WLE reaches 17 of these} 1460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNE l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=WLB}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=WLE}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=n_s1}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
T {WLE arrives last, next to the output, 0.7u for the WLE load} 260 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=n_s1}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=n_s2}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=VSS}
T {stack of three, 1u for less load on the predecoder lines} 860 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l21 lab=n_s2}
C {lab_pin.sym} 1380 300 0 0 {name=l22 lab=P0}
C {lab_pin.sym} 1420 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l24 lab=VSS}
T {as MN1} 1460 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l26 lab=WLB}
C {lab_pin.sym} 220 530 0 1 {name=l27 lab=WL}
C {lab_pin.sym} 220 500 0 1 {name=l28 lab=VDD}
T {32 pass gates and 9 fF of wire; 1.5u, since a slower rise narrows the read pulse and WLB needs less} 260 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l29 lab=WL}
C {lab_pin.sym} 780 500 0 0 {name=l30 lab=WLB}
C {lab_pin.sym} 820 530 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l32 lab=VSS}
T {ends the pulse, wider than MP so that WL falls early on a rising WLB} 860 470 0 0 0.25 0.25 {}
