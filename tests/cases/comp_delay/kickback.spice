* Ideal comparator stand-in with a planted kickback of 50 aF
* Deliberate test input, no model of the cell. It decides as delay_0p5ns.spice does, and couples COMPP into INP
* by 50 aF. COMPP holds its level through the reset, so the charge that a flip of the SR latch puts on INP stays.
* tests/test_comp_delay_noise.py expects comp_delay to report 50 aF * VDD / (350 fF + 50 aF) and fail the
* kickback row.
.subckt comparator INP INN CLKC EN COMPP COMPN VDD VSS
+ params: delay=0.5n kick=50a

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

* Planted kickback
CKICK COMPP INP {kick}
.ends
