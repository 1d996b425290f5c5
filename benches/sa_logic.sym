v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xsa"
spice_sym_def=".include $ROOT/benches/sa_logic.spice"
}
V {}
S {}
E {}
B 4 -100 -120 100 300 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 60 -150 0 0 0.2 0.2 {}
B 5 -182.5 -102.5 -177.5 -97.5 {name=COMPP dir=in}
L 7 -180 -100 -100 -100 {}
T {COMPP} -95 -108 0 0 0.2 0.2 {}
B 5 -182.5 -62.5 -177.5 -57.5 {name=COMPN dir=in}
L 7 -180 -60 -100 -60 {}
T {COMPN} -95 -68 0 0 0.2 0.2 {}
B 5 -182.5 -22.5 -177.5 -17.5 {name=CLKC dir=in}
L 7 -180 -20 -100 -20 {}
T {CLKC} -95 -28 0 0 0.2 0.2 {}
B 5 -182.5 17.5 -177.5 22.5 {name=PH1 dir=in}
L 7 -180 20 -100 20 {}
T {PH1} -95 12 0 0 0.2 0.2 {}
B 5 -182.5 57.5 -177.5 62.5 {name=TOGGLE dir=in}
L 7 -180 60 -100 60 {}
T {TOGGLE} -95 52 0 0 0.2 0.2 {}
B 5 177.5 -102.5 182.5 -97.5 {name=D7 dir=out}
L 7 100 -100 180 -100 {}
T {D7} 75 -108 0 0 0.2 0.2 {}
B 5 177.5 -62.5 182.5 -57.5 {name=D6 dir=out}
L 7 100 -60 180 -60 {}
T {D6} 75 -68 0 0 0.2 0.2 {}
B 5 177.5 -22.5 182.5 -17.5 {name=D5 dir=out}
L 7 100 -20 180 -20 {}
T {D5} 75 -28 0 0 0.2 0.2 {}
B 5 177.5 17.5 182.5 22.5 {name=D4 dir=out}
L 7 100 20 180 20 {}
T {D4} 75 12 0 0 0.2 0.2 {}
B 5 177.5 57.5 182.5 62.5 {name=D3 dir=out}
L 7 100 60 180 60 {}
T {D3} 75 52 0 0 0.2 0.2 {}
B 5 177.5 97.5 182.5 102.5 {name=D2 dir=out}
L 7 100 100 180 100 {}
T {D2} 75 92 0 0 0.2 0.2 {}
B 5 177.5 137.5 182.5 142.5 {name=D1 dir=out}
L 7 100 140 180 140 {}
T {D1} 75 132 0 0 0.2 0.2 {}
B 5 177.5 177.5 182.5 182.5 {name=D0 dir=out}
L 7 100 180 180 180 {}
T {D0} 75 172 0 0 0.2 0.2 {}
