v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail latch comparator with a pMOS input stage, an nMOS-tailed latch and an SR latch} 0 -400 0 0 0.5 0.5 {}
T {Written by blocks/comparator/schematic.py; change the sizes there. Decides while CLKC is high and is in reset while CLKC is low. COMPP goes high when INP is above INN. EN low turns the first-stage tail off.} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M2 l=0.2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=DP}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=0.2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=DN}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M4 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l13 lab=DP}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=DN}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=CLKB}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MD1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l21 lab=DP}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1270 30 0 1 {name=l23 lab=DP}
C {lab_pin.sym} 1270 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MD2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=DP}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=DP}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MD3 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l29 lab=DN}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1770 30 0 1 {name=l31 lab=DN}
C {lab_pin.sym} 1770 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MD4 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l33 lab=DN}
C {lab_pin.sym} 1980 0 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l35 lab=DN}
C {lab_pin.sym} 2020 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=M6 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2230 0 0 0 {name=l38 lab=LN}
C {lab_pin.sym} 2270 30 0 1 {name=l39 lab=LP}
C {lab_pin.sym} 2270 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=LP}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=LN}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M8 l=0.26u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l45 lab=LP}
C {lab_pin.sym} 230 200 0 0 {name=l46 lab=LN}
C {lab_pin.sym} 270 230 0 1 {name=l47 lab=LT}
C {lab_pin.sym} 270 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M9 l=0.26u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l49 lab=LN}
C {lab_pin.sym} 480 200 0 0 {name=l50 lab=LP}
C {lab_pin.sym} 520 230 0 1 {name=l51 lab=LT}
C {lab_pin.sym} 520 200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=M12 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 730 200 0 0 {name=l54 lab=DP}
C {lab_pin.sym} 770 230 0 1 {name=l55 lab=LP}
C {lab_pin.sym} 770 200 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M13 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=DN}
C {lab_pin.sym} 1020 230 0 1 {name=l59 lab=LN}
C {lab_pin.sym} 1020 200 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=M14 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l61 lab=LT}
C {lab_pin.sym} 1230 200 0 0 {name=l62 lab=CLKC}
C {lab_pin.sym} 1270 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1270 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l65 lab=ENB}
C {lab_pin.sym} 1480 200 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1520 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 200 0 0 {name=M30 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1730 200 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1770 230 0 1 {name=l71 lab=ENB}
C {lab_pin.sym} 1770 200 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l73 lab=CLKB}
C {lab_pin.sym} 1980 200 0 0 {name=l74 lab=CLKC}
C {lab_pin.sym} 2020 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 200 0 0 {name=M16 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2230 200 0 0 {name=l78 lab=CLKC}
C {lab_pin.sym} 2270 230 0 1 {name=l79 lab=CLKB}
C {lab_pin.sym} 2270 200 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M17 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=XP}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=LP}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=M18 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 230 400 0 0 {name=l86 lab=LP}
C {lab_pin.sym} 270 430 0 1 {name=l87 lab=XP}
C {lab_pin.sym} 270 400 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M19 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l89 lab=XN}
C {lab_pin.sym} 480 400 0 0 {name=l90 lab=LN}
C {lab_pin.sym} 520 430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=M20 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 730 400 0 0 {name=l94 lab=LN}
C {lab_pin.sym} 770 430 0 1 {name=l95 lab=XN}
C {lab_pin.sym} 770 400 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M21 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l98 lab=XP}
C {lab_pin.sym} 1020 430 0 1 {name=l99 lab=QP}
C {lab_pin.sym} 1020 400 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=M22 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 1 {name=l101 lab=QP}
C {lab_pin.sym} 1230 400 0 0 {name=l102 lab=COMPN}
C {lab_pin.sym} 1270 430 0 1 {name=l103 lab=COMPP}
C {lab_pin.sym} 1270 400 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M23 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l105 lab=COMPP}
C {lab_pin.sym} 1480 400 0 0 {name=l106 lab=XP}
C {lab_pin.sym} 1520 430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=M24 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 1 {name=l109 lab=COMPP}
C {lab_pin.sym} 1730 400 0 0 {name=l110 lab=COMPN}
C {lab_pin.sym} 1770 430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1770 400 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M25 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l114 lab=XN}
C {lab_pin.sym} 2020 430 0 1 {name=l115 lab=QN}
C {lab_pin.sym} 2020 400 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 400 0 0 {name=M26 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 370 0 1 {name=l117 lab=QN}
C {lab_pin.sym} 2230 400 0 0 {name=l118 lab=COMPP}
C {lab_pin.sym} 2270 430 0 1 {name=l119 lab=COMPN}
C {lab_pin.sym} 2270 400 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M27 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l121 lab=COMPN}
C {lab_pin.sym} -20 600 0 0 {name=l122 lab=XN}
C {lab_pin.sym} 20 630 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M28 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l125 lab=COMPN}
C {lab_pin.sym} 230 600 0 0 {name=l126 lab=COMPP}
C {lab_pin.sym} 270 630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 270 600 0 1 {name=l128 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 30 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 60 0 0 {name=p3 lab=CLKC}
C {ipin.sym} -400 90 0 0 {name=p4 lab=EN}
C {opin.sym} -400 120 0 0 {name=p5 lab=COMPP}
C {opin.sym} -400 150 0 0 {name=p6 lab=COMPN}
C {iopin.sym} -400 180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 210 0 0 {name=p8 lab=VSS}
