* Planted stand-in of comparator, 1 mV of hysteresis about 0.7 mV
* Deliberate test input with planted hysteresis, and no model of the cell. After a low decision it
* trips at 1.2 mV, after a high one at 0.2 mV, 0.5 mV either side of a centre of 0.7 mV.
* tests/test_comp_offset.py holds the centre and the hysteresis that the bench must report.
.subckt comparator INP INN CLKC EN COMPP COMPN VDD VSS
+ params: offset=0.7m hysteresis=1m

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
