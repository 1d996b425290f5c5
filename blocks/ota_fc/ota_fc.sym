v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 -80 120 {}
L 4 -80 -120 80 0 {}
L 4 -80 120 80 0 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=INP dir=in}
L 7 -160 -80 -80 -80 {}
T {INP} -75 -88 0 0 0.2 0.2 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=INN dir=in}
L 7 -160 -40 -80 -40 {}
T {INN} -75 -48 0 0 0.2 0.2 {}
B 5 157.5 -42.5 162.5 -37.5 {name=OUTP dir=out}
L 7 40 -40 160 -40 {}
T {OUTP} 110 -58 0 0 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=OUTN dir=out}
L 7 40 40 160 40 {}
T {OUTN} 110 22 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=VCMO dir=in}
L 7 -160 40 -80 40 {}
T {VCMO} -75 32 0 0 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=IREF dir=in}
L 7 -160 80 -80 80 {}
T {IREF} -75 72 0 0 0.2 0.2 {}
B 5 37.5 157.5 42.5 162.5 {name=CMFB_OUT dir=out}
L 7 40 20 40 160 {}
T {CMFB_OUT} 45 130 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=CMFB_IN dir=in}
L 7 0 0 0 160 {}
T {CMFB_IN} -70 130 0 0 0.2 0.2 {}
B 5 -22.5 -162.5 -17.5 -157.5 {name=VDD dir=inout}
L 7 -20 -160 -20 -110 {}
T {VDD} -15 -155 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=VSS dir=inout}
L 7 -20 110 -20 160 {}
T {VSS} -55 140 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 80 -120 0 0 0.25 0.25 {}
