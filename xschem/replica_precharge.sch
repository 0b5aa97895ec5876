v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_precharge.sch   precharge device of the replica bitline} 0 -210 0 0 0.4 0.4 {}
C {iopin.sym} 0 -130 0 0 {name=p1 lab=RBL}
C {ipin.sym} 0 -100 0 0 {name=p2 lab=PCHB}
C {iopin.sym} 0 -70 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=PCHB}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {restores 30 fF of RBL in 0.3 ns at ss_hot} 260 70 0 0 0.25 0.25 {}
