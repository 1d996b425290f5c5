* Stand-in of boot_switch whose resistance depends on its current
* Deliberate test input, no model of the cell. The resistance between A and B is 1 kOhm times
* 1 + |V(A) - V(B)| / 0.1 V, so it moves by about 2 % when the bench's test current of 4 uA halves.
* tests/test_boot_switch_benches.py expects the bench to void the run.
.subckt boot_switch CLK A B VDD VSS
+ params: base=1k knee=0.1
BR A B I = v(A, B) / ({base} * (1 + abs(v(A, B)) / {knee}))
.ends
