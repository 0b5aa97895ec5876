v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coldec.sch   2:4 static column decoder} 0 -480 0 0 0.4 0.4 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=CA0}
C {ipin.sym} 0 -370 0 0 {name=p2 lab=CA1}
C {opin.sym} 0 -340 0 0 {name=p3 lab=SEL0}
C {opin.sym} 0 -310 0 0 {name=p4 lab=SEL1}
C {opin.sym} 0 -280 0 0 {name=p5 lab=SEL2}
C {opin.sym} 0 -250 0 0 {name=p6 lab=SEL3}
C {opin.sym} 0 -220 0 0 {name=p7 lab=SELB0}
C {opin.sym} 0 -190 0 0 {name=p8 lab=SELB1}
C {opin.sym} 0 -160 0 0 {name=p9 lab=SELB2}
C {opin.sym} 0 -130 0 0 {name=p10 lab=SELB3}
C {iopin.sym} 0 -100 0 0 {name=p11 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=CA1}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=CA1B}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {twice the NMOS for equal edges} 260 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNA1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l5 lab=CA1B}
C {lab_pin.sym} 780 100 0 0 {name=l6 lab=CA1}
C {lab_pin.sym} 820 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=VSS}
T {drives two NAND2 inputs, 1.5 um of gate} 860 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l10 lab=CA0}
C {lab_pin.sym} 1420 130 0 1 {name=l11 lab=CA0B}
C {lab_pin.sym} 1420 100 0 1 {name=l12 lab=VDD}
T {twice the NMOS for equal edges} 1460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNA0 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=CA0B}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=CA0}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
T {drives two NAND2 inputs, 1.5 um of gate} 260 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPS01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=CA1B}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=SELB0}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=VDD}
T {static select, edge speed not critical} 860 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPS02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l22 lab=CA0B}
C {lab_pin.sym} 1420 330 0 1 {name=l23 lab=SELB0}
C {lab_pin.sym} 1420 300 0 1 {name=l24 lab=VDD}
T {as MPS01} 1460 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNS01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l25 lab=SELB0}
C {lab_pin.sym} 180 500 0 0 {name=l26 lab=CA1B}
C {lab_pin.sym} 220 530 0 1 {name=l27 lab=s0_s1}
C {lab_pin.sym} 220 500 0 1 {name=l28 lab=VSS}
T {SELB: 8 mux PMOS gates, the SEL inverter and 61 um of wire} 260 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNS02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l29 lab=s0_s1}
C {lab_pin.sym} 780 500 0 0 {name=l30 lab=CA0B}
C {lab_pin.sym} 820 530 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l32 lab=VSS}
T {as MNS01} 860 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPS11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l34 lab=CA1B}
C {lab_pin.sym} 1420 530 0 1 {name=l35 lab=SELB1}
C {lab_pin.sym} 1420 500 0 1 {name=l36 lab=VDD}
T {as MPS01} 1460 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPS12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l38 lab=CA0}
C {lab_pin.sym} 220 730 0 1 {name=l39 lab=SELB1}
C {lab_pin.sym} 220 700 0 1 {name=l40 lab=VDD}
T {as MPS01} 260 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNS11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l41 lab=SELB1}
C {lab_pin.sym} 780 700 0 0 {name=l42 lab=CA1B}
C {lab_pin.sym} 820 730 0 1 {name=l43 lab=s1_s1}
C {lab_pin.sym} 820 700 0 1 {name=l44 lab=VSS}
T {as MNS01} 860 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MNS12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l45 lab=s1_s1}
C {lab_pin.sym} 1380 700 0 0 {name=l46 lab=CA0}
C {lab_pin.sym} 1420 730 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l48 lab=VSS}
T {as MNS01} 1460 670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPS21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l50 lab=CA1}
C {lab_pin.sym} 220 930 0 1 {name=l51 lab=SELB2}
C {lab_pin.sym} 220 900 0 1 {name=l52 lab=VDD}
T {as MPS01} 260 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPS22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l54 lab=CA0B}
C {lab_pin.sym} 820 930 0 1 {name=l55 lab=SELB2}
C {lab_pin.sym} 820 900 0 1 {name=l56 lab=VDD}
T {as MPS01} 860 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNS21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l57 lab=SELB2}
C {lab_pin.sym} 1380 900 0 0 {name=l58 lab=CA1}
C {lab_pin.sym} 1420 930 0 1 {name=l59 lab=s2_s1}
C {lab_pin.sym} 1420 900 0 1 {name=l60 lab=VSS}
T {as MNS01} 1460 870 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNS22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l61 lab=s2_s1}
C {lab_pin.sym} 180 1100 0 0 {name=l62 lab=CA0B}
C {lab_pin.sym} 220 1130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l64 lab=VSS}
T {as MNS01} 260 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPS31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 1100 0 0 {name=l66 lab=CA1}
C {lab_pin.sym} 820 1130 0 1 {name=l67 lab=SELB3}
C {lab_pin.sym} 820 1100 0 1 {name=l68 lab=VDD}
T {as MPS01} 860 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPS32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l70 lab=CA0}
C {lab_pin.sym} 1420 1130 0 1 {name=l71 lab=SELB3}
C {lab_pin.sym} 1420 1100 0 1 {name=l72 lab=VDD}
T {as MPS01} 1460 1070 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MNS31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l73 lab=SELB3}
C {lab_pin.sym} 180 1300 0 0 {name=l74 lab=CA1}
C {lab_pin.sym} 220 1330 0 1 {name=l75 lab=s3_s1}
C {lab_pin.sym} 220 1300 0 1 {name=l76 lab=VSS}
T {as MNS01} 260 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MNS32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l77 lab=s3_s1}
C {lab_pin.sym} 780 1300 0 0 {name=l78 lab=CA0}
C {lab_pin.sym} 820 1330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 820 1300 0 1 {name=l80 lab=VSS}
T {as MNS01} 860 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1380 1300 0 0 {name=l82 lab=SELB0}
C {lab_pin.sym} 1420 1330 0 1 {name=l83 lab=SEL0}
C {lab_pin.sym} 1420 1300 0 1 {name=l84 lab=VDD}
T {twice the NMOS for equal edges} 1460 1270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l85 lab=SEL0}
C {lab_pin.sym} 180 1500 0 0 {name=l86 lab=SELB0}
C {lab_pin.sym} 220 1530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l88 lab=VSS}
T {SEL: 8 mux NMOS gates and 61 um of wire, settled long before the wordline} 260 1470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l90 lab=SELB1}
C {lab_pin.sym} 820 1530 0 1 {name=l91 lab=SEL1}
C {lab_pin.sym} 820 1500 0 1 {name=l92 lab=VDD}
T {as MPS0} 860 1470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l93 lab=SEL1}
C {lab_pin.sym} 1380 1500 0 0 {name=l94 lab=SELB1}
C {lab_pin.sym} 1420 1530 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 1500 0 1 {name=l96 lab=VSS}
T {as MNS0} 1460 1470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MPS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 180 1700 0 0 {name=l98 lab=SELB2}
C {lab_pin.sym} 220 1730 0 1 {name=l99 lab=SEL2}
C {lab_pin.sym} 220 1700 0 1 {name=l100 lab=VDD}
T {as MPS0} 260 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l101 lab=SEL2}
C {lab_pin.sym} 780 1700 0 0 {name=l102 lab=SELB2}
C {lab_pin.sym} 820 1730 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 820 1700 0 1 {name=l104 lab=VSS}
T {as MNS0} 860 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MPS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1380 1700 0 0 {name=l106 lab=SELB3}
C {lab_pin.sym} 1420 1730 0 1 {name=l107 lab=SEL3}
C {lab_pin.sym} 1420 1700 0 1 {name=l108 lab=VDD}
T {as MPS0} 1460 1670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MNS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l109 lab=SEL3}
C {lab_pin.sym} 180 1900 0 0 {name=l110 lab=SELB3}
C {lab_pin.sym} 220 1930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 220 1900 0 1 {name=l112 lab=VSS}
T {as MNS0} 260 1870 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 1900 0 0 {name=CWS0 model=cparasitic C=9f m=1 spiceprefix=X}
C {lab_pin.sym} 800 1870 0 1 {name=l113 lab=SEL0}
C {lab_pin.sym} 800 1930 0 1 {name=l114 lab=VSS}
T {61 um at 0.15 fF/um} 860 1870 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1900 0 0 {name=CWB0 model=cparasitic C=9f m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1870 0 1 {name=l115 lab=SELB0}
C {lab_pin.sym} 1400 1930 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2100 0 0 {name=CWS1 model=cparasitic C=9f m=1 spiceprefix=X}
C {lab_pin.sym} 200 2070 0 1 {name=l117 lab=SEL1}
C {lab_pin.sym} 200 2130 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=CWB1 model=cparasitic C=9f m=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l119 lab=SELB1}
C {lab_pin.sym} 800 2130 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2100 0 0 {name=CWS2 model=cparasitic C=9f m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2070 0 1 {name=l121 lab=SEL2}
C {lab_pin.sym} 1400 2130 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2300 0 0 {name=CWB2 model=cparasitic C=9f m=1 spiceprefix=X}
C {lab_pin.sym} 200 2270 0 1 {name=l123 lab=SELB2}
C {lab_pin.sym} 200 2330 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2300 0 0 {name=CWS3 model=cparasitic C=9f m=1 spiceprefix=X}
C {lab_pin.sym} 800 2270 0 1 {name=l125 lab=SEL3}
C {lab_pin.sym} 800 2330 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2300 0 0 {name=CWB3 model=cparasitic C=9f m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2270 0 1 {name=l127 lab=SELB3}
C {lab_pin.sym} 1400 2330 0 1 {name=l128 lab=VSS}
T {SELk and SELBk select column k of each bit slice for CA1 CA0 = k.} 0 2600 0 0 0.25 0.25 {}
