* Resistor stand-in of boot_switch
* Deliberate test input, no model of the cell. A plain 1 kOhm resistor joins A and B whatever CLK does.
* tests/test_boot_switch_benches.py holds the hand values.
.subckt boot_switch CLK A B VDD VSS
+ params: resistance=1k
R1 A B {resistance}
.ends
