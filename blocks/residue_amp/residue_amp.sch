v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Residue amplifier: MDAC, folded-cascode op-amp, correction C-DAC, DA comparator and their switches} 0 -400 0 0 0.5 0.5 {}
T {Written by blocks/residue_amp/schematic.py; change the sizes there. The SA logic that drives D7 to D0 is in the benches.} 0 -340 0 0 0.3 0.3 {}
C {blocks/mdac_array/mdac_array.sym} 3200 0 0 0 {name=xmdac}
C {lab_pin.sym} 3380 -40 0 1 {name=l1 lab=VXP}
C {lab_pin.sym} 3380 40 0 1 {name=l2 lab=VXN}
C {lab_pin.sym} 3380 120 0 1 {name=l3 lab=BP1}
C {lab_pin.sym} 3380 200 0 1 {name=l4 lab=BP2}
C {lab_pin.sym} 3380 280 0 1 {name=l5 lab=BP3}
C {lab_pin.sym} 3380 360 0 1 {name=l6 lab=BP4}
C {lab_pin.sym} 3380 440 0 1 {name=l7 lab=BN1}
C {lab_pin.sym} 3380 520 0 1 {name=l8 lab=BN2}
C {lab_pin.sym} 3380 600 0 1 {name=l9 lab=BN3}
C {lab_pin.sym} 3380 680 0 1 {name=l10 lab=BN4}
C {lab_pin.sym} 3200 860 0 1 {name=l11 lab=VSS}
C {blocks/ota_fc/ota_fc.sym} 3200 800 0 0 {name=xota}
C {lab_pin.sym} 3040 720 0 0 {name=l12 lab=VXN}
C {lab_pin.sym} 3040 760 0 0 {name=l13 lab=VXP}
C {lab_pin.sym} 3360 760 0 1 {name=l14 lab=OAP}
C {lab_pin.sym} 3360 840 0 1 {name=l15 lab=OAN}
C {lab_pin.sym} 3040 840 0 0 {name=l16 lab=VCMO}
C {lab_pin.sym} 3040 880 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 3240 960 0 1 {name=l18 lab=CMFB}
C {lab_pin.sym} 3200 960 0 1 {name=l19 lab=CMFB}
C {lab_pin.sym} 3180 640 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 3180 960 0 0 {name=l21 lab=VSS}
C {blocks/cdac_da/cdac_da.sym} 3200 1600 0 0 {name=xcdac}
C {lab_pin.sym} 3020 1400 0 0 {name=l22 lab=D7}
C {lab_pin.sym} 3020 1440 0 0 {name=l23 lab=D6}
C {lab_pin.sym} 3020 1480 0 0 {name=l24 lab=D5}
C {lab_pin.sym} 3020 1520 0 0 {name=l25 lab=D4}
C {lab_pin.sym} 3020 1560 0 0 {name=l26 lab=D3}
C {lab_pin.sym} 3020 1600 0 0 {name=l27 lab=D2}
C {lab_pin.sym} 3020 1640 0 0 {name=l28 lab=D1}
C {lab_pin.sym} 3020 1680 0 0 {name=l29 lab=D0}
C {lab_pin.sym} 3020 1720 0 0 {name=l30 lab=PH1}
C {lab_pin.sym} 3020 1760 0 0 {name=l31 lab=VCMO}
C {lab_pin.sym} 3380 1560 0 1 {name=l32 lab=VOUTP}
C {lab_pin.sym} 3380 1640 0 1 {name=l33 lab=VOUTN}
C {lab_pin.sym} 3200 1300 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 3200 1900 0 1 {name=l35 lab=VSS}
C {blocks/comparator/comparator.sym} 3200 2400 0 0 {name=xcomp}
C {lab_pin.sym} 3020 2200 0 0 {name=l36 lab=VXP}
C {lab_pin.sym} 3020 2240 0 0 {name=l37 lab=VXN}
C {lab_pin.sym} 3020 2280 0 0 {name=l38 lab=CLKC}
C {lab_pin.sym} 3020 2320 0 0 {name=l39 lab=EN}
C {lab_pin.sym} 3380 2360 0 1 {name=l40 lab=COMPP}
C {lab_pin.sym} 3380 2440 0 1 {name=l41 lab=COMPN}
C {lab_pin.sym} 3200 2100 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 3200 2700 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPH1N l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l44 lab=PH1B}
C {lab_pin.sym} -20 0 0 0 {name=l45 lab=PH1}
C {lab_pin.sym} 20 30 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPH1P l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 230 0 0 0 {name=l49 lab=PH1}
C {lab_pin.sym} 270 30 0 1 {name=l50 lab=PH1B}
C {lab_pin.sym} 270 0 0 1 {name=l51 lab=VDD}
C {blocks/sampling_switch/sampling_switch.sym} 3200 3200 0 0 {name=xinP1}
C {lab_pin.sym} 3020 3000 0 0 {name=l52 lab=PH1}
C {lab_pin.sym} 3020 3040 0 0 {name=l53 lab=PH1B}
C {lab_pin.sym} 3380 3160 0 1 {name=l54 lab=VINP}
C {lab_pin.sym} 3380 3240 0 1 {name=l55 lab=BP1}
C {lab_pin.sym} 3200 2900 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 3200 3500 0 1 {name=l57 lab=VSS}
C {blocks/sampling_switch/sampling_switch.sym} 3200 4000 0 0 {name=xinP2}
C {lab_pin.sym} 3020 3800 0 0 {name=l58 lab=PH1}
C {lab_pin.sym} 3020 3840 0 0 {name=l59 lab=PH1B}
C {lab_pin.sym} 3380 3960 0 1 {name=l60 lab=VINP}
C {lab_pin.sym} 3380 4040 0 1 {name=l61 lab=BP2}
C {lab_pin.sym} 3200 3700 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 3200 4300 0 1 {name=l63 lab=VSS}
C {blocks/sampling_switch/sampling_switch.sym} 3900 0 0 0 {name=xinP3}
C {lab_pin.sym} 3720 -200 0 0 {name=l64 lab=PH1}
C {lab_pin.sym} 3720 -160 0 0 {name=l65 lab=PH1B}
C {lab_pin.sym} 4080 -40 0 1 {name=l66 lab=VINP}
C {lab_pin.sym} 4080 40 0 1 {name=l67 lab=BP3}
C {lab_pin.sym} 3900 -300 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 3900 300 0 1 {name=l69 lab=VSS}
C {blocks/sampling_switch/sampling_switch.sym} 3900 800 0 0 {name=xinP4}
C {lab_pin.sym} 3720 600 0 0 {name=l70 lab=PH1}
C {lab_pin.sym} 3720 640 0 0 {name=l71 lab=PH1B}
C {lab_pin.sym} 4080 760 0 1 {name=l72 lab=VINP}
C {lab_pin.sym} 4080 840 0 1 {name=l73 lab=BP4}
C {lab_pin.sym} 3900 500 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 3900 1100 0 1 {name=l75 lab=VSS}
C {blocks/sampling_switch/sampling_switch.sym} 3900 1600 0 0 {name=xresetP}
C {lab_pin.sym} 3720 1400 0 0 {name=l76 lab=PH1}
C {lab_pin.sym} 3720 1440 0 0 {name=l77 lab=PH1B}
C {lab_pin.sym} 4080 1560 0 1 {name=l78 lab=VCMO}
C {lab_pin.sym} 4080 1640 0 1 {name=l79 lab=VOUTP}
C {lab_pin.sym} 3900 1300 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 3900 1900 0 1 {name=l81 lab=VSS}
C {blocks/sampling_switch/sampling_switch.sym} 3900 2400 0 0 {name=xinN1}
C {lab_pin.sym} 3720 2200 0 0 {name=l82 lab=PH1}
C {lab_pin.sym} 3720 2240 0 0 {name=l83 lab=PH1B}
C {lab_pin.sym} 4080 2360 0 1 {name=l84 lab=VINN}
C {lab_pin.sym} 4080 2440 0 1 {name=l85 lab=BN1}
C {lab_pin.sym} 3900 2100 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 3900 2700 0 1 {name=l87 lab=VSS}
C {blocks/sampling_switch/sampling_switch.sym} 3900 3200 0 0 {name=xinN2}
C {lab_pin.sym} 3720 3000 0 0 {name=l88 lab=PH1}
C {lab_pin.sym} 3720 3040 0 0 {name=l89 lab=PH1B}
C {lab_pin.sym} 4080 3160 0 1 {name=l90 lab=VINN}
C {lab_pin.sym} 4080 3240 0 1 {name=l91 lab=BN2}
C {lab_pin.sym} 3900 2900 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 3900 3500 0 1 {name=l93 lab=VSS}
C {blocks/sampling_switch/sampling_switch.sym} 3900 4000 0 0 {name=xinN3}
C {lab_pin.sym} 3720 3800 0 0 {name=l94 lab=PH1}
C {lab_pin.sym} 3720 3840 0 0 {name=l95 lab=PH1B}
C {lab_pin.sym} 4080 3960 0 1 {name=l96 lab=VINN}
C {lab_pin.sym} 4080 4040 0 1 {name=l97 lab=BN3}
C {lab_pin.sym} 3900 3700 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 3900 4300 0 1 {name=l99 lab=VSS}
C {blocks/sampling_switch/sampling_switch.sym} 4600 0 0 0 {name=xinN4}
C {lab_pin.sym} 4420 -200 0 0 {name=l100 lab=PH1}
C {lab_pin.sym} 4420 -160 0 0 {name=l101 lab=PH1B}
C {lab_pin.sym} 4780 -40 0 1 {name=l102 lab=VINN}
C {lab_pin.sym} 4780 40 0 1 {name=l103 lab=BN4}
C {lab_pin.sym} 4600 -300 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 4600 300 0 1 {name=l105 lab=VSS}
C {blocks/sampling_switch/sampling_switch.sym} 4600 800 0 0 {name=xresetN}
C {lab_pin.sym} 4420 600 0 0 {name=l106 lab=PH1}
C {lab_pin.sym} 4420 640 0 0 {name=l107 lab=PH1B}
C {lab_pin.sym} 4780 760 0 1 {name=l108 lab=VCMO}
C {lab_pin.sym} 4780 840 0 1 {name=l109 lab=VOUTN}
C {lab_pin.sym} 4600 500 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 4600 1100 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MXP l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l112 lab=VXP}
C {lab_pin.sym} 480 0 0 0 {name=l113 lab=PH1E}
C {lab_pin.sym} 520 30 0 1 {name=l114 lab=VCMI}
C {lab_pin.sym} 520 0 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MXN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l116 lab=VXN}
C {lab_pin.sym} 730 0 0 0 {name=l117 lab=PH1E}
C {lab_pin.sym} 770 30 0 1 {name=l118 lab=VCMI}
C {lab_pin.sym} 770 0 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MPH2IN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l120 lab=PH2B}
C {lab_pin.sym} 980 0 0 0 {name=l121 lab=PH2}
C {lab_pin.sym} 1020 30 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MPH2IP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1230 0 0 0 {name=l125 lab=PH2}
C {lab_pin.sym} 1270 30 0 1 {name=l126 lab=PH2B}
C {lab_pin.sym} 1270 0 0 1 {name=l127 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSH0NA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l128 lab=HIGHB0}
C {lab_pin.sym} 1480 0 0 0 {name=l129 lab=PH2}
C {lab_pin.sym} 1520 30 0 1 {name=l130 lab=HIGHB0_STACK}
C {lab_pin.sym} 1520 0 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MSH0NB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l132 lab=HIGHB0_STACK}
C {lab_pin.sym} 1730 0 0 0 {name=l133 lab=UP0}
C {lab_pin.sym} 1770 30 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1770 0 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MSH0PA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l137 lab=PH2}
C {lab_pin.sym} 2020 30 0 1 {name=l138 lab=HIGHB0}
C {lab_pin.sym} 2020 0 0 1 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=MSH0PB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 2230 0 0 0 {name=l141 lab=UP0}
C {lab_pin.sym} 2270 30 0 1 {name=l142 lab=HIGHB0}
C {lab_pin.sym} 2270 0 0 1 {name=l143 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MSHI0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l144 lab=HIGH0}
C {lab_pin.sym} -20 200 0 0 {name=l145 lab=HIGHB0}
C {lab_pin.sym} 20 230 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MSHI0P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 230 200 0 0 {name=l149 lab=HIGHB0}
C {lab_pin.sym} 270 230 0 1 {name=l150 lab=HIGH0}
C {lab_pin.sym} 270 200 0 1 {name=l151 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MSL0NA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l152 lab=LOWB0}
C {lab_pin.sym} 480 200 0 0 {name=l153 lab=PH2}
C {lab_pin.sym} 520 230 0 1 {name=l154 lab=LOWB0_STACK}
C {lab_pin.sym} 520 200 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=MSL0NB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l156 lab=LOWB0_STACK}
C {lab_pin.sym} 730 200 0 0 {name=l157 lab=DN0}
C {lab_pin.sym} 770 230 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 770 200 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MSL0PA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l161 lab=PH2}
C {lab_pin.sym} 1020 230 0 1 {name=l162 lab=LOWB0}
C {lab_pin.sym} 1020 200 0 1 {name=l163 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MSL0PB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 1230 200 0 0 {name=l165 lab=DN0}
C {lab_pin.sym} 1270 230 0 1 {name=l166 lab=LOWB0}
C {lab_pin.sym} 1270 200 0 1 {name=l167 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MSLI0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l168 lab=LOW0}
C {lab_pin.sym} 1480 200 0 0 {name=l169 lab=LOWB0}
C {lab_pin.sym} 1520 230 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 200 0 0 {name=MSLI0P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 1730 200 0 0 {name=l173 lab=LOWB0}
C {lab_pin.sym} 1770 230 0 1 {name=l174 lab=LOW0}
C {lab_pin.sym} 1770 200 0 1 {name=l175 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MSM0N0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l176 lab=MID0}
C {lab_pin.sym} 1980 200 0 0 {name=l177 lab=PH2B}
C {lab_pin.sym} 2020 230 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 200 0 0 {name=MSM0P0 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 170 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 2230 200 0 0 {name=l181 lab=PH2B}
C {lab_pin.sym} 2270 230 0 1 {name=l182 lab=MID0_STACK0}
C {lab_pin.sym} 2270 200 0 1 {name=l183 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSM0N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l184 lab=MID0}
C {lab_pin.sym} -20 400 0 0 {name=l185 lab=UP0}
C {lab_pin.sym} 20 430 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=MSM0P1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l188 lab=MID0_STACK0}
C {lab_pin.sym} 230 400 0 0 {name=l189 lab=UP0}
C {lab_pin.sym} 270 430 0 1 {name=l190 lab=MID0_STACK1}
C {lab_pin.sym} 270 400 0 1 {name=l191 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MSM0N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l192 lab=MID0}
C {lab_pin.sym} 480 400 0 0 {name=l193 lab=DN0}
C {lab_pin.sym} 520 430 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MSM0P2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l196 lab=MID0_STACK1}
C {lab_pin.sym} 730 400 0 0 {name=l197 lab=DN0}
C {lab_pin.sym} 770 430 0 1 {name=l198 lab=MID0}
C {lab_pin.sym} 770 400 0 1 {name=l199 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSH1NA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l200 lab=HIGHB1}
C {lab_pin.sym} 980 400 0 0 {name=l201 lab=PH2}
C {lab_pin.sym} 1020 430 0 1 {name=l202 lab=HIGHB1_STACK}
C {lab_pin.sym} 1020 400 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MSH1NB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 1 {name=l204 lab=HIGHB1_STACK}
C {lab_pin.sym} 1230 400 0 0 {name=l205 lab=UP1}
C {lab_pin.sym} 1270 430 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1270 400 0 1 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MSH1PA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l209 lab=PH2}
C {lab_pin.sym} 1520 430 0 1 {name=l210 lab=HIGHB1}
C {lab_pin.sym} 1520 400 0 1 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 400 0 0 {name=MSH1PB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 1730 400 0 0 {name=l213 lab=UP1}
C {lab_pin.sym} 1770 430 0 1 {name=l214 lab=HIGHB1}
C {lab_pin.sym} 1770 400 0 1 {name=l215 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MSHI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l216 lab=HIGH1}
C {lab_pin.sym} 1980 400 0 0 {name=l217 lab=HIGHB1}
C {lab_pin.sym} 2020 430 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 400 0 0 {name=MSHI1P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 370 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 2230 400 0 0 {name=l221 lab=HIGHB1}
C {lab_pin.sym} 2270 430 0 1 {name=l222 lab=HIGH1}
C {lab_pin.sym} 2270 400 0 1 {name=l223 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSL1NA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l224 lab=LOWB1}
C {lab_pin.sym} -20 600 0 0 {name=l225 lab=PH2}
C {lab_pin.sym} 20 630 0 1 {name=l226 lab=LOWB1_STACK}
C {lab_pin.sym} 20 600 0 1 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=MSL1NB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l228 lab=LOWB1_STACK}
C {lab_pin.sym} 230 600 0 0 {name=l229 lab=DN1}
C {lab_pin.sym} 270 630 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 270 600 0 1 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MSL1PA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l233 lab=PH2}
C {lab_pin.sym} 520 630 0 1 {name=l234 lab=LOWB1}
C {lab_pin.sym} 520 600 0 1 {name=l235 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MSL1PB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l236 lab=VDD}
C {lab_pin.sym} 730 600 0 0 {name=l237 lab=DN1}
C {lab_pin.sym} 770 630 0 1 {name=l238 lab=LOWB1}
C {lab_pin.sym} 770 600 0 1 {name=l239 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MSLI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l240 lab=LOW1}
C {lab_pin.sym} 980 600 0 0 {name=l241 lab=LOWB1}
C {lab_pin.sym} 1020 630 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l243 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=MSLI1P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 1230 600 0 0 {name=l245 lab=LOWB1}
C {lab_pin.sym} 1270 630 0 1 {name=l246 lab=LOW1}
C {lab_pin.sym} 1270 600 0 1 {name=l247 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MSM1N0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l248 lab=MID1}
C {lab_pin.sym} 1480 600 0 0 {name=l249 lab=PH2B}
C {lab_pin.sym} 1520 630 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l251 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 600 0 0 {name=MSM1P0 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 570 0 1 {name=l252 lab=VDD}
C {lab_pin.sym} 1730 600 0 0 {name=l253 lab=PH2B}
C {lab_pin.sym} 1770 630 0 1 {name=l254 lab=MID1_STACK0}
C {lab_pin.sym} 1770 600 0 1 {name=l255 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MSM1N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l256 lab=MID1}
C {lab_pin.sym} 1980 600 0 0 {name=l257 lab=UP1}
C {lab_pin.sym} 2020 630 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l259 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 600 0 0 {name=MSM1P1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 570 0 1 {name=l260 lab=MID1_STACK0}
C {lab_pin.sym} 2230 600 0 0 {name=l261 lab=UP1}
C {lab_pin.sym} 2270 630 0 1 {name=l262 lab=MID1_STACK1}
C {lab_pin.sym} 2270 600 0 1 {name=l263 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSM1N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l264 lab=MID1}
C {lab_pin.sym} -20 800 0 0 {name=l265 lab=DN1}
C {lab_pin.sym} 20 830 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l267 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 800 0 0 {name=MSM1P2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 1 {name=l268 lab=MID1_STACK1}
C {lab_pin.sym} 230 800 0 0 {name=l269 lab=DN1}
C {lab_pin.sym} 270 830 0 1 {name=l270 lab=MID1}
C {lab_pin.sym} 270 800 0 1 {name=l271 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MSH2NA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l272 lab=HIGHB2}
C {lab_pin.sym} 480 800 0 0 {name=l273 lab=PH2}
C {lab_pin.sym} 520 830 0 1 {name=l274 lab=HIGHB2_STACK}
C {lab_pin.sym} 520 800 0 1 {name=l275 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=MSH2NB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 1 {name=l276 lab=HIGHB2_STACK}
C {lab_pin.sym} 730 800 0 0 {name=l277 lab=UP2}
C {lab_pin.sym} 770 830 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 770 800 0 1 {name=l279 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MSH2PA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l280 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l281 lab=PH2}
C {lab_pin.sym} 1020 830 0 1 {name=l282 lab=HIGHB2}
C {lab_pin.sym} 1020 800 0 1 {name=l283 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 800 0 0 {name=MSH2PB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 770 0 1 {name=l284 lab=VDD}
C {lab_pin.sym} 1230 800 0 0 {name=l285 lab=UP2}
C {lab_pin.sym} 1270 830 0 1 {name=l286 lab=HIGHB2}
C {lab_pin.sym} 1270 800 0 1 {name=l287 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MSHI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l288 lab=HIGH2}
C {lab_pin.sym} 1480 800 0 0 {name=l289 lab=HIGHB2}
C {lab_pin.sym} 1520 830 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} 1520 800 0 1 {name=l291 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 800 0 0 {name=MSHI2P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 770 0 1 {name=l292 lab=VDD}
C {lab_pin.sym} 1730 800 0 0 {name=l293 lab=HIGHB2}
C {lab_pin.sym} 1770 830 0 1 {name=l294 lab=HIGH2}
C {lab_pin.sym} 1770 800 0 1 {name=l295 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MSL2NA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l296 lab=LOWB2}
C {lab_pin.sym} 1980 800 0 0 {name=l297 lab=PH2}
C {lab_pin.sym} 2020 830 0 1 {name=l298 lab=LOWB2_STACK}
C {lab_pin.sym} 2020 800 0 1 {name=l299 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 800 0 0 {name=MSL2NB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 770 0 1 {name=l300 lab=LOWB2_STACK}
C {lab_pin.sym} 2230 800 0 0 {name=l301 lab=DN2}
C {lab_pin.sym} 2270 830 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 2270 800 0 1 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSL2PA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l305 lab=PH2}
C {lab_pin.sym} 20 1030 0 1 {name=l306 lab=LOWB2}
C {lab_pin.sym} 20 1000 0 1 {name=l307 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=MSL2PB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 1 {name=l308 lab=VDD}
C {lab_pin.sym} 230 1000 0 0 {name=l309 lab=DN2}
C {lab_pin.sym} 270 1030 0 1 {name=l310 lab=LOWB2}
C {lab_pin.sym} 270 1000 0 1 {name=l311 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MSLI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l312 lab=LOW2}
C {lab_pin.sym} 480 1000 0 0 {name=l313 lab=LOWB2}
C {lab_pin.sym} 520 1030 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l315 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=MSLI2P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 970 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 730 1000 0 0 {name=l317 lab=LOWB2}
C {lab_pin.sym} 770 1030 0 1 {name=l318 lab=LOW2}
C {lab_pin.sym} 770 1000 0 1 {name=l319 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MSM2N0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l320 lab=MID2}
C {lab_pin.sym} 980 1000 0 0 {name=l321 lab=PH2B}
C {lab_pin.sym} 1020 1030 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 1020 1000 0 1 {name=l323 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1000 0 0 {name=MSM2P0 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 970 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} 1230 1000 0 0 {name=l325 lab=PH2B}
C {lab_pin.sym} 1270 1030 0 1 {name=l326 lab=MID2_STACK0}
C {lab_pin.sym} 1270 1000 0 1 {name=l327 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MSM2N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l328 lab=MID2}
C {lab_pin.sym} 1480 1000 0 0 {name=l329 lab=UP2}
C {lab_pin.sym} 1520 1030 0 1 {name=l330 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l331 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1000 0 0 {name=MSM2P1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 970 0 1 {name=l332 lab=MID2_STACK0}
C {lab_pin.sym} 1730 1000 0 0 {name=l333 lab=UP2}
C {lab_pin.sym} 1770 1030 0 1 {name=l334 lab=MID2_STACK1}
C {lab_pin.sym} 1770 1000 0 1 {name=l335 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MSM2N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l336 lab=MID2}
C {lab_pin.sym} 1980 1000 0 0 {name=l337 lab=DN2}
C {lab_pin.sym} 2020 1030 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l339 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1000 0 0 {name=MSM2P2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 970 0 1 {name=l340 lab=MID2_STACK1}
C {lab_pin.sym} 2230 1000 0 0 {name=l341 lab=DN2}
C {lab_pin.sym} 2270 1030 0 1 {name=l342 lab=MID2}
C {lab_pin.sym} 2270 1000 0 1 {name=l343 lab=VDD}
C {blocks/reference_switch/reference_switch.sym} 4600 1600 0 0 {name=xhighP1}
C {lab_pin.sym} 4420 1400 0 0 {name=l344 lab=HIGH0}
C {lab_pin.sym} 4420 1440 0 0 {name=l345 lab=HIGHB0}
C {lab_pin.sym} 4780 1560 0 1 {name=l346 lab=VREFP}
C {lab_pin.sym} 4780 1640 0 1 {name=l347 lab=BP1}
C {lab_pin.sym} 4600 1300 0 1 {name=l348 lab=VDD}
C {lab_pin.sym} 4600 1900 0 1 {name=l349 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 4600 2400 0 0 {name=xlowP1}
C {lab_pin.sym} 4420 2200 0 0 {name=l350 lab=LOW0}
C {lab_pin.sym} 4420 2240 0 0 {name=l351 lab=LOWB0}
C {lab_pin.sym} 4780 2360 0 1 {name=l352 lab=VREFN}
C {lab_pin.sym} 4780 2440 0 1 {name=l353 lab=BP1}
C {lab_pin.sym} 4600 2100 0 1 {name=l354 lab=VDD}
C {lab_pin.sym} 4600 2700 0 1 {name=l355 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 4600 3200 0 0 {name=xmidP1}
C {lab_pin.sym} 4420 3000 0 0 {name=l356 lab=MID0}
C {lab_pin.sym} 4780 3160 0 1 {name=l357 lab=VCMO}
C {lab_pin.sym} 4780 3240 0 1 {name=l358 lab=BP1}
C {lab_pin.sym} 4600 2900 0 1 {name=l359 lab=VDD}
C {lab_pin.sym} 4600 3500 0 1 {name=l360 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 4600 4000 0 0 {name=xhighN1}
C {lab_pin.sym} 4420 3800 0 0 {name=l361 lab=HIGH0}
C {lab_pin.sym} 4420 3840 0 0 {name=l362 lab=HIGHB0}
C {lab_pin.sym} 4780 3960 0 1 {name=l363 lab=VREFN}
C {lab_pin.sym} 4780 4040 0 1 {name=l364 lab=BN1}
C {lab_pin.sym} 4600 3700 0 1 {name=l365 lab=VDD}
C {lab_pin.sym} 4600 4300 0 1 {name=l366 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 5300 0 0 0 {name=xlowN1}
C {lab_pin.sym} 5120 -200 0 0 {name=l367 lab=LOW0}
C {lab_pin.sym} 5120 -160 0 0 {name=l368 lab=LOWB0}
C {lab_pin.sym} 5480 -40 0 1 {name=l369 lab=VREFP}
C {lab_pin.sym} 5480 40 0 1 {name=l370 lab=BN1}
C {lab_pin.sym} 5300 -300 0 1 {name=l371 lab=VDD}
C {lab_pin.sym} 5300 300 0 1 {name=l372 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 5300 800 0 0 {name=xmidN1}
C {lab_pin.sym} 5120 600 0 0 {name=l373 lab=MID0}
C {lab_pin.sym} 5480 760 0 1 {name=l374 lab=VCMO}
C {lab_pin.sym} 5480 840 0 1 {name=l375 lab=BN1}
C {lab_pin.sym} 5300 500 0 1 {name=l376 lab=VDD}
C {lab_pin.sym} 5300 1100 0 1 {name=l377 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 5300 1600 0 0 {name=xhighP2}
C {lab_pin.sym} 5120 1400 0 0 {name=l378 lab=HIGH1}
C {lab_pin.sym} 5120 1440 0 0 {name=l379 lab=HIGHB1}
C {lab_pin.sym} 5480 1560 0 1 {name=l380 lab=VREFP}
C {lab_pin.sym} 5480 1640 0 1 {name=l381 lab=BP2}
C {lab_pin.sym} 5300 1300 0 1 {name=l382 lab=VDD}
C {lab_pin.sym} 5300 1900 0 1 {name=l383 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 5300 2400 0 0 {name=xlowP2}
C {lab_pin.sym} 5120 2200 0 0 {name=l384 lab=LOW1}
C {lab_pin.sym} 5120 2240 0 0 {name=l385 lab=LOWB1}
C {lab_pin.sym} 5480 2360 0 1 {name=l386 lab=VREFN}
C {lab_pin.sym} 5480 2440 0 1 {name=l387 lab=BP2}
C {lab_pin.sym} 5300 2100 0 1 {name=l388 lab=VDD}
C {lab_pin.sym} 5300 2700 0 1 {name=l389 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 5300 3200 0 0 {name=xmidP2}
C {lab_pin.sym} 5120 3000 0 0 {name=l390 lab=MID1}
C {lab_pin.sym} 5480 3160 0 1 {name=l391 lab=VCMO}
C {lab_pin.sym} 5480 3240 0 1 {name=l392 lab=BP2}
C {lab_pin.sym} 5300 2900 0 1 {name=l393 lab=VDD}
C {lab_pin.sym} 5300 3500 0 1 {name=l394 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 5300 4000 0 0 {name=xhighN2}
C {lab_pin.sym} 5120 3800 0 0 {name=l395 lab=HIGH1}
C {lab_pin.sym} 5120 3840 0 0 {name=l396 lab=HIGHB1}
C {lab_pin.sym} 5480 3960 0 1 {name=l397 lab=VREFN}
C {lab_pin.sym} 5480 4040 0 1 {name=l398 lab=BN2}
C {lab_pin.sym} 5300 3700 0 1 {name=l399 lab=VDD}
C {lab_pin.sym} 5300 4300 0 1 {name=l400 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 6000 0 0 0 {name=xlowN2}
C {lab_pin.sym} 5820 -200 0 0 {name=l401 lab=LOW1}
C {lab_pin.sym} 5820 -160 0 0 {name=l402 lab=LOWB1}
C {lab_pin.sym} 6180 -40 0 1 {name=l403 lab=VREFP}
C {lab_pin.sym} 6180 40 0 1 {name=l404 lab=BN2}
C {lab_pin.sym} 6000 -300 0 1 {name=l405 lab=VDD}
C {lab_pin.sym} 6000 300 0 1 {name=l406 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 6000 800 0 0 {name=xmidN2}
C {lab_pin.sym} 5820 600 0 0 {name=l407 lab=MID1}
C {lab_pin.sym} 6180 760 0 1 {name=l408 lab=VCMO}
C {lab_pin.sym} 6180 840 0 1 {name=l409 lab=BN2}
C {lab_pin.sym} 6000 500 0 1 {name=l410 lab=VDD}
C {lab_pin.sym} 6000 1100 0 1 {name=l411 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 6000 1600 0 0 {name=xhighP3}
C {lab_pin.sym} 5820 1400 0 0 {name=l412 lab=HIGH2}
C {lab_pin.sym} 5820 1440 0 0 {name=l413 lab=HIGHB2}
C {lab_pin.sym} 6180 1560 0 1 {name=l414 lab=VREFP}
C {lab_pin.sym} 6180 1640 0 1 {name=l415 lab=BP3}
C {lab_pin.sym} 6000 1300 0 1 {name=l416 lab=VDD}
C {lab_pin.sym} 6000 1900 0 1 {name=l417 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 6000 2400 0 0 {name=xlowP3}
C {lab_pin.sym} 5820 2200 0 0 {name=l418 lab=LOW2}
C {lab_pin.sym} 5820 2240 0 0 {name=l419 lab=LOWB2}
C {lab_pin.sym} 6180 2360 0 1 {name=l420 lab=VREFN}
C {lab_pin.sym} 6180 2440 0 1 {name=l421 lab=BP3}
C {lab_pin.sym} 6000 2100 0 1 {name=l422 lab=VDD}
C {lab_pin.sym} 6000 2700 0 1 {name=l423 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 6000 3200 0 0 {name=xmidP3}
C {lab_pin.sym} 5820 3000 0 0 {name=l424 lab=MID2}
C {lab_pin.sym} 6180 3160 0 1 {name=l425 lab=VCMO}
C {lab_pin.sym} 6180 3240 0 1 {name=l426 lab=BP3}
C {lab_pin.sym} 6000 2900 0 1 {name=l427 lab=VDD}
C {lab_pin.sym} 6000 3500 0 1 {name=l428 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 6000 4000 0 0 {name=xhighN3}
C {lab_pin.sym} 5820 3800 0 0 {name=l429 lab=HIGH2}
C {lab_pin.sym} 5820 3840 0 0 {name=l430 lab=HIGHB2}
C {lab_pin.sym} 6180 3960 0 1 {name=l431 lab=VREFN}
C {lab_pin.sym} 6180 4040 0 1 {name=l432 lab=BN3}
C {lab_pin.sym} 6000 3700 0 1 {name=l433 lab=VDD}
C {lab_pin.sym} 6000 4300 0 1 {name=l434 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 6700 0 0 0 {name=xlowN3}
C {lab_pin.sym} 6520 -200 0 0 {name=l435 lab=LOW2}
C {lab_pin.sym} 6520 -160 0 0 {name=l436 lab=LOWB2}
C {lab_pin.sym} 6880 -40 0 1 {name=l437 lab=VREFP}
C {lab_pin.sym} 6880 40 0 1 {name=l438 lab=BN3}
C {lab_pin.sym} 6700 -300 0 1 {name=l439 lab=VDD}
C {lab_pin.sym} 6700 300 0 1 {name=l440 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 6700 800 0 0 {name=xmidN3}
C {lab_pin.sym} 6520 600 0 0 {name=l441 lab=MID2}
C {lab_pin.sym} 6880 760 0 1 {name=l442 lab=VCMO}
C {lab_pin.sym} 6880 840 0 1 {name=l443 lab=BN3}
C {lab_pin.sym} 6700 500 0 1 {name=l444 lab=VDD}
C {lab_pin.sym} 6700 1100 0 1 {name=l445 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 6700 1600 0 0 {name=xfeedbackP}
C {lab_pin.sym} 6520 1400 0 0 {name=l446 lab=PH2}
C {lab_pin.sym} 6880 1560 0 1 {name=l447 lab=VOUTP}
C {lab_pin.sym} 6880 1640 0 1 {name=l448 lab=BP4}
C {lab_pin.sym} 6700 1300 0 1 {name=l449 lab=VDD}
C {lab_pin.sym} 6700 1900 0 1 {name=l450 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 6700 2400 0 0 {name=xphopP}
C {lab_pin.sym} 6520 2200 0 0 {name=l451 lab=PHOP}
C {lab_pin.sym} 6880 2360 0 1 {name=l452 lab=OAP}
C {lab_pin.sym} 6880 2440 0 1 {name=l453 lab=VOUTP}
C {lab_pin.sym} 6700 2100 0 1 {name=l454 lab=VDD}
C {lab_pin.sym} 6700 2700 0 1 {name=l455 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 6700 3200 0 0 {name=xclampP1}
C {lab_pin.sym} 6520 3000 0 0 {name=l456 lab=CLAMP}
C {lab_pin.sym} 6880 3160 0 1 {name=l457 lab=VCMO}
C {lab_pin.sym} 6880 3240 0 1 {name=l458 lab=OAP}
C {lab_pin.sym} 6700 2900 0 1 {name=l459 lab=VDD}
C {lab_pin.sym} 6700 3500 0 1 {name=l460 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 6700 4000 0 0 {name=xfeedbackN}
C {lab_pin.sym} 6520 3800 0 0 {name=l461 lab=PH2}
C {lab_pin.sym} 6880 3960 0 1 {name=l462 lab=VOUTN}
C {lab_pin.sym} 6880 4040 0 1 {name=l463 lab=BN4}
C {lab_pin.sym} 6700 3700 0 1 {name=l464 lab=VDD}
C {lab_pin.sym} 6700 4300 0 1 {name=l465 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 7400 0 0 0 {name=xphopN}
C {lab_pin.sym} 7220 -200 0 0 {name=l466 lab=PHOP}
C {lab_pin.sym} 7580 -40 0 1 {name=l467 lab=OAN}
C {lab_pin.sym} 7580 40 0 1 {name=l468 lab=VOUTN}
C {lab_pin.sym} 7400 -300 0 1 {name=l469 lab=VDD}
C {lab_pin.sym} 7400 300 0 1 {name=l470 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 7400 800 0 0 {name=xclampN1}
C {lab_pin.sym} 7220 600 0 0 {name=l471 lab=CLAMP}
C {lab_pin.sym} 7580 760 0 1 {name=l472 lab=VCMO}
C {lab_pin.sym} 7580 840 0 1 {name=l473 lab=OAN}
C {lab_pin.sym} 7400 500 0 1 {name=l474 lab=VDD}
C {lab_pin.sym} 7400 1100 0 1 {name=l475 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MEIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l476 lab=PHOPB}
C {lab_pin.sym} -20 1200 0 0 {name=l477 lab=PHOP}
C {lab_pin.sym} 20 1230 0 1 {name=l478 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l479 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=MEIP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1170 0 1 {name=l480 lab=VDD}
C {lab_pin.sym} 230 1200 0 0 {name=l481 lab=PHOP}
C {lab_pin.sym} 270 1230 0 1 {name=l482 lab=PHOPB}
C {lab_pin.sym} 270 1200 0 1 {name=l483 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MENNA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l484 lab=ENB}
C {lab_pin.sym} 480 1200 0 0 {name=l485 lab=PH2}
C {lab_pin.sym} 520 1230 0 1 {name=l486 lab=ENB_STACK}
C {lab_pin.sym} 520 1200 0 1 {name=l487 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1200 0 0 {name=MENNB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1170 0 1 {name=l488 lab=ENB_STACK}
C {lab_pin.sym} 730 1200 0 0 {name=l489 lab=PHOPB}
C {lab_pin.sym} 770 1230 0 1 {name=l490 lab=VSS}
C {lab_pin.sym} 770 1200 0 1 {name=l491 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MENPA l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l492 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l493 lab=PH2}
C {lab_pin.sym} 1020 1230 0 1 {name=l494 lab=ENB}
C {lab_pin.sym} 1020 1200 0 1 {name=l495 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1200 0 0 {name=MENPB l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1170 0 1 {name=l496 lab=VDD}
C {lab_pin.sym} 1230 1200 0 0 {name=l497 lab=PHOPB}
C {lab_pin.sym} 1270 1230 0 1 {name=l498 lab=ENB}
C {lab_pin.sym} 1270 1200 0 1 {name=l499 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MEON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l500 lab=EN}
C {lab_pin.sym} 1480 1200 0 0 {name=l501 lab=ENB}
C {lab_pin.sym} 1520 1230 0 1 {name=l502 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l503 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1200 0 0 {name=MEOP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1170 0 1 {name=l504 lab=VDD}
C {lab_pin.sym} 1730 1200 0 0 {name=l505 lab=ENB}
C {lab_pin.sym} 1770 1230 0 1 {name=l506 lab=EN}
C {lab_pin.sym} 1770 1200 0 1 {name=l507 lab=VDD}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VINP}
C {ipin.sym} -400 30 0 0 {name=p2 lab=VINN}
C {ipin.sym} -400 60 0 0 {name=p3 lab=VCMI}
C {ipin.sym} -400 90 0 0 {name=p4 lab=VCMO}
C {ipin.sym} -400 120 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -400 150 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -400 180 0 0 {name=p7 lab=IREF}
C {ipin.sym} -400 210 0 0 {name=p8 lab=PH1E}
C {ipin.sym} -400 240 0 0 {name=p9 lab=PH1}
C {ipin.sym} -400 270 0 0 {name=p10 lab=PH2}
C {ipin.sym} -400 300 0 0 {name=p11 lab=PHOP}
C {ipin.sym} -400 330 0 0 {name=p12 lab=CLAMP}
C {ipin.sym} -400 360 0 0 {name=p13 lab=UP2}
C {ipin.sym} -400 390 0 0 {name=p14 lab=UP1}
C {ipin.sym} -400 420 0 0 {name=p15 lab=UP0}
C {ipin.sym} -400 450 0 0 {name=p16 lab=DN2}
C {ipin.sym} -400 480 0 0 {name=p17 lab=DN1}
C {ipin.sym} -400 510 0 0 {name=p18 lab=DN0}
C {ipin.sym} -400 540 0 0 {name=p19 lab=CLKC}
C {ipin.sym} -400 570 0 0 {name=p20 lab=D7}
C {ipin.sym} -400 600 0 0 {name=p21 lab=D6}
C {ipin.sym} -400 630 0 0 {name=p22 lab=D5}
C {ipin.sym} -400 660 0 0 {name=p23 lab=D4}
C {ipin.sym} -400 690 0 0 {name=p24 lab=D3}
C {ipin.sym} -400 720 0 0 {name=p25 lab=D2}
C {ipin.sym} -400 750 0 0 {name=p26 lab=D1}
C {ipin.sym} -400 780 0 0 {name=p27 lab=D0}
C {opin.sym} -400 810 0 0 {name=p28 lab=COMPP}
C {opin.sym} -400 840 0 0 {name=p29 lab=COMPN}
C {opin.sym} -400 870 0 0 {name=p30 lab=VOUTP}
C {opin.sym} -400 900 0 0 {name=p31 lab=VOUTN}
C {iopin.sym} -400 930 0 0 {name=p32 lab=VDD}
C {iopin.sym} -400 960 0 0 {name=p33 lab=VSS}
