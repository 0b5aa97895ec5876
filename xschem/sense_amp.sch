v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp.sch   double-tail latch sense amplifier} 0 -460 0 0 0.4 0.4 {}
T {OUT is high when DL is above DLB.} 0 -420 0 0 0.25 0.25 {}
T {The input pair has a tail of its own. With the data lines near VDD a single-tail StrongARM} 0 -395 0 0 0.25 0.25 {}
T {drives its input pair into triode, and its latch NMOS then set the offset.} 0 -370 0 0 0.25 0.25 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=DL}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=DLB}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=SAE}
C {opin.sym} -200 -210 0 0 {name=p4 lab=OUT}
C {opin.sym} -200 -180 0 0 {name=p5 lab=OUTB}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MIN1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=D1}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=DL}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
T {0.6 um2: offset within budget, half the kickback of 1.2 um2} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MIN2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l5 lab=D2}
C {lab_pin.sym} 600 -100 0 0 {name=l6 lab=DLB}
C {lab_pin.sym} 640 -70 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 640 -100 0 1 {name=l8 lab=VSS}
T {as MIN1} 580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MTAIL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 1020 -100 0 0 {name=l10 lab=SAE}
C {lab_pin.sym} 1060 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 -100 0 1 {name=l12 lab=VSS}
T {weak tail: low overdrive, gain before the latch} 1000 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 0 {name=MRD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -70 0 1 {name=l13 lab=D1}
C {lab_pin.sym} 1440 -100 0 0 {name=l14 lab=SAE}
C {lab_pin.sym} 1480 -130 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1480 -100 0 1 {name=l16 lab=VDD}
T {first stage reset within the precharge, 0.3u for less charge in each reset} 1420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MRD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=SAE}
C {lab_pin.sym} 220 130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 160 0 1 {name=l20 lab=VDD}
T {first stage reset within the precharge, 0.3u for less charge in each reset} 160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 160 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 190 0 1 {name=l21 lab=SAEB}
C {lab_pin.sym} 600 160 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} 640 130 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 640 160 0 1 {name=l24 lab=VDD}
T {enable inverter, delays the second tail; drives 1.5u} 580 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MNS l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l25 lab=SAEB}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 1060 190 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1060 160 0 1 {name=l28 lab=VSS}
T {enable inverter, delays the second tail; drives 1.5u} 1000 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 160 0 0 {name=MTAIL2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 190 0 1 {name=l29 lab=TAIL2}
C {lab_pin.sym} 1440 160 0 0 {name=l30 lab=SAEB}
C {lab_pin.sym} 1480 130 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1480 160 0 1 {name=l32 lab=VDD}
T {second tail; 1.5u, as 2u drew more in each read and 1u raised the offset sigma} 1420 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l33 lab=P1}
C {lab_pin.sym} 180 420 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 220 450 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 420 0 1 {name=l36 lab=VSS}
T {holds P1 low until D1 falls; 2u, as 1u gave 15.1 mV offset sigma} 160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l37 lab=P2}
C {lab_pin.sym} 600 420 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 640 450 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 640 420 0 1 {name=l40 lab=VSS}
T {holds P2 low until D2 falls; 2u, as 1u gave 15.1 mV offset sigma} 580 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 420 0 0 {name=MP1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l41 lab=P1}
C {lab_pin.sym} 1020 420 0 0 {name=l42 lab=P2}
C {lab_pin.sym} 1060 390 0 1 {name=l43 lab=TAIL2}
C {lab_pin.sym} 1060 420 0 1 {name=l44 lab=VDD}
T {latch pull-up; 2u/0.2u, as 1.5u/0.13u gave 16.6 mV offset sigma at ff_hot_low} 1000 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 420 0 0 {name=MP2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 450 0 1 {name=l45 lab=P2}
C {lab_pin.sym} 1440 420 0 0 {name=l46 lab=P1}
C {lab_pin.sym} 1480 390 0 1 {name=l47 lab=TAIL2}
C {lab_pin.sym} 1480 420 0 1 {name=l48 lab=VDD}
T {latch pull-up; 2u/0.2u, as 1.5u/0.13u gave 16.6 mV offset sigma at ff_hot_low} 1420 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 680 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l49 lab=P1}
C {lab_pin.sym} 180 680 0 0 {name=l50 lab=P2}
C {lab_pin.sym} 220 710 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 680 0 1 {name=l52 lab=VSS}
T {latch pull-down; 0.5u, less charge on P1 for no change in offset} 160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 680 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=l53 lab=P2}
C {lab_pin.sym} 600 680 0 0 {name=l54 lab=P1}
C {lab_pin.sym} 640 710 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 640 680 0 1 {name=l56 lab=VSS}
T {latch pull-down; 0.5u, less charge on P2 for no change in offset} 580 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 680 0 0 {name=MPO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 710 0 1 {name=l57 lab=OUTB}
C {lab_pin.sym} 1020 680 0 0 {name=l58 lab=P1}
C {lab_pin.sym} 1060 650 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1060 680 0 1 {name=l60 lab=VDD}
T {output inverter, 0.3u/0.2u into about 2 um of latch gates} 1000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 680 0 0 {name=MNO1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 650 0 1 {name=l61 lab=OUTB}
C {lab_pin.sym} 1440 680 0 0 {name=l62 lab=P1}
C {lab_pin.sym} 1480 710 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1480 680 0 1 {name=l64 lab=VSS}
T {output inverter, 0.3u/0.2u into about 2 um of latch gates} 1420 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MPO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 180 940 0 0 {name=l66 lab=P2}
C {lab_pin.sym} 220 910 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 220 940 0 1 {name=l68 lab=VDD}
T {output inverter, 0.3u/0.2u into about 2 um of latch gates} 160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 940 0 0 {name=MNO2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 600 940 0 0 {name=l70 lab=P2}
C {lab_pin.sym} 640 970 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 640 940 0 1 {name=l72 lab=VSS}
T {output inverter, 0.3u/0.2u into about 2 um of latch gates} 580 990 0 0 0.2 0.2 {}
