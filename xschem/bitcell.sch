v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch   6T bit cell with MIM coupling capacitor} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} 0 -440 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -410 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=WL}
C {iopin.sym} 0 -350 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
T {pull-up: minimum size, so the pass gate wins a write} 260 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=Q}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -60 0 1 {name=l8 lab=VSS}
T {pull-down: cell ratio 2.7 against the pass gate, for read SNM} 260 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MPG1 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 180 80 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 220 110 0 1 {name=l11 lab=Q}
C {lab_pin.sym} 220 80 0 1 {name=l12 lab=VSS}
T {pass gate: read current, 37 uA at ss_hot} 260 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 680 -200 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 720 -170 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 720 -200 0 1 {name=l16 lab=VDD}
T {mirror of MPU1} 760 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l17 lab=QB}
C {lab_pin.sym} 680 -60 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 -60 0 1 {name=l20 lab=VSS}
T {mirror of MPD1} 760 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MPG2 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 680 80 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 720 110 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 720 80 0 1 {name=l24 lab=VSS}
T {mirror of MPG1} 760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=CM model=cap_cmim w=2.3e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 230 0 1 {name=l25 lab=Q}
C {lab_pin.sym} 200 290 0 1 {name=l26 lab=QB}
T {coupling: 2.3 by 2.6 um, the most that the 3.8 by 5 um pitch holds, 8.5 fF at cap bcs} 260 230 0 0 0.25 0.25 {}
T {All lengths are minimum. Longer sg13_lv devices leak more, and a longer pull-up slows the rising node of a write.} 0 440 0 0 0.25 0.25 {}
