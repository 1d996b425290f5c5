* Comparator stand-in with a decision delay of 0.5 ns, an offset of +2.87 mV and a dead band of 0.05 mV
* Deliberate test input, no model of the cell. It takes the sign of INP - INN where CLKC rises through VDD / 2, and
* both outputs cross VDD / 2 toward the new decision delay later, within about 1 ps. Within 0.05 mV of the offset
* both outputs go to VSS, which the bench reads as a missing decision.
* tests/test_comp_delay_noise.py expects comp_delay to stop narrowing once 0.02 mV of neither sign is decided, and
* to time 0.2 mV about that last probe, within 0.05 mV of the offset.
.subckt comparator INP INN CLKC EN COMPP COMPN VDD VSS
+ params: delay=0.5n offset=2.87m band=0.05m

* Clock level
* Give each switch below a conductance that turns on within about 1 ps of CLKC crossing VDD / 2.
BHIGH HIGH VSS V = 0.5 * (1 + tanh((v(CLKC, VSS) - v(VDD, VSS) / 2) / 5m))

* Sign of the input, and a flag at VDD inside the band
BSIGN SIGN VSS V = v(VDD, VSS) * 0.5 * (1 + tanh((v(INP, INN) - offset) / 1u))
BFLAG FLAG VSS V = v(VDD, VSS) * 0.5 * (tanh((v(INP, INN) - offset + band) / 1u) - tanh((v(INP, INN) - offset - band) / 1u))

* Master, which follows the sign while CLKC is low
BMASTER SIGN MASTER I = v(SIGN, MASTER) * 1m * (1 - v(HIGH, VSS))
CMASTER MASTER VSS 1f
EMASTER MASTER_COPY VSS MASTER VSS 1

* Slave, which takes the master's level while CLKC is high and holds it while CLKC is low
BSLAVE MASTER_COPY SLAVE I = v(MASTER_COPY, SLAVE) * 1m * v(HIGH, VSS)
CSLAVE SLAVE VSS 1f
ESLAVE SLAVE_COPY VSS SLAVE VSS 1

* Flag through a master and a slave of its own
BFLAG_MASTER FLAG FLAG_MASTER I = v(FLAG, FLAG_MASTER) * 1m * (1 - v(HIGH, VSS))
CFLAG_MASTER FLAG_MASTER VSS 1f
EFLAG_MASTER FLAG_MASTER_COPY VSS FLAG_MASTER VSS 1
BFLAG_SLAVE FLAG_MASTER_COPY FLAG_SLAVE I = v(FLAG_MASTER_COPY, FLAG_SLAVE) * 1m * v(HIGH, VSS)
CFLAG_SLAVE FLAG_SLAVE VSS 1f
EFLAG_SLAVE FLAG_SLAVE_COPY VSS FLAG_SLAVE VSS 1

* Delay
* Delay the slave's level in a matched line, so that the edge keeps its shape.
TDELAY SLAVE_COPY VSS DELAYED VSS Z0=50 TD={delay}
RDELAY DELAYED VSS 50
TFLAG FLAG_SLAVE_COPY VSS FLAG_DELAYED VSS Z0=50 TD={delay}
RFLAG FLAG_DELAYED VSS 50

* Outputs, both at VSS while the flag is up
BCOMPP COMPP VSS V = v(DELAYED, VSS) * (1 - v(FLAG_DELAYED, VSS) / v(VDD, VSS))
BCOMPN COMPN VSS V = (v(VDD, VSS) - v(DELAYED, VSS)) * (1 - v(FLAG_DELAYED, VSS) / v(VDD, VSS))
.ends
