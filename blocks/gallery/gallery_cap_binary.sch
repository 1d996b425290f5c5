v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary 4-bit MIM array of 1.6 um units under one top plate} 0 -420 0 0 0.4 0.4 {}
T {Each binary group is an array of single units, never one instance with m (design review R8)} 0 -360 0 0 0.3 0.3 {}
T {The layout's ring of dummy units is tied to VSS; LVS drops it, so it is not listed here} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C3[7:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=B3}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2[3:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=TOP}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=B2}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1[1:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=TOP}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=B1}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C0 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=TOP}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=B0}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CT model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=BT}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=TOP}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=B3}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=B2}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=B1}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=B0}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=BT}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VSS}
