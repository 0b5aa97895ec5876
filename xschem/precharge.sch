v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch   bitline precharge and equalizer} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=PCHB}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=PCHB}
C {lab_pin.sym} 220 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
T {0.3u restores a write's full swing before the next read at ss_hot} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -100 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -70 0 1 {name=l5 lab=BLB}
C {lab_pin.sym} 600 -100 0 0 {name=l6 lab=PCHB}
C {lab_pin.sym} 640 -130 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 640 -100 0 1 {name=l8 lab=VDD}
T {0.3u restores a write's full swing before the next read at ss_hot} 580 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=MEQ l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -70 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 1020 -100 0 0 {name=l10 lab=PCHB}
C {lab_pin.sym} 1060 -130 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 1060 -100 0 1 {name=l12 lab=VDD}
T {equalizer, smaller than the pull-ups} 1000 -50 0 0 0.2 0.2 {}
