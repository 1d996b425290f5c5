* Ideal switch stand-in of boot_switch with a planted positive charge
* Deliberate test input, no model of the cell. Its switch conducts CLK / VDD / 1 kOhm, its gate G stands above A
* by 0.5 V * CLK / VDD filtered over 100 ps, and at turn-off it puts 1.5 fC + 0.6 fC/V * (A - 0.55 V) onto B.
* tests/test_boot_switch_benches.py holds the hand values.
.subckt boot_switch CLK A B VDD VSS
+ params: resistance=1k leakage=1e-12 drive=0.5 fall=100p charge=1.5f slope=0.6f

* Switch
* Scale its conductance with CLK, from zero at VSS to 1 / resistance at VDD. B then comes within 10 % of its
* step resistance * load * ln 10 after CLK crosses VDD / 2, as with an ideal switch that closes there.
* Leave the conductance leakage across it while off, so that B has a path at the operating point.
BSWITCH A B I = v(A, B) * (v(CLK, VSS) / (v(VDD, VSS) * {resistance}) + {leakage})

* Gate drive
EHALF HALF VSS VDD VSS 0.5
BTARGET TARGET VSS V = {drive} * v(CLK, VSS) / v(VDD, VSS)
RDRIVE TARGET DRIVE 100k
CDRIVE DRIVE VSS {fall / 100k}
BG G VSS V = v(A, VSS) + v(DRIVE, VSS)

* Planted charge
* Hold the charge on 1 fF while CLK is above VDD / 2, and empty it through VSENSE once CLK is below VDD / 20,
* when the switch is open. FCHARGE copies that current into B, so B receives the whole charge whatever the
* time step.
ELOW LOW VSS VDD VSS 0.05
BLEVEL LEVEL VSS V = ({charge} + {slope} * (v(A, VSS) - 0.55)) / 1f
SFILL LEVEL STORE CLK HALF gate
CSTORE STORE VSS 1f
SEMPTY STORE SENSE LOW CLK gate
VSENSE SENSE VSS 0
FCHARGE VSS B VSENSE 1
.model gate sw vt=0 vh=0 ron=10k roff=1e15

* Inner nets of the cell
* Put every other inner net on A or on a clock, where no pair of them stands more than VDD apart.
ETOP TOP VSS G VSS 1
EBOT BOT VSS A VSS 1
EY Y VSS A VSS 1
EGL GL VSS A VSS 1
EZ Z VSS A VSS 1
BCLKB CLKB VSS V = v(VDD, CLK)
ECLKD CLKD VSS CLK VSS 1
.ends
