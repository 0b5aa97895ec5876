v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_stage.sch   buffer delay of about 250 ps} 0 -240 0 0 0.4 0.4 {}
C {ipin.sym} 0 -160 0 0 {name=p1 lab=A}
C {opin.sym} 0 -130 0 0 {name=p2 lab=Y}
C {iopin.sym} 0 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=M}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
T {weak and long: sets the delay with CD} 260 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l5 lab=M}
C {lab_pin.sym} 780 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 820 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=VSS}
T {narrowest NMOS, equal edges with MP1} 860 70 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CD model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l9 lab=M}
C {lab_pin.sym} 1400 130 0 1 {name=l10 lab=VSS}
T {13.5 fF delay capacitor} 1460 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l12 lab=M}
C {lab_pin.sym} 220 330 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 220 300 0 1 {name=l14 lab=VDD}
T {restores a sharp edge} 260 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 780 300 0 0 {name=l16 lab=M}
C {lab_pin.sym} 820 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l18 lab=VSS}
T {restores a sharp edge} 860 270 0 0 0.25 0.25 {}
T {Non-inverting. About 0.3 ns at tt and 0.55 ns at ss_hot in the timing chains.} 0 600 0 0 0.25 0.25 {}
