v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode op-amp with continuous common-mode feedback} 0 -900 0 0 0.5 0.5 {}
T {The CMFB loop runs from CMFB_OUT to CMFB_IN, which the level above joins; the ota_ac bench breaks it there} 0 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.25u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=FN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M2 l=0.25u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=FP}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=1u w=44u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=FN}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=VBN1}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M4 l=1u w=44u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l13 lab=FP}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=VBN1}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.3u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=FN}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=M6 l=0.3u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 1270 30 0 1 {name=l23 lab=FP}
C {lab_pin.sym} 1270 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M7 l=0.4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=XN}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=VBP2}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=OUTN}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=M8 l=0.4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l29 lab=XP}
C {lab_pin.sym} 1730 0 0 0 {name=l30 lab=VBP2}
C {lab_pin.sym} 1770 30 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 1770 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M9 l=0.5u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=VBP1}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=XN}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=M10 l=0.5u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 230 200 0 0 {name=l38 lab=VBP1}
C {lab_pin.sym} 270 230 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 270 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M11 l=0.5u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l42 lab=CMFB_IN}
C {lab_pin.sym} 520 230 0 1 {name=l43 lab=XN}
C {lab_pin.sym} 520 200 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=M12 l=0.5u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 730 200 0 0 {name=l46 lab=CMFB_IN}
C {lab_pin.sym} 770 230 0 1 {name=l47 lab=XP}
C {lab_pin.sym} 770 200 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M13 l=0.5u w=85u ng=68 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=VBP1}
C {lab_pin.sym} 1020 230 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 1020 200 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=M14 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l53 lab=NCX}
C {lab_pin.sym} 1230 200 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} 1270 230 0 1 {name=l55 lab=TA}
C {lab_pin.sym} 1270 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M15 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l57 lab=CMFB_OUT}
C {lab_pin.sym} 1480 200 0 0 {name=l58 lab=VCMO}
C {lab_pin.sym} 1520 230 0 1 {name=l59 lab=TA}
C {lab_pin.sym} 1520 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=M16 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l61 lab=NCX}
C {lab_pin.sym} 1730 200 0 0 {name=l62 lab=OUTN}
C {lab_pin.sym} 1770 230 0 1 {name=l63 lab=TB}
C {lab_pin.sym} 1770 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M17 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=CMFB_OUT}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=VCMO}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=TB}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=M18 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l69 lab=TA}
C {lab_pin.sym} 230 400 0 0 {name=l70 lab=VBN1}
C {lab_pin.sym} 270 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 270 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M19 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l73 lab=TB}
C {lab_pin.sym} 480 400 0 0 {name=l74 lab=VBN1}
C {lab_pin.sym} 520 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=M20 l=0.5u w=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 730 400 0 0 {name=l78 lab=CMFB_OUT}
C {lab_pin.sym} 770 430 0 1 {name=l79 lab=ZC}
C {lab_pin.sym} 770 400 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M21 l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l81 lab=ZC}
C {lab_pin.sym} 980 400 0 0 {name=l82 lab=VBP2}
C {lab_pin.sym} 1020 430 0 1 {name=l83 lab=CMFB_OUT}
C {lab_pin.sym} 1020 400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=M22 l=0.5u w=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1230 400 0 0 {name=l86 lab=NCX}
C {lab_pin.sym} 1270 430 0 1 {name=l87 lab=ZX}
C {lab_pin.sym} 1270 400 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M23 l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l89 lab=ZX}
C {lab_pin.sym} 1480 400 0 0 {name=l90 lab=VBP2}
C {lab_pin.sym} 1520 430 0 1 {name=l91 lab=NCX}
C {lab_pin.sym} 1520 400 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=M24 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 1 {name=l93 lab=NREF}
C {lab_pin.sym} 1730 400 0 0 {name=l94 lab=VBN1}
C {lab_pin.sym} 1770 430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1770 400 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M25 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=VBN1}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=IREF}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=NREF}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M26 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l101 lab=VBP1}
C {lab_pin.sym} 230 600 0 0 {name=l102 lab=IREF}
C {lab_pin.sym} 270 630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 270 600 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M27 l=0.5u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l106 lab=VBP1}
C {lab_pin.sym} 520 630 0 1 {name=l107 lab=ZP}
C {lab_pin.sym} 520 600 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=M28 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l109 lab=ZP}
C {lab_pin.sym} 730 600 0 0 {name=l110 lab=VBP2}
C {lab_pin.sym} 770 630 0 1 {name=l111 lab=VBP1}
C {lab_pin.sym} 770 600 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M29 l=0.5u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l114 lab=VBP1}
C {lab_pin.sym} 1020 630 0 1 {name=l115 lab=ZN}
C {lab_pin.sym} 1020 600 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=M30 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 1 {name=l117 lab=ZN}
C {lab_pin.sym} 1230 600 0 0 {name=l118 lab=VBP2}
C {lab_pin.sym} 1270 630 0 1 {name=l119 lab=VBN1}
C {lab_pin.sym} 1270 600 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M31 l=2u w=0.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l121 lab=IREF}
C {lab_pin.sym} 1480 600 0 0 {name=l122 lab=IREF}
C {lab_pin.sym} 1520 630 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 600 0 0 {name=M32 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 570 0 1 {name=l125 lab=VBP2}
C {lab_pin.sym} 1730 600 0 0 {name=l126 lab=IREF}
C {lab_pin.sym} 1770 630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1770 600 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M33 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=VBP2}
C {lab_pin.sym} 20 830 0 1 {name=l131 lab=VBP2}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=VDD}
T {End dummies: gate on the off rail, both diffusions on the neighbour's net} 0 900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MD1 l=0.25u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l133 lab=FN}
C {lab_pin.sym} -20 1000 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l135 lab=FN}
C {lab_pin.sym} 20 1000 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=MD2 l=0.25u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 1 {name=l137 lab=FP}
C {lab_pin.sym} 230 1000 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 270 1030 0 1 {name=l139 lab=FP}
C {lab_pin.sym} 270 1000 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MD3 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l141 lab=OUTN}
C {lab_pin.sym} 480 1000 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 520 1030 0 1 {name=l143 lab=OUTN}
C {lab_pin.sym} 520 1000 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1000 0 0 {name=MD4 l=0.3u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 1 {name=l145 lab=OUTP}
C {lab_pin.sym} 730 1000 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 770 1030 0 1 {name=l147 lab=OUTP}
C {lab_pin.sym} 770 1000 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MD5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l149 lab=VBN1}
C {lab_pin.sym} 980 1000 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1020 1030 0 1 {name=l151 lab=VBN1}
C {lab_pin.sym} 1020 1000 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1000 0 0 {name=MD6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 970 0 1 {name=l153 lab=NREF}
C {lab_pin.sym} 1230 1000 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1270 1030 0 1 {name=l155 lab=NREF}
C {lab_pin.sym} 1270 1000 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MD7 l=0.4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l157 lab=OUTN}
C {lab_pin.sym} 1480 1000 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 1520 1030 0 1 {name=l159 lab=OUTN}
C {lab_pin.sym} 1520 1000 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1000 0 0 {name=MD8 l=0.4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 970 0 1 {name=l161 lab=OUTP}
C {lab_pin.sym} 1730 1000 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1770 1030 0 1 {name=l163 lab=OUTP}
C {lab_pin.sym} 1770 1000 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MD9 l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l165 lab=CMFB_OUT}
C {lab_pin.sym} -20 1200 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l167 lab=CMFB_OUT}
C {lab_pin.sym} 20 1200 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=MD10 l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1170 0 1 {name=l169 lab=NCX}
C {lab_pin.sym} 230 1200 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 270 1230 0 1 {name=l171 lab=NCX}
C {lab_pin.sym} 270 1200 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MD11 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l173 lab=VBP1}
C {lab_pin.sym} 480 1200 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 520 1230 0 1 {name=l175 lab=VBP1}
C {lab_pin.sym} 520 1200 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1200 0 0 {name=MD12 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1170 0 1 {name=l177 lab=VBN1}
C {lab_pin.sym} 730 1200 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 770 1230 0 1 {name=l179 lab=VBN1}
C {lab_pin.sym} 770 1200 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MD13 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l181 lab=ZN}
C {lab_pin.sym} 980 1200 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 1020 1230 0 1 {name=l183 lab=ZN}
C {lab_pin.sym} 1020 1200 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1200 0 0 {name=MD14 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1170 0 1 {name=l185 lab=TA}
C {lab_pin.sym} 1230 1200 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1270 1230 0 1 {name=l187 lab=TA}
C {lab_pin.sym} 1270 1200 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MD15 l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l189 lab=TB}
C {lab_pin.sym} 1480 1200 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1520 1230 0 1 {name=l191 lab=TB}
C {lab_pin.sym} 1520 1200 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1200 0 0 {name=MD16 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1170 0 1 {name=l193 lab=VBP2}
C {lab_pin.sym} 1730 1200 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 1770 1230 0 1 {name=l195 lab=VBP2}
C {lab_pin.sym} 1770 1200 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MD17 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l197 lab=VBP2}
C {lab_pin.sym} -20 1400 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 20 1430 0 1 {name=l199 lab=VBP2}
C {lab_pin.sym} 20 1400 0 1 {name=l200 lab=VDD}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -670 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -640 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -610 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -580 0 0 {name=p5 lab=VCMO}
C {ipin.sym} -300 -550 0 0 {name=p6 lab=IREF}
C {opin.sym} -300 -520 0 0 {name=p7 lab=CMFB_OUT}
C {ipin.sym} -300 -490 0 0 {name=p8 lab=CMFB_IN}
C {iopin.sym} -300 -460 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -430 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1400 0 0 {name=MD18 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1370 0 1 {name=l901 lab=VSS}
C {lab_pin.sym} 230 1400 0 0 {name=l902 lab=VSS}
C {lab_pin.sym} 270 1430 0 1 {name=l903 lab=VSS}
C {lab_pin.sym} 270 1400 0 1 {name=l904 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=MD19 l=0.5u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l905 lab=VDD}
C {lab_pin.sym} 480 1400 0 0 {name=l906 lab=VDD}
C {lab_pin.sym} 520 1430 0 1 {name=l907 lab=VDD}
C {lab_pin.sym} 520 1400 0 1 {name=l908 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1400 0 0 {name=MD20 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1370 0 1 {name=l909 lab=VBP1}
C {lab_pin.sym} 730 1400 0 0 {name=l910 lab=VSS}
C {lab_pin.sym} 770 1430 0 1 {name=l911 lab=VBP1}
C {lab_pin.sym} 770 1400 0 1 {name=l912 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MD21 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l913 lab=VDD}
C {lab_pin.sym} 980 1400 0 0 {name=l914 lab=VDD}
C {lab_pin.sym} 1020 1430 0 1 {name=l915 lab=VDD}
C {lab_pin.sym} 1020 1400 0 1 {name=l916 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1400 0 0 {name=MD22 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1370 0 1 {name=l1001 lab=ZP}
C {lab_pin.sym} 1230 1400 0 0 {name=l1002 lab=VDD}
C {lab_pin.sym} 1270 1430 0 1 {name=l1003 lab=ZP}
C {lab_pin.sym} 1270 1400 0 1 {name=l1004 lab=VDD}
