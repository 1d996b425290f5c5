v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-VGS (bootstrapped) nMOS switch between A and B, on while CLK is high} 0 -400 0 0 0.5 0.5 {}
T {Written by blocks/boot_switch/schematic.py; change the sizes there. The boost capacitor CB charges to VDD while the switch is off and lifts the gate G to A plus about 0.9 VDD while it is on. MGP keeps the lifted gate off MGV, and the pMOS devices on the lifted node sit in an n-well on TOP} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MBA l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=BOT}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=A}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MBV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=BOT}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MTV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=G}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=TOP}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=TOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MGP l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=G}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=GL}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MGV l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l21 lab=GL}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 1270 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1270 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MTG l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=TOP}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=G}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=TOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MYB l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 1770 30 0 1 {name=l31 lab=BOT}
C {lab_pin.sym} 1770 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MYT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l33 lab=TOP}
C {lab_pin.sym} 1980 0 0 0 {name=l34 lab=G}
C {lab_pin.sym} 2020 30 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 2020 0 0 1 {name=l36 lab=TOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=MYV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2230 0 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 2270 30 0 1 {name=l39 lab=Y}
C {lab_pin.sym} 2270 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=CLKB}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MIP l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 230 200 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 270 230 0 1 {name=l47 lab=CLKB}
C {lab_pin.sym} 270 200 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MIDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l49 lab=CLKD}
C {lab_pin.sym} 480 200 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 520 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=MIDP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 730 200 0 0 {name=l54 lab=CLKB}
C {lab_pin.sym} 770 230 0 1 {name=l55 lab=CLKD}
C {lab_pin.sym} 770 200 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l57 lab=Z}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=CLKB}
C {lab_pin.sym} 1020 230 0 1 {name=l59 lab=A}
C {lab_pin.sym} 1020 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l61 lab=A}
C {lab_pin.sym} 1230 200 0 0 {name=l62 lab=CLKD}
C {lab_pin.sym} 1270 230 0 1 {name=l63 lab=Z}
C {lab_pin.sym} 1270 200 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MZD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l65 lab=Z}
C {lab_pin.sym} 1480 200 0 0 {name=l66 lab=CLKD}
C {lab_pin.sym} 1520 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=MDM l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l69 lab=B}
C {lab_pin.sym} 1730 200 0 0 {name=l70 lab=Z}
C {lab_pin.sym} 1770 230 0 1 {name=l71 lab=B}
C {lab_pin.sym} 1770 200 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l73 lab=TOP}
C {lab_pin.sym} 2000 230 0 1 {name=l74 lab=BOT}
C {iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {iopin.sym} -400 30 0 0 {name=p2 lab=B}
C {ipin.sym} -400 60 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VSS}
