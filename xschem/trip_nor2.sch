v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trip_nor2.sch   replica bitline trip, skewed high} 0 -280 0 0 0.4 0.4 {}
C {ipin.sym} 0 -190 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=B}
C {opin.sym} 0 -130 0 0 {name=p3 lab=Y}
C {iopin.sym} 0 -100 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=n_p}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {A is held low through a fast read, so its width costs no switching; 24u halves the stack's resistance} 260 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l5 lab=n_p}
C {lab_pin.sym} 780 100 0 0 {name=l6 lab=B}
C {lab_pin.sym} 820 130 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=VDD}
T {B is RBL, 6u: the wide A device sets the drive, so less RBL load} 860 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 1380 100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 1420 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l12 lab=VSS}
T {holds the trip off outside fast reads} 1460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=B}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VSS}
T {weak, raises the trip point; resets it after the precharge} 260 270 0 0 0.25 0.25 {}
