* Stand-in of boot_switch whose resistance rises with A
* Deliberate test input, no model of the cell. The resistance between A and B is 600 Ohm at A = 0.3 V and
* rises by 600 Ohm per volt of A, to 900 Ohm at 0.8 V. tests/test_boot_switch_benches.py holds the hand values.
.subckt boot_switch CLK A B VDD VSS
+ params: base=600 slope=600
BR A B I = v(A, B) / ({base} + {slope} * (v(A, VSS) - 0.3))
.ends
