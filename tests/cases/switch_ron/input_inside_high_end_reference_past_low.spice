* Resistor stand-ins of the switch cells, input switch inside at its high end, reference switch past at VREFN
* Deliberate test input, no model of the cells. sampling_switch is 20 kOhm at A = VDD / 2 - 0.25 V and rises
* linearly to 24.9 kOhm at VDD / 2 + 0.25 V, just inside its limit at the high end. reference_switch is 2.01 kOhm
* below VDD / 2 and 1.9 kOhm above, just past its limit at VREFN. tests/test_switch_ron.py holds the hand values.
.subckt sampling_switch CLK CLKB A B VDD VSS
+ params: low_end=20k high_end=24.9k
BR A B I = v(A, B) / ({low_end} + ({high_end} - {low_end}) * (v(A, VSS) - v(VDD, VSS) / 2 + 0.25) / 0.5)
.ends

.subckt reference_switch CLK CLKB A B VDD VSS
+ params: low_level=2.01k high_level=1.9k
BR A B I = v(A, B) / (v(A, VSS) > v(VDD, VSS) / 2 ? {high_level} : {low_level})
.ends
