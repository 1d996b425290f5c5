v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* residue_amp is not drawn yet: the run supplies the cell or a stand-in"
}
V {}
S {}
E {}
B 4 -100 -220 100 900 {}
T {written by blocks/residue_amp/symbol.py} -100 920 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 60 -250 0 0 0.2 0.2 {}
B 5 -182.5 -202.5 -177.5 -197.5 {name=VINP dir=in}
L 7 -180 -200 -100 -200 {}
T {VINP} -95 -208 0 0 0.2 0.2 {}
B 5 -182.5 -162.5 -177.5 -157.5 {name=VINN dir=in}
L 7 -180 -160 -100 -160 {}
T {VINN} -95 -168 0 0 0.2 0.2 {}
B 5 -182.5 -122.5 -177.5 -117.5 {name=VCMI dir=in}
L 7 -180 -120 -100 -120 {}
T {VCMI} -95 -128 0 0 0.2 0.2 {}
B 5 -182.5 -82.5 -177.5 -77.5 {name=VCMO dir=in}
L 7 -180 -80 -100 -80 {}
T {VCMO} -95 -88 0 0 0.2 0.2 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=VREFP dir=in}
L 7 -180 -40 -100 -40 {}
T {VREFP} -95 -48 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=VREFN dir=in}
L 7 -180 0 -100 0 {}
T {VREFN} -95 -8 0 0 0.2 0.2 {}
B 5 -182.5 37.5 -177.5 42.5 {name=IREF dir=in}
L 7 -180 40 -100 40 {}
T {IREF} -95 32 0 0 0.2 0.2 {}
B 5 -182.5 77.5 -177.5 82.5 {name=PH1E dir=in}
L 7 -180 80 -100 80 {}
T {PH1E} -95 72 0 0 0.2 0.2 {}
B 5 -182.5 117.5 -177.5 122.5 {name=PH1 dir=in}
L 7 -180 120 -100 120 {}
T {PH1} -95 112 0 0 0.2 0.2 {}
B 5 -182.5 157.5 -177.5 162.5 {name=PH2 dir=in}
L 7 -180 160 -100 160 {}
T {PH2} -95 152 0 0 0.2 0.2 {}
B 5 -182.5 197.5 -177.5 202.5 {name=PHOP dir=in}
L 7 -180 200 -100 200 {}
T {PHOP} -95 192 0 0 0.2 0.2 {}
B 5 -182.5 237.5 -177.5 242.5 {name=CLAMP dir=in}
L 7 -180 240 -100 240 {}
T {CLAMP} -95 232 0 0 0.2 0.2 {}
B 5 -182.5 277.5 -177.5 282.5 {name=UP2 dir=in}
L 7 -180 280 -100 280 {}
T {UP2} -95 272 0 0 0.2 0.2 {}
B 5 -182.5 317.5 -177.5 322.5 {name=UP1 dir=in}
L 7 -180 320 -100 320 {}
T {UP1} -95 312 0 0 0.2 0.2 {}
B 5 -182.5 357.5 -177.5 362.5 {name=UP0 dir=in}
L 7 -180 360 -100 360 {}
T {UP0} -95 352 0 0 0.2 0.2 {}
B 5 -182.5 397.5 -177.5 402.5 {name=DN2 dir=in}
L 7 -180 400 -100 400 {}
T {DN2} -95 392 0 0 0.2 0.2 {}
B 5 -182.5 437.5 -177.5 442.5 {name=DN1 dir=in}
L 7 -180 440 -100 440 {}
T {DN1} -95 432 0 0 0.2 0.2 {}
B 5 -182.5 477.5 -177.5 482.5 {name=DN0 dir=in}
L 7 -180 480 -100 480 {}
T {DN0} -95 472 0 0 0.2 0.2 {}
B 5 -182.5 517.5 -177.5 522.5 {name=CLKC dir=in}
L 7 -180 520 -100 520 {}
T {CLKC} -95 512 0 0 0.2 0.2 {}
B 5 -182.5 557.5 -177.5 562.5 {name=D7 dir=in}
L 7 -180 560 -100 560 {}
T {D7} -95 552 0 0 0.2 0.2 {}
B 5 -182.5 597.5 -177.5 602.5 {name=D6 dir=in}
L 7 -180 600 -100 600 {}
T {D6} -95 592 0 0 0.2 0.2 {}
B 5 -182.5 637.5 -177.5 642.5 {name=D5 dir=in}
L 7 -180 640 -100 640 {}
T {D5} -95 632 0 0 0.2 0.2 {}
B 5 -182.5 677.5 -177.5 682.5 {name=D4 dir=in}
L 7 -180 680 -100 680 {}
T {D4} -95 672 0 0 0.2 0.2 {}
B 5 -182.5 717.5 -177.5 722.5 {name=D3 dir=in}
L 7 -180 720 -100 720 {}
T {D3} -95 712 0 0 0.2 0.2 {}
B 5 -182.5 757.5 -177.5 762.5 {name=D2 dir=in}
L 7 -180 760 -100 760 {}
T {D2} -95 752 0 0 0.2 0.2 {}
B 5 -182.5 797.5 -177.5 802.5 {name=D1 dir=in}
L 7 -180 800 -100 800 {}
T {D1} -95 792 0 0 0.2 0.2 {}
B 5 -182.5 837.5 -177.5 842.5 {name=D0 dir=in}
L 7 -180 840 -100 840 {}
T {D0} -95 832 0 0 0.2 0.2 {}
B 5 177.5 -42.5 182.5 -37.5 {name=COMPP dir=out}
L 7 100 -40 180 -40 {}
T {COMPP} 55 -48 0 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=COMPN dir=out}
L 7 100 40 180 40 {}
T {COMPN} 55 32 0 0 0.2 0.2 {}
B 5 177.5 117.5 182.5 122.5 {name=VOUTP dir=out}
L 7 100 120 180 120 {}
T {VOUTP} 55 112 0 0 0.2 0.2 {}
B 5 177.5 197.5 182.5 202.5 {name=VOUTN dir=out}
L 7 100 200 180 200 {}
T {VOUTN} 55 192 0 0 0.2 0.2 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=VDD dir=inout}
L 7 0 -300 0 -220 {}
T {VDD} 5 -308 0 0 0.2 0.2 {}
B 5 -2.5 977.5 2.5 982.5 {name=VSS dir=inout}
L 7 0 980 0 900 {}
T {VSS} 5 960 0 0 0.2 0.2 {}
