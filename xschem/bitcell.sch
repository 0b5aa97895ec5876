v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch   6T bit cell with MIM coupling capacitor} 0 -420 0 0 0.4 0.4 {}
T {pull-downs 0.6/0.13: cell ratio 2 against the pass gates for read SNM} 0 -380 0 0 0.25 0.25 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=WL}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l5 lab=Q}
C {lab_pin.sym} 180 50 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 220 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CM model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=QB}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CW1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=Q}
C {lab_pin.sym} 500 30 0 1 {name=l12 lab=VSS}
