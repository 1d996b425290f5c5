v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nMOS pair near the minimum size} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {End dummies, gate off, diffusions on the neighbour's drain} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=DP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MD2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=DN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=DP}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=DN}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
