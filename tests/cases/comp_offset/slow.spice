* Planted stand-in of comparator, offset +2 mV, undecided within 1.5 mV of it
* Deliberate test input, and no model of the cell. It decides the sign of V(INP) - V(INN) - 2 mV at each
* rising edge of CLKC, and leaves both outputs low for a difference within 1.5 mV of 2 mV, a span of
* undecided probes three times the bench's band. tests/test_comp_offset.py expects a void run.
.subckt comparator INP INN CLKC EN COMPP COMPN VDD VSS
+ params: offset=2m window=1.5m

* Decision
* Code the decision as the level of the comparison, VDD for high, VSS for low and half VDD for a
* difference within window of the offset, which the outputs show as both low.
Bdecision DECISION VSS V = abs(v(INP, INN) - offset) < window ? 0.5 * v(VDD, VSS) :
+ (v(INP, INN) > offset ? v(VDD, VSS) : 0)

* Master, tracking the decision while CLKC is low
* Switch the conductance between 1 mS and 1 pS, which tracks in 10 ps and holds for far longer than a bench.
Bmaster VSS MASTER I = (v(CLKC, VSS) < 0.5 * v(VDD, VSS) ? 1e-3 : 1e-12) * (v(DECISION, VSS) - v(MASTER, VSS))
Cmaster MASTER VSS 10f

* Slave, taking the master's decision while CLKC is high
Bslave VSS HELD I = (v(CLKC, VSS) > 0.5 * v(VDD, VSS) ? 1e-3 : 1e-12) * (v(MASTER, VSS) - v(HELD, VSS))
Cslave HELD VSS 10f

* Outputs
Bcompp COMPP VSS V = v(HELD, VSS) > 0.75 * v(VDD, VSS) ? v(VDD, VSS) : 0
Bcompn COMPN VSS V = v(HELD, VSS) < 0.25 * v(VDD, VSS) ? v(VDD, VSS) : 0
.ends
