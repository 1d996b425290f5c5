* Stand-in of the switch cells whose input switch depends on its current
* Deliberate test input, no model of the cells. sampling_switch is 20 kOhm times 1 + |V(A) - V(B)| / 20 mV, so it
* moves by about 2 % when the bench's test current of 40 nA halves. reference_switch is a plain 1.5 kOhm.
* tests/test_switch_ron.py expects the bench to void the run.
.subckt sampling_switch CLK CLKB A B VDD VSS
+ params: base=20k knee=20m
BR A B I = v(A, B) / ({base} * (1 + abs(v(A, B)) / {knee}))
.ends

.subckt reference_switch CLK CLKB A B VDD VSS
+ params: resistance=1.5k
R1 A B {resistance}
.ends
