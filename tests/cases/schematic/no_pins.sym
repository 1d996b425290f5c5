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
T {a symbol drawn without pins, for tests/test_schematic.py} -100 240 0 0 0.15 0.15 {}
