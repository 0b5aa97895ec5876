v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predec.sch   2:4 predecoder} 0 -510 0 0 0.4 0.4 {}
T {Pk is high for A1 A0 = k. The address settles ahead of START, so small devices do.} 0 -470 0 0 0.25 0.25 {}
C {ipin.sym} 0 -310 0 0 {name=p1 lab=A1}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=A0}
C {opin.sym} 0 -250 0 0 {name=p3 lab=P0}
C {opin.sym} 0 -220 0 0 {name=p4 lab=P1}
C {opin.sym} 0 -190 0 0 {name=p5 lab=P2}
C {opin.sym} 0 -160 0 0 {name=p6 lab=P3}
C {iopin.sym} 0 -130 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -100 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=A1}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=A1B}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {static address, small} 260 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l5 lab=A1B}
C {lab_pin.sym} 780 100 0 0 {name=l6 lab=A1}
C {lab_pin.sym} 820 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l10 lab=A0}
C {lab_pin.sym} 1420 130 0 1 {name=l11 lab=A0B}
C {lab_pin.sym} 1420 100 0 1 {name=l12 lab=VDD}
T {as MPA1} 1460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=A0B}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=A0}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPG01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=A1B}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=N0}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=VDD}
T {drives one line driver, off the critical path} 860 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPG02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l22 lab=A0B}
C {lab_pin.sym} 1420 330 0 1 {name=l23 lab=N0}
C {lab_pin.sym} 1420 300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNG01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l25 lab=N0}
C {lab_pin.sym} 180 500 0 0 {name=l26 lab=A1B}
C {lab_pin.sym} 220 530 0 1 {name=l27 lab=g0_s}
C {lab_pin.sym} 220 500 0 1 {name=l28 lab=VSS}
T {stack of two} 260 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNG02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l29 lab=g0_s}
C {lab_pin.sym} 780 500 0 0 {name=l30 lab=A0B}
C {lab_pin.sym} 820 530 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPG11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l34 lab=A1B}
C {lab_pin.sym} 1420 530 0 1 {name=l35 lab=N1}
C {lab_pin.sym} 1420 500 0 1 {name=l36 lab=VDD}
T {as MPG01} 1460 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPG12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l38 lab=A0}
C {lab_pin.sym} 220 730 0 1 {name=l39 lab=N1}
C {lab_pin.sym} 220 700 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNG11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 780 700 0 0 {name=l42 lab=A1B}
C {lab_pin.sym} 820 730 0 1 {name=l43 lab=g1_s}
C {lab_pin.sym} 820 700 0 1 {name=l44 lab=VSS}
T {as MNG01} 860 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MNG12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l45 lab=g1_s}
C {lab_pin.sym} 1380 700 0 0 {name=l46 lab=A0}
C {lab_pin.sym} 1420 730 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPG21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l50 lab=A1}
C {lab_pin.sym} 220 930 0 1 {name=l51 lab=N2}
C {lab_pin.sym} 220 900 0 1 {name=l52 lab=VDD}
T {as MPG01} 260 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPG22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l54 lab=A0B}
C {lab_pin.sym} 820 930 0 1 {name=l55 lab=N2}
C {lab_pin.sym} 820 900 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNG21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l57 lab=N2}
C {lab_pin.sym} 1380 900 0 0 {name=l58 lab=A1}
C {lab_pin.sym} 1420 930 0 1 {name=l59 lab=g2_s}
C {lab_pin.sym} 1420 900 0 1 {name=l60 lab=VSS}
T {as MNG01} 1460 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNG22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l61 lab=g2_s}
C {lab_pin.sym} 180 1100 0 0 {name=l62 lab=A0B}
C {lab_pin.sym} 220 1130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPG31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 1100 0 0 {name=l66 lab=A1}
C {lab_pin.sym} 820 1130 0 1 {name=l67 lab=N3}
C {lab_pin.sym} 820 1100 0 1 {name=l68 lab=VDD}
T {as MPG01} 860 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPG32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l70 lab=A0}
C {lab_pin.sym} 1420 1130 0 1 {name=l71 lab=N3}
C {lab_pin.sym} 1420 1100 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MNG31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l73 lab=N3}
C {lab_pin.sym} 180 1300 0 0 {name=l74 lab=A1}
C {lab_pin.sym} 220 1330 0 1 {name=l75 lab=g3_s}
C {lab_pin.sym} 220 1300 0 1 {name=l76 lab=VSS}
T {as MNG01} 260 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MNG32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l77 lab=g3_s}
C {lab_pin.sym} 780 1300 0 0 {name=l78 lab=A0}
C {lab_pin.sym} 820 1330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 820 1300 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPL0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1380 1300 0 0 {name=l82 lab=N0}
C {lab_pin.sym} 1420 1330 0 1 {name=l83 lab=P0}
C {lab_pin.sym} 1420 1300 0 1 {name=l84 lab=VDD}
T {line: 4 row NAND inputs and 80 um of wire} 1460 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l85 lab=P0}
C {lab_pin.sym} 180 1500 0 0 {name=l86 lab=N0}
C {lab_pin.sym} 220 1530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l88 lab=VSS}
T {settles before WLE rises} 260 1470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l90 lab=N1}
C {lab_pin.sym} 820 1530 0 1 {name=l91 lab=P1}
C {lab_pin.sym} 820 1500 0 1 {name=l92 lab=VDD}
T {as MPL0} 860 1470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MNL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l93 lab=P1}
C {lab_pin.sym} 1380 1500 0 0 {name=l94 lab=N1}
C {lab_pin.sym} 1420 1530 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 1500 0 1 {name=l96 lab=VSS}
T {as MNL0} 1460 1470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MPL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 180 1700 0 0 {name=l98 lab=N2}
C {lab_pin.sym} 220 1730 0 1 {name=l99 lab=P2}
C {lab_pin.sym} 220 1700 0 1 {name=l100 lab=VDD}
T {as MPL0} 260 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MNL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l101 lab=P2}
C {lab_pin.sym} 780 1700 0 0 {name=l102 lab=N2}
C {lab_pin.sym} 820 1730 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 820 1700 0 1 {name=l104 lab=VSS}
T {as MNL0} 860 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MPL3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1380 1700 0 0 {name=l106 lab=N3}
C {lab_pin.sym} 1420 1730 0 1 {name=l107 lab=P3}
C {lab_pin.sym} 1420 1700 0 1 {name=l108 lab=VDD}
T {as MPL0} 1460 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MNL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l109 lab=P3}
C {lab_pin.sym} 180 1900 0 0 {name=l110 lab=N3}
C {lab_pin.sym} 220 1930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 220 1900 0 1 {name=l112 lab=VSS}
T {as MNL0} 260 1870 0 0 0.25 0.25 {}
