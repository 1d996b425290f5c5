v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -220 100 220 {}
T {written by blocks/reference_switch/schematic.py} -100 240 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 60 -250 0 0 0.2 0.2 {}
B 5 -182.5 -202.5 -177.5 -197.5 {name=CLK dir=in}
L 7 -180 -200 -100 -200 {}
T {CLK} -95 -208 0 0 0.2 0.2 {}
B 5 -182.5 -162.5 -177.5 -157.5 {name=CLKB dir=in}
L 7 -180 -160 -100 -160 {}
T {CLKB} -95 -168 0 0 0.2 0.2 {}
B 5 177.5 -42.5 182.5 -37.5 {name=A dir=inout}
L 7 100 -40 180 -40 {}
T {A} 55 -48 0 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=B dir=inout}
L 7 100 40 180 40 {}
T {B} 55 32 0 0 0.2 0.2 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=VDD dir=inout}
L 7 0 -300 0 -220 {}
T {VDD} 5 -308 0 0 0.2 0.2 {}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
L 7 0 300 0 220 {}
T {VSS} 5 280 0 0 0.2 0.2 {}
