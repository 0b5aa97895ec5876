v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_load.sch   wordline load of one bit cell} 0 -420 0 0 0.4 0.4 {}
T {Two gates of the cell's pass-gate size, channels tied to VSS, so the replica wordline sees a row's gate load and draws no current.} 0 -380 0 0 0.25 0.25 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=WL}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MG1 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
T {pass gate of the bit cell, 0.22/0.13} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MG2 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 480 -100 0 0 {name=l6 lab=WL}
C {lab_pin.sym} 520 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l8 lab=VSS}
T {second pass gate, 0.22/0.13} 460 -50 0 0 0.2 0.2 {}
