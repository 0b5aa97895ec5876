v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch   strong inverter for macro-wide nets} 0 -240 0 0 0.4 0.4 {}
C {ipin.sym} 0 -160 0 0 {name=p1 lab=A}
C {opin.sym} 0 -130 0 0 {name=p2 lab=Y}
C {iopin.sym} 0 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {twice the NMOS for near-equal edges} 260 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 780 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 820 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=VSS}
T {about 60 fF of gates and wire in 50 ps} 860 70 0 0 0.25 0.25 {}
