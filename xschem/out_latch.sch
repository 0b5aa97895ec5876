v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_latch.sch   output latch with enable gating} 0 -460 0 0 0.4 0.4 {}
T {Q is the stored bit AND OE AND NOT OEB, a NOR3 of MB, OEN and OEB.} 0 -420 0 0 0.25 0.25 {}
T {In a fast supply ramp the devices below about 0.4 V carry too little current, so Q follows its capacitive divider.} 0 -395 0 0 0.25 0.25 {}
T {The PMOS drain on Q is kept small and CQ ties Q to VSS, so Q stays under a tenth of VDD.} 0 -370 0 0 0.25 0.25 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=OUT}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=OUTB}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=LOAD}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=OE}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=OEB}
C {opin.sym} -200 -150 0 0 {name=p6 lab=Q}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l1 lab=NOUT}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 220 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
T {skewed high, switches early on a falling OUT} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l5 lab=NOUT}
C {lab_pin.sym} 600 -100 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 640 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 640 -100 0 1 {name=l8 lab=VSS}
T {skewed high, switches early on a falling OUT} 580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=MPB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -70 0 1 {name=l9 lab=NOUTB}
C {lab_pin.sym} 1020 -100 0 0 {name=l10 lab=OUTB}
C {lab_pin.sym} 1060 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 -100 0 1 {name=l12 lab=VDD}
T {skewed high, switches early on a falling OUT} 1000 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -100 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l13 lab=NOUTB}
C {lab_pin.sym} 1440 -100 0 0 {name=l14 lab=OUTB}
C {lab_pin.sym} 1480 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 -100 0 1 {name=l16 lab=VSS}
T {skewed high, switches early on a falling OUT} 1420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=MB}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=NOUTB}
C {lab_pin.sym} 220 190 0 1 {name=l19 lab=S1}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=VSS}
T {set, stack of two beats the 0.3u keeper} 160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l21 lab=S1}
C {lab_pin.sym} 600 160 0 0 {name=l22 lab=LOAD}
C {lab_pin.sym} 640 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 640 160 0 1 {name=l24 lab=VSS}
T {set, stack of two beats the 0.3u keeper} 580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l25 lab=M}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=NOUT}
C {lab_pin.sym} 1060 190 0 1 {name=l27 lab=R1}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=VSS}
T {reset, stack of two beats the 0.3u keeper} 1000 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 160 0 0 {name=MR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=l29 lab=R1}
C {lab_pin.sym} 1440 160 0 0 {name=l30 lab=LOAD}
C {lab_pin.sym} 1480 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1480 160 0 1 {name=l32 lab=VSS}
T {reset, stack of two beats the 0.3u keeper} 1420 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=MPL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l33 lab=LOADB}
C {lab_pin.sym} 180 420 0 0 {name=l34 lab=LOAD}
C {lab_pin.sym} 220 390 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 220 420 0 1 {name=l36 lab=VDD}
T {load inverter, drives the two 1u stack gates} 160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=MNL l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l37 lab=LOADB}
C {lab_pin.sym} 600 420 0 0 {name=l38 lab=LOAD}
C {lab_pin.sym} 640 450 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 640 420 0 1 {name=l40 lab=VSS}
T {load inverter, drives the two 1u stack gates} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l41 lab=S3}
C {lab_pin.sym} 1020 420 0 0 {name=l42 lab=OUTB}
C {lab_pin.sym} 1060 390 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1060 420 0 1 {name=l44 lab=VDD}
T {set, drives M up with MB down} 1000 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 420 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 450 0 1 {name=l45 lab=M}
C {lab_pin.sym} 1440 420 0 0 {name=l46 lab=LOADB}
C {lab_pin.sym} 1480 390 0 1 {name=l47 lab=S3}
C {lab_pin.sym} 1480 420 0 1 {name=l48 lab=VDD}
T {set, drives M up with MB down} 1420 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=MRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 710 0 1 {name=l49 lab=R3}
C {lab_pin.sym} 180 680 0 0 {name=l50 lab=OUT}
C {lab_pin.sym} 220 650 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 220 680 0 1 {name=l52 lab=VDD}
T {reset, drives MB up with M down} 160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 680 0 0 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 710 0 1 {name=l53 lab=MB}
C {lab_pin.sym} 600 680 0 0 {name=l54 lab=LOADB}
C {lab_pin.sym} 640 650 0 1 {name=l55 lab=R3}
C {lab_pin.sym} 640 680 0 1 {name=l56 lab=VDD}
T {reset, drives MB up with M down} 580 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=MPF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 1 {name=l57 lab=M}
C {lab_pin.sym} 1020 680 0 0 {name=l58 lab=MB}
C {lab_pin.sym} 1060 650 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1060 680 0 1 {name=l60 lab=VDD}
T {keeper, weak against the stacks} 1000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 680 0 0 {name=MNF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 650 0 1 {name=l61 lab=M}
C {lab_pin.sym} 1440 680 0 0 {name=l62 lab=MB}
C {lab_pin.sym} 1480 710 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1480 680 0 1 {name=l64 lab=VSS}
T {keeper, weak against the stacks} 1420 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MPF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l65 lab=MB}
C {lab_pin.sym} 180 940 0 0 {name=l66 lab=M}
C {lab_pin.sym} 220 910 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 220 940 0 1 {name=l68 lab=VDD}
T {keeper, weak against the stacks} 160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 940 0 0 {name=MNF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=l69 lab=MB}
C {lab_pin.sym} 600 940 0 0 {name=l70 lab=M}
C {lab_pin.sym} 640 970 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 640 940 0 1 {name=l72 lab=VSS}
T {keeper, weak against the stacks} 580 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 940 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l73 lab=OEN}
C {lab_pin.sym} 1020 940 0 0 {name=l74 lab=OE}
C {lab_pin.sym} 1060 910 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1060 940 0 1 {name=l76 lab=VDD}
T {enable inverter, static} 1000 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 940 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 910 0 1 {name=l77 lab=OEN}
C {lab_pin.sym} 1440 940 0 0 {name=l78 lab=OE}
C {lab_pin.sym} 1480 970 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1480 940 0 1 {name=l80 lab=VSS}
T {enable inverter, static} 1420 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPQ1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l81 lab=Q1}
C {lab_pin.sym} 180 1200 0 0 {name=l82 lab=OEB}
C {lab_pin.sym} 220 1170 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 220 1200 0 1 {name=l84 lab=VDD}
T {NOR3 stack, 1u effective with MPQ3} 160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1200 0 0 {name=MPQ2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1230 0 1 {name=l85 lab=Q2}
C {lab_pin.sym} 600 1200 0 0 {name=l86 lab=OEN}
C {lab_pin.sym} 640 1170 0 1 {name=l87 lab=Q1}
C {lab_pin.sym} 640 1200 0 1 {name=l88 lab=VDD}
T {NOR3 stack, 1u effective with MPQ3} 580 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MPQ3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 1020 1200 0 0 {name=l90 lab=MB}
C {lab_pin.sym} 1060 1170 0 1 {name=l91 lab=Q2}
C {lab_pin.sym} 1060 1200 0 1 {name=l92 lab=VDD}
T {next to Q, two fingers halve the drain on Q} 1000 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=MNQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 1440 1200 0 0 {name=l94 lab=MB}
C {lab_pin.sym} 1480 1230 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1480 1200 0 1 {name=l96 lab=VSS}
T {NOR3 pull-down into 20 fF} 1420 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1460 0 0 {name=MNQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 180 1460 0 0 {name=l98 lab=OEN}
C {lab_pin.sym} 220 1490 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 220 1460 0 1 {name=l100 lab=VSS}
T {NOR3 pull-down into 20 fF} 160 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1460 0 0 {name=MNQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1430 0 1 {name=l101 lab=Q}
C {lab_pin.sym} 600 1460 0 0 {name=l102 lab=OEB}
C {lab_pin.sym} 640 1490 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 640 1460 0 1 {name=l104 lab=VSS}
T {OEB clamp, holds Q at 0 at DC} 580 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1460 0 0 {name=CQ model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1430 0 1 {name=l105 lab=Q}
C {lab_pin.sym} 1040 1490 0 1 {name=l106 lab=VSS}
T {ramp divider, 3 um square, about 13 fF} 1000 1510 0 0 0.2 0.2 {}
