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
T {written by blocks/cdac_da/schematic.py} -100 240 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 60 -250 0 0 0.2 0.2 {}
B 5 -182.5 -202.5 -177.5 -197.5 {name=D7 dir=in}
L 7 -180 -200 -100 -200 {}
T {D7} -95 -208 0 0 0.2 0.2 {}
B 5 -182.5 -162.5 -177.5 -157.5 {name=D6 dir=in}
L 7 -180 -160 -100 -160 {}
T {D6} -95 -168 0 0 0.2 0.2 {}
B 5 -182.5 -122.5 -177.5 -117.5 {name=D5 dir=in}
L 7 -180 -120 -100 -120 {}
T {D5} -95 -128 0 0 0.2 0.2 {}
B 5 -182.5 -82.5 -177.5 -77.5 {name=D4 dir=in}
L 7 -180 -80 -100 -80 {}
T {D4} -95 -88 0 0 0.2 0.2 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=D3 dir=in}
L 7 -180 -40 -100 -40 {}
T {D3} -95 -48 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=D2 dir=in}
L 7 -180 0 -100 0 {}
T {D2} -95 -8 0 0 0.2 0.2 {}
B 5 -182.5 37.5 -177.5 42.5 {name=D1 dir=in}
L 7 -180 40 -100 40 {}
T {D1} -95 32 0 0 0.2 0.2 {}
B 5 -182.5 77.5 -177.5 82.5 {name=D0 dir=in}
L 7 -180 80 -100 80 {}
T {D0} -95 72 0 0 0.2 0.2 {}
B 5 -182.5 117.5 -177.5 122.5 {name=RST dir=in}
L 7 -180 120 -100 120 {}
T {RST} -95 112 0 0 0.2 0.2 {}
B 5 -182.5 157.5 -177.5 162.5 {name=VCMO dir=in}
L 7 -180 160 -100 160 {}
T {VCMO} -95 152 0 0 0.2 0.2 {}
B 5 177.5 -42.5 182.5 -37.5 {name=OUTP dir=out}
L 7 100 -40 180 -40 {}
T {OUTP} 55 -48 0 0 0.2 0.2 {}
B 5 177.5 37.5 182.5 42.5 {name=OUTN dir=out}
L 7 100 40 180 40 {}
T {OUTN} 55 32 0 0 0.2 0.2 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=VDD dir=inout}
L 7 0 -300 0 -220 {}
T {VDD} 5 -308 0 0 0.2 0.2 {}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
L 7 0 300 0 220 {}
T {VSS} 5 280 0 0 0.2 0.2 {}
