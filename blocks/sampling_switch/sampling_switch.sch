v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling switch: transmission gate for the MDAC inputs and the output reset, at mid-rail} 0 -400 0 0 0.5 0.5 {}
T {Written by blocks/sampling_switch/schematic.py; change the sizes there. A and B are joined while CLK is high and CLKB low.} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP l=0.13u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=CLKB}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VDD}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 30 0 0 {name=p2 lab=CLKB}
C {iopin.sym} -400 60 0 0 {name=p3 lab=A}
C {iopin.sym} -400 90 0 0 {name=p4 lab=B}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VSS}
