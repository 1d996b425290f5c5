* Ideal comparator stand-in with a planted first stage
* Deliberate test input, no model of the cell. It decides as delay_0p5ns.spice does, and drives the inner nets DP,
* DN and TAIL that comp_noise reads. The drains' common mode ramps from VSS at slope once CLKC crosses VDD / 2, and
* DN - DP is gain * (INP - INN) * sin(pi / 2 * common mode / peak), which peaks at the level peak. TAIL stands
* at tail.
* tests/test_comp_delay_noise.py expects comp_noise to read gain, peak, slope and tail back and to estimate the
* noise from them and the replica's figures. INP carries input to VSS, which comp_noise must read as its input
* capacitance.
.subckt comparator INP INN CLKC EN COMPP COMPN VDD VSS
+ params: delay=0.5n slope=3e9 gain=4 peak=0.3 tail=0.975 input=50f

* Input capacitance
CINPUT INP VSS {input}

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

* Drains' common mode
* Charge 1 fF at slope while CLKC is high, and empty it within about 1 ps while CLKC is low. The ramp runs on
* past VDD while CLKC is high, so that LEVEL stops at VDD.
BCHARGE VSS RAMP I = {slope} * 1f * v(HIGH, VSS)
BEMPTY RAMP VSS I = v(RAMP, VSS) * 1m * (1 - v(HIGH, VSS))
CRAMP RAMP VSS 1f
BLEVEL LEVEL VSS V = min(v(RAMP, VSS), v(VDD, VSS))

* Drains
* Shape the gain as a half sine over twice the peak level, smooth at its top, so that the bench's 5 ps grid
* reads the peak to better than 0.1 %.
BSHAPE SHAPE VSS V = v(LEVEL, VSS) < 2 * {peak} ? sin(pi / 2 * v(LEVEL, VSS) / {peak}) : 0
BDP DP VSS V = v(LEVEL, VSS) - {gain} * v(INP, INN) * v(SHAPE, VSS) / 2
BDN DN VSS V = v(LEVEL, VSS) + {gain} * v(INP, INN) * v(SHAPE, VSS) / 2

* Tail
VTAIL TAIL VSS {tail}
.ends
