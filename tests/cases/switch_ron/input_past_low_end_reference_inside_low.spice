* Resistor stand-ins of the switch cells, input switch past at its low end, reference switch inside at VREFN
* Deliberate test input, no model of the cells. sampling_switch is 25.1 kOhm at A = VDD / 2 - 0.25 V and falls
* linearly to 20 kOhm at VDD / 2 + 0.25 V, just past its limit at the low end. reference_switch is 1.99 kOhm below
* VDD / 2 and 1.9 kOhm above, just inside its limit at VREFN. tests/test_switch_ron.py holds the hand values.
.subckt sampling_switch CLK CLKB A B VDD VSS
+ params: low_end=25.1k high_end=20k
BR A B I = v(A, B) / ({low_end} + ({high_end} - {low_end}) * (v(A, VSS) - v(VDD, VSS) / 2 + 0.25) / 0.5)
.ends

.subckt reference_switch CLK CLKB A B VDD VSS
+ params: low_level=1.99k high_level=1.9k
BR A B I = v(A, B) / (v(A, VSS) > v(VDD, VSS) / 2 ? {high_level} : {low_level})
.ends
