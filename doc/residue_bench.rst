residue: the residue bench and the SA logic
===========================================

The bench ``benches/residue.sch`` runs the residue amplifier through six conversions with the digital-amplifier correction, then toggles the least significant correction bit once, and prints the figures of the residue rows. It drives every port of ``residue_amp`` from ideal sources and takes its correction code from the SA logic ``benches/sa_logic.spice``. The top cell is not drawn yet, so the bench is proven here on a behavioural stand-in, ``tests/cases/residue/residue_amp.spice``. When the cell is drawn, signoff runs the same deck on it unchanged.

How a run goes
--------------

Each conversion takes 50 ns, with the phases of the architecture's timing table. Each edge takes 50 ps from its time.

.. list-table::
   :header-rows: 1

   * - phase
     - high in each 50 ns
     - purpose
   * - PH1E
     - 0 to 16.5 ns
     - virtual ground to VCMI
   * - PH1
     - 0 to 17 ns
     - inputs sampled, outputs and C-DAC top nodes reset, code held at 128
   * - PH2
     - 17.5 to 49.5 ns
     - feedback unit across the op-amp, sampling units on the references
   * - PHOP
     - 17.5 to 31 ns
     - op-amp drives the MDAC output
   * - CLAMP
     - 0 to 17 ns and 31.5 to 50 ns
     - op-amp outputs held at VCMO
   * - CLKC
     - 1.0 ns from 32.5, 34.5, ... 46.5 ns
     - the eight comparator decisions

The run holds six conversions. The ideal sub-ADC of the bench sets UP0, UP1 and UP2 above 0.05, 0.15 and 0.25 V of VINP - VINN, and DN0, DN1 and DN2 below the negative values, which gives the reference code k. VREFP - VREFN is 0.4 V, and both the input and the references have their common mode at VDD / 2.

.. list-table::
   :header-rows: 1

   * - conversion
     - VINP - VINN (V)
     - k
     - residue 4 Vin - 0.4 k (V)
   * - 1
     - 0.39
     - +3
     - 0.36
   * - 2
     - -0.02
     - 0
     - -0.08
   * - 3
     - -0.395
     - -3
     - -0.38
   * - 4
     - 0.12
     - +1
     - 0.08
   * - 5
     - -0.21
     - -2
     - -0.04
   * - 6
     - 0.30
     - +3
     - 0

Until 50 ps into the run, PH1E and PH1 stand high and CLAMP low. The operating point then finds every node of the drawn cell on a switch and every constant-VGS switch with its boost capacitor charged, and each phase goes on as its repeating waveform. After the sixth read, at 299 ns, the phases stop with PH2 and CLAMP high. TOGGLE rises at 308 ns and inverts D0, and the transient ends at 319 ns. Each output carries a 150 fF next-stage load. The transient steps by at most 500 ps.

Figures
-------

The bench reads the virtual ground Vx = VXP - VXN and the op-amp outputs OAP and OAN on the cell's inner nets, so the top cell must carry these four net names. Every other figure comes from its ports.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - lsb_v
     - step of Vx per code in the LSB toggle, signed so that a rising code gives a positive step
   * - lsb_out_v
     - step of VOUTP - VOUTN per code in the same toggle
   * - spread_lsb
     - the largest less the smallest final Vx of the six conversions at their read time (49 ns), divided by lsb_v
   * - within_lsb
     - 1 when spread_lsb is at most 2, so that each conversion lies within one LSB of the run's midpoint, else 0
   * - charge_balance_lsb
     - each conversion's output error, VOUTP - VOUTN at the read time less 4 Vin - k (VREFP - VREFN), taken about the midpoint of the largest and smallest error, largest distance divided by lsb_out_v
   * - code_excursion_lsb
     - the largest distance of a final code from 128
   * - step_settling_lsb
     - the largest distance of Vx at the rising edge of CLKC after each of the first seven steps from the value that the code of that moment settles to, in LSB
   * - opamp_excursion_v
     - the largest distance of OAP or OAN from VCMO while CLAMP holds them, in the last nanosecond of PH1 and from the first comparator clock to the end of PH2
   * - supply_current_a
     - the average current that the VDD source delivers from 0 to 300 ns, over the six conversions, as a positive number

A toggle that moves the code by other than one, or whose step at Vx or at the output lies outside 0.5 to 2 times its design value (0.2 mV and 1.25 mV), or steps the wrong way, voids the run. So does a Vx that has not settled on either side of the toggle. The bench then prints an error line and no figure.

The project row step_settling in ``signoff/residue_amp.design.toml`` limits one of these figures.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - cell
   * - step_settling
     - residue.step_settling_lsb
     - at most 0.25 LSB
     - residue_amp

The value that a code settles to is the read value moved by the code difference times lsb_v. The C-DAC's weight errors therefore count in step_settling_lsb along with the settling.

The clamp closes 0.5 ns after PHOP opens, and until then the op-amp outputs still hold the residue by design. opamp_excursion_v therefore leaves out the 1.5 ns from PHOP's fall to the first comparator clock, which the timing gives to the clamp's transition. It also leaves out PH1 before its last nanosecond, where each new input kicks the virtual ground and a clamp of finite strength lets the op-amp follow. The last nanosecond shows whether the next amplification starts from VCMO, and the DA steps show the movement of design review R12.

The bench's IREF source runs from the VDD node into the cell, so supply_current_a includes its 10 uA, as the op-amp's supply current in ``ota_ac`` does. The SA logic and the other sources of the bench draw nothing from VDD.

The bench also prints, for each conversion N, vin_v_N, reference_code_N, code_N, vx_v_N, vout_v_N and output_error_v_N.

LSB toggle
----------

The toggle reaches Vx through the same slow mode as the DA steps (design review T1). A step at the output reaches Vx at once through the feedback unit, while each sampling unit's bottom plate is still held only by its own parasitic, so Vx first takes 1.79 times its settled step on the stand-in's sizes. Vx then relaxes as the reference switches recharge the plates, with a time constant of R (Cb + Cu Cx / (3 Cu + Cx)). Here R is the reference switch, Cb the 10 fF bottom-plate parasitic, Cu the 60.5 fF unit and Cx the rest of the virtual ground, 158 fF on the stand-in. That is 38 fF times R, or 0.47 ns at 12.4 kOhm, so 0.79 LSB of the toggle settles with that time constant.

The bench therefore reads each side of the toggle about 10 ns after the D lines move. The last DA step moves them near 297.7 ns and the toggle near 308.1 ns. It reads Vx three times on each side, 2 ns apart, and the output twice.

.. list-table::
   :header-rows: 1

   * - read
     - time
     - after the D lines move
   * - before the toggle, Vx
     - 303.9 ns
     - 6.2 ns
   * - before the toggle, Vx and output
     - 305.9 ns
     - 8.2 ns
   * - before the toggle, Vx, output and code
     - 307.9 ns
     - 10.2 ns
   * - after the toggle, Vx
     - 314 ns
     - 5.9 ns
   * - after the toggle, Vx and output
     - 316 ns
     - 7.9 ns
   * - after the toggle, Vx, output and code
     - 318 ns
     - 9.9 ns

A slow mode bends the wave, so that the two 2 ns steps of Vx on one side differ. The run is void when they differ by more than 0.01 of the design LSB (2 uV) on either side. At 12.4 kOhm the reads come 13 to 21 time constants after the step and leave less than 1e-5 LSB. A steady drift does not bend the wave. In some mismatch samples the drawn cell's Vx and outputs drift by up to a few uV per ns after the DA steps, from leakage that the toggle does not cause, and over the 10.1 ns between the reads that is up to a tenth of an LSB. The bench takes the mean slope of the last 2 ns step on each side as the drift and removes it from both steps before it divides by the code step.

The code is a whole number at every time point, but a read between two time points can miss it by a rounding error, which made a step of one read as not one in some mismatch samples. The bench rounds each code read and voids the run when a read lies more than 0.01 from a whole number, which would mean a D line moving at the read.

``python3 -m pytest -q tests/test_residue_bench.py -k drift`` leaks 0.55 nA into each side of the stand-in's Vx from 299 ns on, 1.5 uV per ns on each side. The raw step reads 0.2546 mV against 0.2206 mV by hand, and lsb_v 0.2215 mV.

SA logic
--------

``benches/sa_logic.spice`` is an 8-bit successive-approximation register of XSPICE digital primitives, with adc_bridge at its inputs and dac_bridge at its outputs. The bench draws it through the symbol ``benches/sa_logic.sym``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - COMPP, COMPN
     - in
     - comparator decision. The bit under test is kept when COMPN alone is high, which says that the output is below its target.
   * - CLKC
     - in
     - one decision at each falling edge, from D7 down to D0
   * - PH1
     - in
     - holds the code at 128 while high
   * - TOGGLE
     - in
     - inverts D0 while high
   * - D7 to D0
     - out
     - correction code, 0 or VDD

Every XSPICE primitive and bridge defaults to a delay of 1 ns, which would fill the DA step. The file sets each delay to what real logic takes.

.. list-table::
   :header-rows: 1

   * - part
     - delay
   * - adc_bridge
     - 10 ps
   * - inverter, and, or, xor gates
     - 40 ps
   * - flip-flop, clock to output
     - 30 ps and 20 ps for its edge
   * - dac_bridge edge
     - 50 ps

From the 50 % point of CLKC's fall to the 50 % point of a D line, this gives 130 ps by hand, and 135 ps in ``tests/test_sa_logic.py``. D0 takes 40 ps more for the toggle's gate. The same test runs the search on an ideal comparator for six targets and checks that every model sets its delays.

Stand-in
--------

The stand-in ``tests/cases/residue/residue_amp.spice`` has the ports of ``residue_amp`` and the architecture's sizes. Each side has four MDAC units of 60.5 fF, each with its own input switch, 110 fF of op-amp, comparator and wiring capacitance on the virtual ground (a beta of 0.172), and a C-DAC of 256 units of 4.1 fF and a termination unit behind a 47.1 fF attenuation capacitor. Each of the three sampling units has a bottom-plate parasitic of 10 fF to VSS, so that during the DA steps its plate is held only through its reference switch, as in the model of design review T1. Switches are smooth conductances, of 10 Ohm where no parameter sets them. The op-amp has one pole, and its pole node and outputs are held at VCMO while CLAMP is high. The comparator samples Vx at each rising edge of CLKC against a trip point and holds its decision. It is a test input and never part of a signed-off cell.

The stand-in's sources are behavioural and draw no current from VDD, so supply_current_a reads the bench's IREF alone there. The figure is checked on the drawn cell.

.. list-table::
   :header-rows: 1

   * - parameter
     - nominal
     - meaning
   * - gain, gbw
     - 100, 290 MHz
     - op-amp gain and gain-bandwidth product
   * - ron_feedback
     - 50 Ohm
     - PH2 feedback switch
   * - ron_reference
     - 10 Ohm
     - each PH2 reference switch, from VREFP, VREFN or VCMO to a sampling unit's bottom plate
   * - tau_input
     - 0.5 ns
     - time constant of each unit with its input switch, the bottom-plate parasitic included
   * - offset1 to offset6
     - 0
     - comparator trip point in each conversion
   * - shift1 to shift6
     - 0
     - step of Vx placed after the last SA step of each conversion
   * - error1 to error6
     - 0
     - error added to VOUTP - VOUTN at the ports in each conversion
   * - lsb_sign
     - 1
     - -1 drives the bit-0 units the wrong way

Results on the stand-in
-----------------------

All figures come from ``python3 -m pytest -q -s tests/test_residue_bench.py`` at 1.08 V.

.. list-table::
   :header-rows: 1

   * - case
     - result
     - check
   * - nominal
     - within_lsb 1, spread_lsb 0.963, charge_balance_lsb 0.481
     - charge_balance_lsb is half of spread_lsb within 5 %, because each output error is its final Vx divided by beta; on the Vx LSB it would read 2.80 and fail the row (design review R14)
   * - nominal, LSB
     - lsb_v 0.2215 mV, lsb_out_v 1.2885 mV
     - 0.2206 mV and 1.2837 mV from the capacitor ratios by hand, within 5 %
   * - nominal, conversion 1
     - VOUTP - VOUTN 0.35981 V
     - 4 x 0.39 - 3 x 0.4 = 0.36 V, within one output LSB
   * - nominal, op-amp outputs
     - opamp_excursion_v 6.2 uV
     - a clamp and a pole hold of 20 kOhm give 168.5 mV
   * - final Vx placed for a spread of 1.9 and 2.1 LSB, largest first and smallest first
     - spread_lsb 1.9000 and 2.1000 in both orders, within_lsb 1 and 0
     - placement within 0.01 LSB
   * - one output placed 0.9 and 1.1 output LSB from the midpoint, first and last
     - charge_balance_lsb 0.9000 and 1.1000 in both places
     - passes and fails the row residue_charge_balance (at most 1)
   * - input 1 % short of its step when PH1E opens (design review S1)
     - within_lsb 1, charge_balance_lsb 14.35
     - the virtual ground misses the error and the output shows it
   * - feedback switch 50 Ohm and 12.4 kOhm (design review R10)
     - step_settling_lsb 0.013 and 12.588
     - pass and fail the row step_settling
   * - reference switches 1 kOhm and 12.4 kOhm (design review T1)
     - step_settling_lsb 0.018 and 9.230
     - pass and fail the row step_settling
   * - reference switches 12.4 kOhm, LSB
     - lsb_v 0.2215 mV, lsb_out_v 1.2885 mV
     - the hand values within 5 %
   * - reads on one side of the toggle moved to 0.2 and 0.4 ns after the D lines move, reference switches 12.4 kOhm
     - Vx moves by 42.5 uV before and 43.4 uV after the toggle, run void
     - no figure printed
   * - the same reads, reference switches 10 Ohm
     - lsb_v 0.2215 mV and 0.2214 mV, lsb_out_v 1.2885 mV
     - the hand values within 5 %, so the check voids only an unsettled Vx
   * - nominal, supply current
     - supply_current_a 10.0000 uA
     - IREF's 10 uA within 0.1 %
   * - bit-0 units driven the wrong way
     - steps of -0.2215 mV and -1.2885 mV, run void
     - no figure printed
   * - design LSB set so that the measured step is 0.48 and 2.05 times it, at Vx and at the output
     - run void in each of the four cases
     - at 1.95 times the run passes
   * - stand-in without COMPP, garbled figure line, missing figure
     - each fails with a message that names it
     -

The nominal spread of 0.96 LSB is where the six residues happen to leave their final Vx in the last LSB, from -0.003 to -0.216 mV. A behavioural probe of the architecture with other conversions gave 0.60 LSB and a charge_balance_lsb of 0.30, which is also half its spread.

.. figure:: pictures/residue_conversion.png

   Vx in LSB and the correction code over the DA steps of the first conversion on the nominal stand-in. The first step moves Vx from -18 LSB to +46 LSB, and the search ends on code 146 with Vx in the last LSB below the trip point. Drawn by ``python3 doc/scripts/residue_conversion.py build/doc/residue doc/pictures/residue_conversion.png`` at commit de53549.

Run time
--------

One run of the bench on the stand-in takes 2.0 s on one core (the nominal case of the test above), of which about 1.3 s is the evaluation of the stand-in's behavioural sources. The top cell sets the bench's time in the specification. Its schematic takes 170 s a run, against a budget of 40 s a run (``doc/residue_amp.rst``).

What is not run yet
-------------------

The top cell ``residue_amp`` has a schematic but no layout yet, so its rows residue_error, residue_error_corners, residue_charge_balance and step_settling run on the schematic (``doc/residue_amp.rst``) and stay in ``signoff/pending`` for the layout. With the drawn cells' extracted netlists beneath that schematic, residue_error_corners and residue_charge_balance fail at fs and ss_cold.
