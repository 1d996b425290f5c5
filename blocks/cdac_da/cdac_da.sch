v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential 8-bit correction C-DAC with attenuation capacitors, bottom-plate drivers and top-node reset} 0 -400 0 0 0.5 0.5 {}
T {Written by blocks/cdac_da/schematic.py; change the sizes there. The dummy ring of the layout is tied to VSS and left out here, because LVS drops a capacitor whose plates share one net} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C7P[127:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOPP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=B7P}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C6P[63:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 1 {name=l3 lab=TOPP}
C {lab_pin.sym} 250 30 0 1 {name=l4 lab=B6P}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C5P[31:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=TOPP}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=B5P}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C4P[15:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -30 0 1 {name=l7 lab=TOPP}
C {lab_pin.sym} 750 30 0 1 {name=l8 lab=B4P}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C3P[7:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l9 lab=TOPP}
C {lab_pin.sym} 1000 30 0 1 {name=l10 lab=B3P}
C {sg13g2_pr/cap_cmim.sym} 1250 0 0 0 {name=C2P[3:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 1 {name=l11 lab=TOPP}
C {lab_pin.sym} 1250 30 0 1 {name=l12 lab=B2P}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C1P[1:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 lab=TOPP}
C {lab_pin.sym} 1500 30 0 1 {name=l14 lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 1750 0 0 0 {name=C0P model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1750 -30 0 1 {name=l15 lab=TOPP}
C {lab_pin.sym} 1750 30 0 1 {name=l16 lab=B0P}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CTP model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l17 lab=TOPP}
C {lab_pin.sym} 2000 30 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2250 0 0 0 {name=CAP model=cap_cmim w=5.55e-6 l=5.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 -30 0 1 {name=l19 lab=TOPP}
C {lab_pin.sym} 2250 30 0 1 {name=l20 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C7N[127:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l21 lab=TOPN}
C {lab_pin.sym} 0 230 0 1 {name=l22 lab=B7N}
C {sg13g2_pr/cap_cmim.sym} 250 200 0 0 {name=C6N[63:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 170 0 1 {name=l23 lab=TOPN}
C {lab_pin.sym} 250 230 0 1 {name=l24 lab=B6N}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C5N[31:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l25 lab=TOPN}
C {lab_pin.sym} 500 230 0 1 {name=l26 lab=B5N}
C {sg13g2_pr/cap_cmim.sym} 750 200 0 0 {name=C4N[15:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 170 0 1 {name=l27 lab=TOPN}
C {lab_pin.sym} 750 230 0 1 {name=l28 lab=B4N}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C3N[7:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l29 lab=TOPN}
C {lab_pin.sym} 1000 230 0 1 {name=l30 lab=B3N}
C {sg13g2_pr/cap_cmim.sym} 1250 200 0 0 {name=C2N[3:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 170 0 1 {name=l31 lab=TOPN}
C {lab_pin.sym} 1250 230 0 1 {name=l32 lab=B2N}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C1N[1:0] model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l33 lab=TOPN}
C {lab_pin.sym} 1500 230 0 1 {name=l34 lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 1750 200 0 0 {name=C0N model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1750 170 0 1 {name=l35 lab=TOPN}
C {lab_pin.sym} 1750 230 0 1 {name=l36 lab=B0N}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CTN model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l37 lab=TOPN}
C {lab_pin.sym} 2000 230 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2250 200 0 0 {name=CAN model=cap_cmim w=5.55e-6 l=5.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 170 0 1 {name=l39 lab=TOPN}
C {lab_pin.sym} 2250 230 0 1 {name=l40 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI7N l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=DB7}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=D7}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=MI7P l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 230 400 0 0 {name=l46 lab=D7}
C {lab_pin.sym} 270 430 0 1 {name=l47 lab=DB7}
C {lab_pin.sym} 270 400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MP7N l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l49 lab=B7P}
C {lab_pin.sym} 480 400 0 0 {name=l50 lab=DB7}
C {lab_pin.sym} 520 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MP7P l=0.13u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 730 400 0 0 {name=l54 lab=DB7}
C {lab_pin.sym} 770 430 0 1 {name=l55 lab=B7P}
C {lab_pin.sym} 770 400 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN7N l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l57 lab=B7N}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=D7}
C {lab_pin.sym} 1020 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=MN7P l=0.13u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1230 400 0 0 {name=l62 lab=D7}
C {lab_pin.sym} 1270 430 0 1 {name=l63 lab=B7N}
C {lab_pin.sym} 1270 400 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MI6N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l65 lab=DB6}
C {lab_pin.sym} 1480 400 0 0 {name=l66 lab=D6}
C {lab_pin.sym} 1520 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 400 0 0 {name=MI6P l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1730 400 0 0 {name=l70 lab=D6}
C {lab_pin.sym} 1770 430 0 1 {name=l71 lab=DB6}
C {lab_pin.sym} 1770 400 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MP6N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l73 lab=B6P}
C {lab_pin.sym} 1980 400 0 0 {name=l74 lab=DB6}
C {lab_pin.sym} 2020 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 400 0 0 {name=MP6P l=0.13u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 370 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2230 400 0 0 {name=l78 lab=DB6}
C {lab_pin.sym} 2270 430 0 1 {name=l79 lab=B6P}
C {lab_pin.sym} 2270 400 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN6N l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l81 lab=B6N}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=D6}
C {lab_pin.sym} 20 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MN6P l=0.13u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 230 600 0 0 {name=l86 lab=D6}
C {lab_pin.sym} 270 630 0 1 {name=l87 lab=B6N}
C {lab_pin.sym} 270 600 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MI5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l89 lab=DB5}
C {lab_pin.sym} 480 600 0 0 {name=l90 lab=D5}
C {lab_pin.sym} 520 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MI5P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 730 600 0 0 {name=l94 lab=D5}
C {lab_pin.sym} 770 630 0 1 {name=l95 lab=DB5}
C {lab_pin.sym} 770 600 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MP5N l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l97 lab=B5P}
C {lab_pin.sym} 980 600 0 0 {name=l98 lab=DB5}
C {lab_pin.sym} 1020 630 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=MP5P l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1230 600 0 0 {name=l102 lab=DB5}
C {lab_pin.sym} 1270 630 0 1 {name=l103 lab=B5P}
C {lab_pin.sym} 1270 600 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN5N l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l105 lab=B5N}
C {lab_pin.sym} 1480 600 0 0 {name=l106 lab=D5}
C {lab_pin.sym} 1520 630 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 600 0 0 {name=MN5P l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 570 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1730 600 0 0 {name=l110 lab=D5}
C {lab_pin.sym} 1770 630 0 1 {name=l111 lab=B5N}
C {lab_pin.sym} 1770 600 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MI4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l113 lab=DB4}
C {lab_pin.sym} 1980 600 0 0 {name=l114 lab=D4}
C {lab_pin.sym} 2020 630 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 600 0 0 {name=MI4P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 570 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2230 600 0 0 {name=l118 lab=D4}
C {lab_pin.sym} 2270 630 0 1 {name=l119 lab=DB4}
C {lab_pin.sym} 2270 600 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MP4N l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l121 lab=B4P}
C {lab_pin.sym} -20 800 0 0 {name=l122 lab=DB4}
C {lab_pin.sym} 20 830 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 800 0 0 {name=MP4P l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 230 800 0 0 {name=l126 lab=DB4}
C {lab_pin.sym} 270 830 0 1 {name=l127 lab=B4P}
C {lab_pin.sym} 270 800 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MN4N l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l129 lab=B4N}
C {lab_pin.sym} 480 800 0 0 {name=l130 lab=D4}
C {lab_pin.sym} 520 830 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 800 0 0 {name=MN4P l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 730 800 0 0 {name=l134 lab=D4}
C {lab_pin.sym} 770 830 0 1 {name=l135 lab=B4N}
C {lab_pin.sym} 770 800 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MI3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l137 lab=DB3}
C {lab_pin.sym} 980 800 0 0 {name=l138 lab=D3}
C {lab_pin.sym} 1020 830 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 800 0 0 {name=MI3P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 770 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1230 800 0 0 {name=l142 lab=D3}
C {lab_pin.sym} 1270 830 0 1 {name=l143 lab=DB3}
C {lab_pin.sym} 1270 800 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MP3N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l145 lab=B3P}
C {lab_pin.sym} 1480 800 0 0 {name=l146 lab=DB3}
C {lab_pin.sym} 1520 830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1520 800 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 800 0 0 {name=MP3P l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 770 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1730 800 0 0 {name=l150 lab=DB3}
C {lab_pin.sym} 1770 830 0 1 {name=l151 lab=B3P}
C {lab_pin.sym} 1770 800 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MN3N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l153 lab=B3N}
C {lab_pin.sym} 1980 800 0 0 {name=l154 lab=D3}
C {lab_pin.sym} 2020 830 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 800 0 0 {name=MN3P l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 770 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2230 800 0 0 {name=l158 lab=D3}
C {lab_pin.sym} 2270 830 0 1 {name=l159 lab=B3N}
C {lab_pin.sym} 2270 800 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=DB2}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=D2}
C {lab_pin.sym} 20 1030 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=MI2P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 230 1000 0 0 {name=l166 lab=D2}
C {lab_pin.sym} 270 1030 0 1 {name=l167 lab=DB2}
C {lab_pin.sym} 270 1000 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MP2N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l169 lab=B2P}
C {lab_pin.sym} 480 1000 0 0 {name=l170 lab=DB2}
C {lab_pin.sym} 520 1030 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=MP2P l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 730 1000 0 0 {name=l174 lab=DB2}
C {lab_pin.sym} 770 1030 0 1 {name=l175 lab=B2P}
C {lab_pin.sym} 770 1000 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN2N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l177 lab=B2N}
C {lab_pin.sym} 980 1000 0 0 {name=l178 lab=D2}
C {lab_pin.sym} 1020 1030 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1020 1000 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1000 0 0 {name=MN2P l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 970 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 1230 1000 0 0 {name=l182 lab=D2}
C {lab_pin.sym} 1270 1030 0 1 {name=l183 lab=B2N}
C {lab_pin.sym} 1270 1000 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l185 lab=DB1}
C {lab_pin.sym} 1480 1000 0 0 {name=l186 lab=D1}
C {lab_pin.sym} 1520 1030 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1000 0 0 {name=MI1P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 970 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1730 1000 0 0 {name=l190 lab=D1}
C {lab_pin.sym} 1770 1030 0 1 {name=l191 lab=DB1}
C {lab_pin.sym} 1770 1000 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MP1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l193 lab=B1P}
C {lab_pin.sym} 1980 1000 0 0 {name=l194 lab=DB1}
C {lab_pin.sym} 2020 1030 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1000 0 0 {name=MP1P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 970 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 2230 1000 0 0 {name=l198 lab=DB1}
C {lab_pin.sym} 2270 1030 0 1 {name=l199 lab=B1P}
C {lab_pin.sym} 2270 1000 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l201 lab=B1N}
C {lab_pin.sym} -20 1200 0 0 {name=l202 lab=D1}
C {lab_pin.sym} 20 1230 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=MN1P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1170 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 230 1200 0 0 {name=l206 lab=D1}
C {lab_pin.sym} 270 1230 0 1 {name=l207 lab=B1N}
C {lab_pin.sym} 270 1200 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MI0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l209 lab=DB0}
C {lab_pin.sym} 480 1200 0 0 {name=l210 lab=D0}
C {lab_pin.sym} 520 1230 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1200 0 0 {name=MI0P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1170 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 730 1200 0 0 {name=l214 lab=D0}
C {lab_pin.sym} 770 1230 0 1 {name=l215 lab=DB0}
C {lab_pin.sym} 770 1200 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MP0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l217 lab=B0P}
C {lab_pin.sym} 980 1200 0 0 {name=l218 lab=DB0}
C {lab_pin.sym} 1020 1230 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1200 0 0 {name=MP0P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1170 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1230 1200 0 0 {name=l222 lab=DB0}
C {lab_pin.sym} 1270 1230 0 1 {name=l223 lab=B0P}
C {lab_pin.sym} 1270 1200 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MN0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l225 lab=B0N}
C {lab_pin.sym} 1480 1200 0 0 {name=l226 lab=D0}
C {lab_pin.sym} 1520 1230 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1200 0 0 {name=MN0P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1170 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 1730 1200 0 0 {name=l230 lab=D0}
C {lab_pin.sym} 1770 1230 0 1 {name=l231 lab=B0N}
C {lab_pin.sym} 1770 1200 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l233 lab=RSTB}
C {lab_pin.sym} 1980 1200 0 0 {name=l234 lab=RST}
C {lab_pin.sym} 2020 1230 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1200 0 0 {name=MRP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1170 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 2230 1200 0 0 {name=l238 lab=RST}
C {lab_pin.sym} 2270 1230 0 1 {name=l239 lab=RSTB}
C {lab_pin.sym} 2270 1200 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l241 lab=TOPP}
C {lab_pin.sym} -20 1400 0 0 {name=l242 lab=RST}
C {lab_pin.sym} 20 1430 0 1 {name=l243 lab=VCMO}
C {lab_pin.sym} 20 1400 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1400 0 0 {name=MSPP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1370 0 1 {name=l245 lab=VCMO}
C {lab_pin.sym} 230 1400 0 0 {name=l246 lab=RSTB}
C {lab_pin.sym} 270 1430 0 1 {name=l247 lab=TOPP}
C {lab_pin.sym} 270 1400 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l249 lab=TOPN}
C {lab_pin.sym} 480 1400 0 0 {name=l250 lab=RST}
C {lab_pin.sym} 520 1430 0 1 {name=l251 lab=VCMO}
C {lab_pin.sym} 520 1400 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1400 0 0 {name=MSNP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1370 0 1 {name=l253 lab=VCMO}
C {lab_pin.sym} 730 1400 0 0 {name=l254 lab=RSTB}
C {lab_pin.sym} 770 1430 0 1 {name=l255 lab=TOPN}
C {lab_pin.sym} 770 1400 0 1 {name=l256 lab=VDD}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D7}
C {ipin.sym} -400 30 0 0 {name=p2 lab=D6}
C {ipin.sym} -400 60 0 0 {name=p3 lab=D5}
C {ipin.sym} -400 90 0 0 {name=p4 lab=D4}
C {ipin.sym} -400 120 0 0 {name=p5 lab=D3}
C {ipin.sym} -400 150 0 0 {name=p6 lab=D2}
C {ipin.sym} -400 180 0 0 {name=p7 lab=D1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=D0}
C {ipin.sym} -400 240 0 0 {name=p9 lab=RST}
C {ipin.sym} -400 270 0 0 {name=p10 lab=VCMO}
C {opin.sym} -400 300 0 0 {name=p11 lab=OUTP}
C {opin.sym} -400 330 0 0 {name=p12 lab=OUTN}
C {iopin.sym} -400 360 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 390 0 0 {name=p14 lab=VSS}
