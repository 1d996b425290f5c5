* Planted stand-in of comparator, offset +16.5 mV
* Deliberate test input with an offset 0.5 mV outside the bench's search range, and no model of the cell.
* tests/test_comp_offset.py expects the bench to void the run rather than report the edge of the range.
.subckt comparator INP INN CLKC EN COMPP COMPN VDD VSS
+ params: offset=16.5m hysteresis=0

* Threshold
* Move the threshold half the hysteresis away from the held decision, so that the comparator trips at
* offset + hysteresis / 2 after a low decision and at offset - hysteresis / 2 after a high one.
Bthreshold THRESHOLD VSS V = offset + (v(HELD, VSS) > 0.5 * v(VDD, VSS) ? -0.5 : 0.5) * hysteresis

* Master, tracking the comparison while CLKC is low
* Switch the conductance between 1 mS and 1 pS, which tracks in 10 ps and holds for far longer than a bench.
Bmaster VSS MASTER I = (v(CLKC, VSS) < 0.5 * v(VDD, VSS) ? 1e-3 : 1e-12) *
+ ((v(INP, INN) > v(THRESHOLD, VSS) ? v(VDD, VSS) : 0) - v(MASTER, VSS))
Cmaster MASTER VSS 10f

* Slave, taking the master's decision while CLKC is high
Bslave VSS HELD I = (v(CLKC, VSS) > 0.5 * v(VDD, VSS) ? 1e-3 : 1e-12) * (v(MASTER, VSS) - v(HELD, VSS))
Cslave HELD VSS 10f

* Outputs
Bcompp COMPP VSS V = v(HELD, VSS)
Bcompn COMPN VSS V = v(VDD, VSS) - v(HELD, VSS)
.ends
