* SA logic of the digital amplifier
*
* An 8-bit successive-approximation register of XSPICE digital primitives, for every bench and study that
* drives the correction C-DAC. It is a bench part, never a cell of the block.
*
* Operation
* While PH1 is high the register is held at mid-scale (D7 high, D6 to D0 low) and the pointer at bit 7.
* At each falling edge of CLKC the bit under test keeps its value if COMPN alone is high, which says that the
* virtual ground, and so the output, is below its target, and clears otherwise. The next bit is set at the
* same edge, and the pointer moves down. After the eighth falling edge the pointer is empty and the code
* holds until the next PH1. TOGGLE high inverts D0 at the output, for the bench's LSB measurement.
*
* Sense
* A rising code raises VOUTP - VOUTN, and the comparator's COMPP is high when its INP (VXP) is above its
* INN (VXN).
*
* Delays
* Every primitive and bridge would default to 1 ns, which fills the 1.0 ns DA step. Each is set to what real
* logic takes, as below. From the falling edge of CLKC to the start of a D line's edge it takes 10 + 40 + 50 ps,
* 100 ps, and 40 ps more on D0, whose output passes the toggle's gate.
*
* | part | delay |
* |---|---|
* | adc_bridge, analog to digital | 10 ps |
* | inverter | 40 ps |
* | and, or, xor gate | 40 ps |
* | flip-flop, clock or set or reset to output, 30 ps and 20 ps for the edge | 50 ps |
* | dac_bridge, digital to analog, edge from 0 to 100 % | 50 ps |
*
* Levels
* Inputs read low below 0.4 VDD and high above 0.6 VDD. Outputs swing from VSS to {vdd}, the bench's supply.

* Models
.model sa_in adc_bridge(in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=10p fall_delay=10p)
.model sa_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)
.model sa_inverter d_inverter(rise_delay=40p fall_delay=40p)
.model sa_and d_and(rise_delay=40p fall_delay=40p)
.model sa_or d_or(rise_delay=40p fall_delay=40p)
.model sa_xor d_xor(rise_delay=40p fall_delay=40p)
.model sa_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=20p fall_delay=20p ic=0)

* One bit below bit 7
* Next value: the decision while under test, one while the bit above is under test, else the held value.
.subckt sa_bit test above keep bit clock_bar reset
atest_bar test test_bar sa_inverter
aabove_bar above above_bar sa_inverter
achosen [test keep] chosen sa_and
aheld [test_bar above_bar bit] held sa_and
anext [chosen above held] next sa_or
abit next clock_bar null reset bit null sa_flop
.ends sa_bit

.subckt sa_logic COMPP COMPN CLKC PH1 TOGGLE D7 D6 D5 D4 D3 D2 D1 D0

* Bridges in
* The digital nets take names of their own, because a subcircuit's node names ignore case.
ain [COMPP COMPN CLKC PH1 TOGGLE] [comp_high comp_low clock reset toggle_on] sa_in

* Falling edge of CLKC
* The flip-flops take the rising edge of the inverted clock.
aclock clock clock_bar sa_inverter

* Decision
* Keep the bit under test when COMPN alone is high. An undecided comparator, both outputs on one side,
* clears it.
acomp_bar comp_high comp_high_bar sa_inverter
akeep [comp_low comp_high_bar] keep sa_and

* Pointer
* A one-hot shift register with bit 7 under test after reset. Each falling edge moves it down one bit, and the
* top takes in the reset level, which is low outside PH1.
apointer7 reset clock_bar reset null test7 null sa_flop
apointer6 test7 clock_bar null reset test6 null sa_flop
apointer5 test6 clock_bar null reset test5 null sa_flop
apointer4 test5 clock_bar null reset test4 null sa_flop
apointer3 test4 clock_bar null reset test3 null sa_flop
apointer2 test3 clock_bar null reset test2 null sa_flop
apointer1 test2 clock_bar null reset test1 null sa_flop
apointer0 test1 clock_bar null reset test0 null sa_flop

* Bit 7
* Next value: the decision while under test, else the held value. Reset sets it.
atest7_bar test7 test7_bar sa_inverter
achosen7 [test7 keep] chosen7 sa_and
aheld7 [test7_bar bit7] held7 sa_and
anext7 [chosen7 held7] next7 sa_or
abit7 next7 clock_bar reset null bit7 null sa_flop

* Bits 6 to 0
xbit6 test6 test7 keep bit6 clock_bar reset sa_bit
xbit5 test5 test6 keep bit5 clock_bar reset sa_bit
xbit4 test4 test5 keep bit4 clock_bar reset sa_bit
xbit3 test3 test4 keep bit3 clock_bar reset sa_bit
xbit2 test2 test3 keep bit2 clock_bar reset sa_bit
xbit1 test1 test2 keep bit1 clock_bar reset sa_bit
xbit0 test0 test1 keep bit0 clock_bar reset sa_bit

* LSB toggle
atoggle [bit0 toggle_on] code0 sa_xor

* Bridges out
aout [bit7 bit6 bit5 bit4 bit3 bit2 bit1 code0] [D7 D6 D5 D4 D3 D2 D1 D0] sa_out

.ends sa_logic
