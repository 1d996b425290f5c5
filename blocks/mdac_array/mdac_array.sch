v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MDAC capacitors: four 60 fF units per side in common centroid} 0 -420 0 0 0.4 0.4 {}
T {Units 1 to 3 sample and take the reference, unit 4 is the feedback unit. Top plates are the virtual grounds.} 0 -360 0 0 0.3 0.3 {}
T {The layout's ring of dummy units is tied to VSS; LVS drops it, so it is not listed here} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VXP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BP1}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CP2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=VXP}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=BP2}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CP3 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=VXP}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=BP3}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CP4 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=VXP}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=BP4}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CN1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=VXN}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=BN1}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CN2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l11 lab=VXN}
C {lab_pin.sym} 1000 30 0 1 {name=l12 lab=BN2}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CN3 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=VXN}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=BN3}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CN4 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l15 lab=VXN}
C {lab_pin.sym} 1400 30 0 1 {name=l16 lab=BN4}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VXP}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VXN}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=BP1}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=BP2}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=BP3}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=BP4}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=BN1}
C {iopin.sym} -300 10 0 0 {name=p8 lab=BN2}
C {iopin.sym} -300 40 0 0 {name=p9 lab=BN3}
C {iopin.sym} -300 70 0 0 {name=p10 lab=BN4}
C {iopin.sym} -300 100 0 0 {name=p11 lab=VSS}
