* Planted stand-in of comparator that never decides
* Deliberate test input, and no model of the cell. COMPP and COMPN stay at VSS whatever the inputs and
* the clock, as an SR latch that is never set would leave them. tests/test_comp_offset.py expects the
* bench to void the run.
.subckt comparator INP INN CLKC EN COMPP COMPN VDD VSS

* Outputs, both low
Rcompp COMPP VSS 1k
Rcompn COMPN VSS 1k

* Inputs and clock, each loaded so that no node floats
Rinp INP VSS 1G
Rinn INN VSS 1G
Rclkc CLKC VSS 1G
Rvdd VDD VSS 1G
.ends
