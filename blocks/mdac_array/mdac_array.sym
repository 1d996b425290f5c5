v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -220 100 780 {}
T {written by blocks/mdac_array/symbol.py} -100 800 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 60 -250 0 0 0.2 0.2 {}
B 5 177.5 -42.5 182.5 -37.5 {name=VXP dir=inout}
L 7 100 -40 180 -40 {}
T {VXP} 55 -48 0 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=VXN dir=inout}
L 7 100 40 180 40 {}
T {VXN} 55 32 0 0 0.2 0.2 {}
B 5 177.5 117.5 182.5 122.5 {name=BP1 dir=inout}
L 7 100 120 180 120 {}
T {BP1} 55 112 0 0 0.2 0.2 {}
B 5 177.5 197.5 182.5 202.5 {name=BP2 dir=inout}
L 7 100 200 180 200 {}
T {BP2} 55 192 0 0 0.2 0.2 {}
B 5 177.5 277.5 182.5 282.5 {name=BP3 dir=inout}
L 7 100 280 180 280 {}
T {BP3} 55 272 0 0 0.2 0.2 {}
B 5 177.5 357.5 182.5 362.5 {name=BP4 dir=inout}
L 7 100 360 180 360 {}
T {BP4} 55 352 0 0 0.2 0.2 {}
B 5 177.5 437.5 182.5 442.5 {name=BN1 dir=inout}
L 7 100 440 180 440 {}
T {BN1} 55 432 0 0 0.2 0.2 {}
B 5 177.5 517.5 182.5 522.5 {name=BN2 dir=inout}
L 7 100 520 180 520 {}
T {BN2} 55 512 0 0 0.2 0.2 {}
B 5 177.5 597.5 182.5 602.5 {name=BN3 dir=inout}
L 7 100 600 180 600 {}
T {BN3} 55 592 0 0 0.2 0.2 {}
B 5 177.5 677.5 182.5 682.5 {name=BN4 dir=inout}
L 7 100 680 180 680 {}
T {BN4} 55 672 0 0 0.2 0.2 {}
B 5 -2.5 857.5 2.5 862.5 {name=VSS dir=inout}
L 7 0 860 0 780 {}
T {VSS} 5 840 0 0 0.2 0.2 {}
