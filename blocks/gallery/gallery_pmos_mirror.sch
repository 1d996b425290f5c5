v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pMOS mirror 1:4} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
T {End dummies, wholly on the rail} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MD1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=REF}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
