v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predec.sch   2:4 predecoder gated by EN} 0 -390 0 0 0.4 0.4 {}
C {ipin.sym} 0 -310 0 0 {name=p1 lab=A1}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=A0}
C {ipin.sym} 0 -250 0 0 {name=p3 lab=EN}
C {opin.sym} 0 -220 0 0 {name=p4 lab=P0}
C {opin.sym} 0 -190 0 0 {name=p5 lab=P1}
C {opin.sym} 0 -160 0 0 {name=p6 lab=P2}
C {opin.sym} 0 -130 0 0 {name=p7 lab=P3}
C {iopin.sym} 0 -100 0 0 {name=p8 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=A1}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=A1B}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {twice the NMOS for equal edges} 260 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l5 lab=A1B}
C {lab_pin.sym} 780 100 0 0 {name=l6 lab=A1}
C {lab_pin.sym} 820 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=VSS}
T {static address, small} 860 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l10 lab=A0}
C {lab_pin.sym} 1420 130 0 1 {name=l11 lab=A0B}
C {lab_pin.sym} 1420 100 0 1 {name=l12 lab=VDD}
T {twice the NMOS for equal edges} 1460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=A0B}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=A0}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
T {static address, small} 260 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPG01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=N0}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=VDD}
T {drives one 0.5u/1u line driver, off the critical path} 860 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPG02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l22 lab=A1B}
C {lab_pin.sym} 1420 330 0 1 {name=l23 lab=N0}
C {lab_pin.sym} 1420 300 0 1 {name=l24 lab=VDD}
T {as MPG01} 1460 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPG03 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l26 lab=A0B}
C {lab_pin.sym} 220 530 0 1 {name=l27 lab=N0}
C {lab_pin.sym} 220 500 0 1 {name=l28 lab=VDD}
T {as MPG01} 260 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNG01 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l29 lab=N0}
C {lab_pin.sym} 780 500 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 820 530 0 1 {name=l31 lab=g0_s1}
C {lab_pin.sym} 820 500 0 1 {name=l32 lab=VSS}
T {stack of three, EN nearest the output} 860 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MNG02 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l33 lab=g0_s1}
C {lab_pin.sym} 1380 500 0 0 {name=l34 lab=A1B}
C {lab_pin.sym} 1420 530 0 1 {name=l35 lab=g0_s2}
C {lab_pin.sym} 1420 500 0 1 {name=l36 lab=VSS}
T {as MNG01} 1460 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNG03 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l37 lab=g0_s2}
C {lab_pin.sym} 180 700 0 0 {name=l38 lab=A0B}
C {lab_pin.sym} 220 730 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l40 lab=VSS}
T {as MNG01} 260 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPG11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 780 700 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 820 730 0 1 {name=l43 lab=N1}
C {lab_pin.sym} 820 700 0 1 {name=l44 lab=VDD}
T {as MPG01} 860 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MPG12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1380 700 0 0 {name=l46 lab=A1B}
C {lab_pin.sym} 1420 730 0 1 {name=l47 lab=N1}
C {lab_pin.sym} 1420 700 0 1 {name=l48 lab=VDD}
T {as MPG01} 1460 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPG13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l50 lab=A0}
C {lab_pin.sym} 220 930 0 1 {name=l51 lab=N1}
C {lab_pin.sym} 220 900 0 1 {name=l52 lab=VDD}
T {as MPG01} 260 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNG11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l53 lab=N1}
C {lab_pin.sym} 780 900 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 820 930 0 1 {name=l55 lab=g1_s1}
C {lab_pin.sym} 820 900 0 1 {name=l56 lab=VSS}
T {as MNG01} 860 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNG12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l57 lab=g1_s1}
C {lab_pin.sym} 1380 900 0 0 {name=l58 lab=A1B}
C {lab_pin.sym} 1420 930 0 1 {name=l59 lab=g1_s2}
C {lab_pin.sym} 1420 900 0 1 {name=l60 lab=VSS}
T {as MNG01} 1460 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNG13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l61 lab=g1_s2}
C {lab_pin.sym} 180 1100 0 0 {name=l62 lab=A0}
C {lab_pin.sym} 220 1130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l64 lab=VSS}
T {as MNG01} 260 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPG21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 1100 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 820 1130 0 1 {name=l67 lab=N2}
C {lab_pin.sym} 820 1100 0 1 {name=l68 lab=VDD}
T {as MPG01} 860 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPG22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l70 lab=A1}
C {lab_pin.sym} 1420 1130 0 1 {name=l71 lab=N2}
C {lab_pin.sym} 1420 1100 0 1 {name=l72 lab=VDD}
T {as MPG01} 1460 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPG23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 180 1300 0 0 {name=l74 lab=A0B}
C {lab_pin.sym} 220 1330 0 1 {name=l75 lab=N2}
C {lab_pin.sym} 220 1300 0 1 {name=l76 lab=VDD}
T {as MPG01} 260 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MNG21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l77 lab=N2}
C {lab_pin.sym} 780 1300 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 820 1330 0 1 {name=l79 lab=g2_s1}
C {lab_pin.sym} 820 1300 0 1 {name=l80 lab=VSS}
T {as MNG01} 860 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MNG22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l81 lab=g2_s1}
C {lab_pin.sym} 1380 1300 0 0 {name=l82 lab=A1}
C {lab_pin.sym} 1420 1330 0 1 {name=l83 lab=g2_s2}
C {lab_pin.sym} 1420 1300 0 1 {name=l84 lab=VSS}
T {as MNG01} 1460 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNG23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l85 lab=g2_s2}
C {lab_pin.sym} 180 1500 0 0 {name=l86 lab=A0B}
C {lab_pin.sym} 220 1530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l88 lab=VSS}
T {as MNG01} 260 1470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPG31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 820 1530 0 1 {name=l91 lab=N3}
C {lab_pin.sym} 820 1500 0 1 {name=l92 lab=VDD}
T {as MPG01} 860 1470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MPG32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1380 1500 0 0 {name=l94 lab=A1}
C {lab_pin.sym} 1420 1530 0 1 {name=l95 lab=N3}
C {lab_pin.sym} 1420 1500 0 1 {name=l96 lab=VDD}
T {as MPG01} 1460 1470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MPG33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 180 1700 0 0 {name=l98 lab=A0}
C {lab_pin.sym} 220 1730 0 1 {name=l99 lab=N3}
C {lab_pin.sym} 220 1700 0 1 {name=l100 lab=VDD}
T {as MPG01} 260 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MNG31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l101 lab=N3}
C {lab_pin.sym} 780 1700 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 820 1730 0 1 {name=l103 lab=g3_s1}
C {lab_pin.sym} 820 1700 0 1 {name=l104 lab=VSS}
T {as MNG01} 860 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=MNG32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l105 lab=g3_s1}
C {lab_pin.sym} 1380 1700 0 0 {name=l106 lab=A1}
C {lab_pin.sym} 1420 1730 0 1 {name=l107 lab=g3_s2}
C {lab_pin.sym} 1420 1700 0 1 {name=l108 lab=VSS}
T {as MNG01} 1460 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MNG33 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l109 lab=g3_s2}
C {lab_pin.sym} 180 1900 0 0 {name=l110 lab=A0}
C {lab_pin.sym} 220 1930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 220 1900 0 1 {name=l112 lab=VSS}
T {as MNG01} 260 1870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=MPL0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 780 1900 0 0 {name=l114 lab=N0}
C {lab_pin.sym} 820 1930 0 1 {name=l115 lab=P0}
C {lab_pin.sym} 820 1900 0 1 {name=l116 lab=VDD}
T {settles before WLE rises, twice the NMOS} 860 1870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=MNL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 1 {name=l117 lab=P0}
C {lab_pin.sym} 1380 1900 0 0 {name=l118 lab=N0}
C {lab_pin.sym} 1420 1930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1420 1900 0 1 {name=l120 lab=VSS}
T {line: 4 row NAND inputs and 80 um of wire} 1460 1870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=MPL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 180 2100 0 0 {name=l122 lab=N1}
C {lab_pin.sym} 220 2130 0 1 {name=l123 lab=P1}
C {lab_pin.sym} 220 2100 0 1 {name=l124 lab=VDD}
T {as MPL0} 260 2070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MNL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l125 lab=P1}
C {lab_pin.sym} 780 2100 0 0 {name=l126 lab=N1}
C {lab_pin.sym} 820 2130 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 820 2100 0 1 {name=l128 lab=VSS}
T {as MNL0} 860 2070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=MPL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1380 2100 0 0 {name=l130 lab=N2}
C {lab_pin.sym} 1420 2130 0 1 {name=l131 lab=P2}
C {lab_pin.sym} 1420 2100 0 1 {name=l132 lab=VDD}
T {as MPL0} 1460 2070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MNL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 1 {name=l133 lab=P2}
C {lab_pin.sym} 180 2300 0 0 {name=l134 lab=N2}
C {lab_pin.sym} 220 2330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 220 2300 0 1 {name=l136 lab=VSS}
T {as MNL0} 260 2270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=MPL3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 780 2300 0 0 {name=l138 lab=N3}
C {lab_pin.sym} 820 2330 0 1 {name=l139 lab=P3}
C {lab_pin.sym} 820 2300 0 1 {name=l140 lab=VDD}
T {as MPL0} 860 2270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2300 0 0 {name=MNL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 1 {name=l141 lab=P3}
C {lab_pin.sym} 1380 2300 0 0 {name=l142 lab=N3}
C {lab_pin.sym} 1420 2330 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1420 2300 0 1 {name=l144 lab=VSS}
T {as MNL0} 1460 2270 0 0 0.25 0.25 {}
T {A line is high only while EN is high. Pk is high for A1 A0 = k.} 0 2600 0 0 0.25 0.25 {}
