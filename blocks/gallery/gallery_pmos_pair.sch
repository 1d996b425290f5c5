v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pMOS input pair at the op-amp size, 70 uA per device} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.25u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.25u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
T {End dummies, gate off, diffusions on the neighbour's drain} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MD1 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=DP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD2 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=DN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=DP}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=DN}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VDD}
