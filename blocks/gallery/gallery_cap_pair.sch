v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-centroid pair of MIM capacitors, two 4 um units each} 0 -420 0 0 0.4 0.4 {}
T {The layout's ring of dummy units is tied to VSS; LVS drops it, so it is not listed here} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA[1:0] model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TA}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BA}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB[1:0] model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=TB}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=BB}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=TA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=TB}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=BA}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=BB}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}
