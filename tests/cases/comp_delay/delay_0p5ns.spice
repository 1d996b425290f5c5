* Ideal comparator stand-in with a decision delay of 0.5 ns
* Deliberate test input, no model of the cell. It takes the sign of INP - INN where CLKC rises through VDD / 2, and
* both outputs cross VDD / 2 toward the new decision delay later, within about 1 ps.
* tests/test_comp_delay_noise.py expects comp_delay to report 0.5 ns and pass the decision_time row.
.subckt comparator INP INN CLKC EN COMPP COMPN VDD VSS
+ params: delay=0.5n

* Clock level
* Give each switch below a conductance that turns on within about 1 ps of CLKC crossing VDD / 2.
BHIGH HIGH VSS V = 0.5 * (1 + tanh((v(CLKC, VSS) - v(VDD, VSS) / 2) / 5m))

* Sign of the input
BSIGN SIGN VSS V = v(VDD, VSS) * 0.5 * (1 + tanh(v(INP, INN) / 1u))

* Master, which follows the sign while CLKC is low
BMASTER SIGN MASTER I = v(SIGN, MASTER) * 1m * (1 - v(HIGH, VSS))
CMASTER MASTER VSS 1f
EMASTER MASTER_COPY VSS MASTER VSS 1

* Slave, which takes the master's level while CLKC is high and holds it while CLKC is low
BSLAVE MASTER_COPY SLAVE I = v(MASTER_COPY, SLAVE) * 1m * v(HIGH, VSS)
CSLAVE SLAVE VSS 1f
ESLAVE SLAVE_COPY VSS SLAVE VSS 1

* Delay
* Delay the slave's level in a matched line, so that the edge keeps its shape.
TDELAY SLAVE_COPY VSS DELAYED VSS Z0=50 TD={delay}
RDELAY DELAYED VSS 50

* Outputs
ECOMPP COMPP VSS DELAYED VSS 1
BCOMPN COMPN VSS V = v(VDD, VSS) - v(DELAYED, VSS)
.ends
