residue_amp: residue amplifier
==============================

``residue_amp`` is the residue amplifier of a 2.5-bit MDAC with the digital-amplifier correction of "A 0.7V 12b 160MS/s 12.8fJ/conv-step Pipelined-SAR ADC in 28nm CMOS with Digital Amplifier Technique" (ISSCC 2017, paper 28.7). A modest folded-cascode op-amp settles the residue for 13.5 ns, then the op-amp is disconnected, and a clocked comparator with eight SA steps on a correction C-DAC drives the virtual ground to zero. The SA logic is the XSPICE part of the benches. This datasheet covers the cell's schematic. Its layout follows, and until it exists the residue rows run on the schematic in the full form, ``signoff/residue_amp.toml``, which includes the top cell's file ``signoff/residue_amp.top.toml``. The short form that CI runs leaves the residue bench out (see Run time).

You find the schematic writer in ``blocks/residue_amp/schematic.py``, which holds every size of the top level and writes ``residue_amp.sch``. ``blocks/residue_amp/symbol.py`` writes the symbol, whose ports the residue bench uses. The two transmission-gate cells have their own writers, ``blocks/sampling_switch/schematic.py`` and ``blocks/reference_switch/schematic.py``.

The schematic meets the locked rows residue_error_corners and residue_charge_balance at all ten corners of the full form, and the stretch row da_range everywhere. With the drawn cells' extracted netlists beneath the schematic, residue_error_corners and residue_charge_balance fail at fs and ss_cold, because the correction LSB is smaller there. Over 40 mismatch samples at tt, ss_cold and ss_hot, every sample that ran keeps every conversion within one LSB, and one sample at each of ss_cold and ss_hot stopped in ngspice, so the row residue_error reads as met at tt and not measured at those two corners (see Over mismatch). It misses the project row step_settling at four corners, 0.64 LSB at worst (ff_hot), where a drift from leakage and the op-amp's recovery from the clamp's closing reach the DA steps and where the figure itself multiplies the error of its own LSB measurement by up to 64 (see Known weaknesses). The block draws 460 to 600 uA, 493 uA at tt against a design target of 450 uA.

Circuit
-------

The MDAC is a flip-around stage of four 60.5 fF units on each side (``mdac_array``). Units 1 to 3 sample the input in PH1 and take a reference in PH2, and unit 4 samples the input and is then the feedback capacitor. The top plates are the virtual grounds VXP and VXN, held at VCMI by one nMOS each while PH1E is high, so that the sample is taken on the top plates when PH1E falls and the bottom plates follow half a nanosecond later.

The op-amp ``ota_fc`` has its inputs crossed (INP on VXN, INN on VXP), so that it inverts from the virtual ground to its outputs OAP and OAN, and its CMFB_OUT drives its own CMFB_IN. The PHOP switches join its outputs to the MDAC outputs VOUTP and VOUTN from 17.5 to 31 ns. The correction C-DAC ``cdac_da`` hangs on the MDAC outputs through its attenuation capacitors, and PH1 drives its RST, so that its own switches reset its top nodes to VCMO while its code is held at mid-scale. The comparator ``comparator`` reads VXP against VXN.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - function
   * - xmdac
     - mdac_array
     - four units a side, VXP and VXN on the top plates, BP1 to BP4 and BN1 to BN4 on the bottom plates
   * - xota
     - ota_fc
     - folded-cascode op-amp, outputs OAP and OAN
   * - xcdac
     - cdac_da
     - 8-bit correction C-DAC on VOUTP and VOUTN, D7 to D0 from the SA logic
   * - xcomp
     - comparator
     - DA comparator on VXP and VXN, enabled by EN
   * - xin, xreset
     - sampling_switch
     - the input switch of each unit (8), and the reset of each MDAC output to VCMO (2)
   * - xhigh, xlow
     - reference_switch
     - VREFP and VREFN to the bottom plate of each sampling unit (12)
   * - xmid
     - boot_switch
     - VCMO, the mid level, to the bottom plate of each sampling unit (6)
   * - xfeedback, xphop, xclamp
     - boot_switch
     - feedback unit to the MDAC output, op-amp output to the MDAC output, op-amp output to VCMO (2 each)

Switches
--------

Every switch is drawn from kit devices with its driver. The on-resistance comes from ``switch_ron`` for the two transmission-gate cells and from the datasheet of ``boot_switch`` (``doc/boot_switch.rst``) for the constant-VGS cell.

.. list-table::
   :header-rows: 1

   * - switch
     - device
     - control
     - largest on-resistance
     - requirement
   * - input to each unit's bottom plate
     - sampling_switch, 16 um nMOS and 32 um pMOS
     - PH1, PH1B
     - 8.02 kOhm at ss_cold, at mid-rail
     - at most 25 kOhm (row input_switch_ron)
   * - Vx to VCMI
     - nMOS, 2 um
     - PH1E
     - not measured by a bench
     - Vx stands at 0.3 V, where the nMOS has its full overdrive
   * - VREFP or VREFN to a sampling unit
     - reference_switch, 16 um nMOS and 32 um pMOS
     - HIGHk, HIGHBk or LOWk, LOWBk
     - 355 Ohm at ss_cold, 20 mV below VREFP
     - at most 2 kOhm (row reference_switch_ron)
   * - VCMO to a sampling unit
     - boot_switch
     - MIDk
     - 620 Ohm after extraction
     - at most 2 kOhm
   * - feedback unit to the MDAC output
     - boot_switch
     - PH2
     - 620 Ohm after extraction
     - at most 2 kOhm, judged by step_settling
   * - op-amp output to the MDAC output
     - boot_switch
     - PHOP
     - 620 Ohm after extraction
     - pole at least three times beta times GBW
   * - op-amp output to VCMO
     - boot_switch
     - CLAMP
     - 620 Ohm after extraction
     - gm R at most 0.1, judged by opamp_excursion_v (see Clamp)
   * - MDAC output to VCMO
     - sampling_switch
     - PH1, PH1B
     - 8.02 kOhm at ss_cold, at mid-rail
     - settles within PH1
   * - C-DAC top node to VCMO
     - inside cdac_da, 1 um nMOS and 2 um pMOS
     - RST = PH1
     - not measured by a bench
     - settles within PH1, 16 mV short at ss_cold (see Known weaknesses)

The figures of ``switch_ron`` at every corner of the full form are in the table below, from ``signoff sim signoff/residue_amp.toml switch_ron --schematic`` at commit c5d7b97. The bench forces a small current into B at 5 mV steps of A and reads the drop.

.. list-table::
   :header-rows: 1

   * - corner
     - sampling switch, largest (Ohm)
     - reference switch at VREFP (Ohm)
     - reference switch at VREFN (Ohm)
   * - tt
     - 645
     - 203
     - 199
   * - ss_hot
     - 712
     - 253
     - 244
   * - ss_cold
     - 8,020
     - 355
     - 338
   * - ff_cold
     - 431
     - 149
     - 159
   * - ff_hot
     - 190
     - 128
     - 136
   * - sf
     - 620
     - 169
     - 234
   * - fs
     - 675
     - 247
     - 168
   * - tt_1v2
     - 322
     - 162
     - 149
   * - ss_hot_1v2
     - 379
     - 203
     - 184
   * - ff_cold_1v2
     - 227
     - 121
     - 122

Both transmission gates are four times the gate of the architecture's probe. The reference switches hold the sampling units' bottom plates through every DA step (design review T1), so they would meet their 2 kOhm at the probe's size. They are larger for a second reason. When CLKC rises, the comparator's first-stage drains rise by nearly the supply and lift both virtual grounds through the input pair's gate-drain overlap. The bottom plates give way to that kick in proportion to their switches' resistance, and VREFP's gate is mostly pMOS while VREFN's is mostly nMOS. At fs and sf the two differ by about 40 %, so the common kick turns into a differential one of 1 to 3 LSB within 0.2 ns, before the latch has decided, and its sign follows the reference code. In runs of an earlier state of the schematic with the probe's size, the final Vx of the six conversions spread over 3.28 LSB at fs and 2.56 LSB at sf, and residue_error_corners failed at both. In the runs of this datasheet the spreads are 1.58 and 1.42 LSB.

The larger reference switches put more junction capacitance on each bottom plate, and the input switch must settle it in PH1E. With the sampling switch at twice the probe's size (16.0 kOhm at mid-rail at ss_cold), the input of the second conversion, near mid-rail, was 1 mV short at the output at ss_cold in an earlier run. At four times the size, each conversion's output error less its final Vx divided by the Vx-to-output ratio of the LSB toggle lies within 0.05 mV at every corner but ff_cold_1v2, where it reaches 0.12 mV, a tenth of an output LSB.

Reference selection and enable
------------------------------

The decode in the top level turns PH2 and the sub-ADC lines into the controls of the reference switches, and PH2 and PHOP into the comparator's enable. Each NAND gate gives the complement that the transmission gates need, and one inverter makes PH1B for all ten sampling switches.

.. list-table::
   :header-rows: 1

   * - control
     - logic
     - drives
   * - HIGHk, HIGHBk (k = 0, 1, 2)
     - PH2 and UPk
     - unit k + 1 to VREFP on side P and to VREFN on side N
   * - LOWk, LOWBk
     - PH2 and DNk
     - unit k + 1 to VREFN on side P and to VREFP on side N
   * - MIDk
     - PH2 and neither UPk nor DNk
     - unit k + 1 to VCMO on both sides
   * - EN
     - PH2 and not PHOP
     - the comparator's first-stage tail, on from 31 to 49.5 ns

The comparator must see CLKC low whenever EN is low, because with its tail off and CLKC running the latch fights its hold devices and the cell draws more than when enabled (``doc/comparator.rst``). The timing keeps CLKC low outside the DA steps.

Clamp
-----

Whenever PHOP is low, one boot_switch on each op-amp output holds it at VCMO. With the input device's gm of 1.21 mS and about 500 Ohm, gm R is about 0.6, not the 0.1 that the architecture's switch table asks for. The residue bench judges the clamp by opamp_excursion_v, the largest distance of OAP and OAN from VCMO in the last nanosecond of PH1 and over the DA steps. It reads 6.6 to 10.0 mV over the ten corners, and the outputs follow Vx with a time constant of about 50 ps, so the cascodes never leave saturation and the op-amp's coupling back into Vx is a fixed, fast load. Four clamps on each side at ss_cold brought opamp_excursion_v from 12.5 to 3.4 mV but left step_settling_lsb at 0.353 LSB against 0.337 LSB, so the clamp is not what limits the DA steps. That comparison ran on an earlier state of the cell, with the sampling switch at twice the probe's size, and the four clamps were a hand edit of one run's netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.08 V binding, 1.2 V nominal
   * - VINP, VINN
     - in
     - differential input, common mode VDD / 2
   * - VCMI, VCMO
     - in
     - virtual-ground common mode (0.3 V in the bench) and output common mode (VDD / 2)
   * - VREFP, VREFN
     - in
     - MDAC references, VDD / 2 plus and minus 0.2 V in the bench
   * - IREF
     - in
     - op-amp bias, 10 uA sunk from VDD
   * - PH1E, PH1, PH2, PHOP, CLAMP
     - in
     - phases, complements made inside
   * - UP2 to UP0, DN2 to DN0
     - in
     - MDAC reference select from the sub-ADC code
   * - CLKC
     - in
     - comparator clock
   * - D7 to D0
     - in
     - correction code from the SA logic, timed as in Timing
   * - COMPP, COMPN
     - out
     - comparator decision, COMPP high when VXP is above VXN
   * - VOUTP, VOUTN
     - out
     - residue

Timing
------

One conversion takes 50 ns. Each edge of the bench takes 50 ps.

.. list-table::
   :header-rows: 1

   * - phase
     - high in the period (ns)
     - purpose
   * - PH1E
     - 0 to 16.5
     - virtual grounds to VCMI
   * - PH1
     - 0 to 17
     - bottom plates to the input, MDAC outputs and C-DAC top nodes to VCMO
   * - PH2
     - 17.5 to 49.5
     - feedback unit on the MDAC output, sampling units on their references
   * - PHOP
     - 17.5 to 31
     - op-amp outputs on the MDAC outputs
   * - CLAMP
     - 0 to 17 and 31.5 to 50
     - op-amp outputs on VCMO
   * - EN (inside)
     - 31 to 49.5
     - comparator first stage on
   * - CLKC
     - 1.0 ns from 32.5, 34.5, ... 46.5
     - the eight DA decisions
   * - read
     - 49
     - residue and Vx

The residue rows are measured with each of D7 to D1 at VDD / 2 within 135 ps of the fall of CLKC and D0 within 40 ps more, with 50 ps edges, as the bench's SA logic drives them (``doc/residue_bench.rst``, SA logic). Slower code lines can break them, because they take time from every DA step.

Results on the schematic
------------------------

The figures come from ``signoff sim signoff/residue_amp.toml residue --schematic --corner C --samples 0`` at each corner, at commit 82dfe95. signoff puts every cell's own schematic beneath the top cell in these runs, not the drawn cells' extracted netlists, so the op-amp, the comparator and both capacitor arrays enter without their wiring. The bench and its figures are described in ``doc/residue_bench.rst``.

.. list-table::
   :header-rows: 1

   * - corner
     - within_lsb
     - spread_lsb
     - charge_balance_lsb
     - step_settling_lsb
     - opamp_excursion (mV)
     - code_excursion_lsb
     - lsb_v (mV)
     - lsb_out_v (mV)
     - supply current (uA)
   * - tt
     - 1
     - 0.64
     - 0.34
     - 0.11
     - 8.2
     - 19
     - 0.155
     - 1.159
     - 493
   * - ss_hot
     - 1
     - 0.57
     - 0.27
     - 0.21
     - 9.1
     - 40
     - 0.176
     - 1.230
     - 472
   * - ss_cold
     - 1
     - 0.81
     - 0.41
     - 0.19
     - 10.0
     - 15
     - 0.174
     - 1.238
     - 460
   * - ff_cold
     - 1
     - 0.84
     - 0.42
     - 0.27
     - 7.6
     - 14
     - 0.132
     - 1.077
     - 526
   * - ff_hot
     - 1
     - 0.37
     - 0.19
     - 0.64
     - 8.6
     - 45
     - 0.134
     - 1.074
     - 541
   * - sf
     - 1
     - 1.42
     - 0.70
     - 0.12
     - 8.5
     - 20
     - 0.152
     - 1.159
     - 498
   * - fs
     - 1
     - 1.59
     - 0.79
     - 0.18
     - 8.0
     - 19
     - 0.157
     - 1.160
     - 489
   * - tt_1v2
     - 1
     - 0.56
     - 0.27
     - 0.29
     - 6.8
     - 13
     - 0.170
     - 1.293
     - 555
   * - ss_hot_1v2
     - 1
     - 0.61
     - 0.32
     - 0.24
     - 7.4
     - 22
     - 0.194
     - 1.373
     - 527
   * - ff_cold_1v2
     - 1
     - 0.85
     - 0.35
     - 0.43
     - 6.6
     - 11
     - 0.146
     - 1.198
     - 600

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - on the schematic
   * - residue_error_corners
     - within_lsb
     - 1 at every corner
     - met at all ten corners
   * - residue_charge_balance
     - charge_balance_lsb
     - at most 1 LSB at every corner
     - met, 0.79 LSB at worst (fs)
   * - da_range (stretch)
     - code_excursion_lsb
     - at most 64 LSB
     - met, 45 LSB at worst (ff_hot)
   * - step_settling (project)
     - step_settling_lsb
     - at most 0.25 LSB
     - met at six corners, missed at ff_hot (0.64), ff_cold_1v2 (0.43), tt_1v2 (0.29) and ff_cold (0.27)

The correction LSB at the output is 1.07 to 1.37 mV, so the C-DAC's range of 128 LSB is plus or minus 137 mV at ff_hot and 148 mV at tt at the output. The largest final code lies 45 LSB from mid-scale. The LSB at Vx is 0.132 to 0.194 mV. Vx moves by 0.13 of the output's step, below the plan's beta of 0.154.

Over mismatch
~~~~~~~~~~~~~

``signoff sim signoff/residue_amp.toml residue --schematic --corner C --samples 40`` at commit 82dfe95 runs 40 fixed-seed mismatch samples at tt, ss_cold and ss_hot. The row residue_error asks that at least 38 of 40 samples keep every conversion within one LSB of the stage offset. Each cell gives the median and the largest value over the samples.

.. list-table::
   :header-rows: 1

   * - corner
     - within_lsb = 1
     - spread_lsb
     - charge_balance_lsb
     - step_settling_lsb
     - code_excursion_lsb
     - output error spread (mV)
     - supply current (uA)
   * - tt
     - 40 of 40
     - 0.96, 1.57
     - 0.57, 1.09
     - 0.41, 2.54
     - 31, 54
     - 1.33, 2.52
     - 467 to 523
   * - ss_cold
     - 39 of 39, sample 20 void
     - 1.31, 1.92
     - 0.65, 1.39
     - 0.48, 1.37
     - 26, 45
     - 1.62, 3.41
     - 432 to 495
   * - ss_hot
     - 39 of 39, sample 33 void
     - 0.84, 1.30
     - 0.45, 1.01
     - 0.35, 1.23
     - 49, 74
     - 1.12, 2.48
     - 449 to 497

Every measured sample keeps every conversion within one LSB, 118 of 118. At ss_cold sample 20 and at ss_hot sample 33 the transient stopped during a DA decision, on a time step that ngspice could not shrink further, so the row residue_error reads as not measured at those two corners. Run again by hand with 1 TOhm from every node to ground (``.option rshunt=1e12``), sample 20 gives within_lsb 1 and a spread of 1.16 LSB, and sample 33 within_lsb 1 and a spread of 0.73 LSB. The bench has carried that option since, and these two corners have not been run again with it. The widest spread is 1.92 LSB, at ss_cold, of the 2 LSB allowed. With mismatch the final code lies up to 74 LSB from mid-scale, at ss_hot, of the C-DAC's 128.

The rows residue_charge_balance and step_settling are judged without mismatch. With mismatch, charge_balance_lsb also carries the units' random mismatch, which the DA does not correct. The output error spread is the largest less the smallest of the six conversions' output errors, the spread of the output that the architecture asks to be reported apart from the rows. step_settling_lsb with mismatch carries each sample's C-DAC weight errors against bit 0, times the code difference.

Virtual-ground common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold Vx's common mode stands at 311.6 to 313.7 mV at the rising edges of CLKC in five of the six conversions and at 291.5 mV in the conversion with the reference code -3. The enable lifts it by 22 to 42 mV from the value that the op-amp phase leaves. While CLKC is high, the comparator's first-stage drains rise by nearly the supply and lift the common mode by about 85 mV more, to 399 mV at most, until the reset brings it back. These figures come from a copy of the ss_cold run at commit dc28148 that writes the waves (VXP + VXN) / 2. That commit differs from the runs above only in how the bench reads the LSB toggle.

comp_delay on the extracted comparator at ss_cold, with the bench's input common mode set to these levels, gives the table below (``signoff sim signoff/residue_amp_short.toml comp_delay --corner ss_cold --at vcmi=V`` at commit dc28148). At 0.3 V the same run gives 0.727 ns (``doc/comparator.rst``).

.. list-table::
   :header-rows: 1

   * - common mode (V)
     - decision_time (ns)
     - kickback (uV)
     - trip point (mV)
   * - 0.312
     - 0.746
     - 0.104
     - -1.00
   * - 0.2915
     - 0.732
     - 0.108
     - -1.05

Supply current
~~~~~~~~~~~~~~

supply_current_a is the average current from VDD over the six conversions, the bench's 10 uA into IREF included. The op-amp runs all the time, and the comparator draws while EN is high, 18.5 ns of each 50 ns, with CLKC clocking for 15 ns of that. At tt a hand sum of the cells' own extracted figures gives 272.4 uA for the op-amp with IREF (``doc/ota_fc.rst``), 515 uA x 15 / 50 = 154.5 uA for the comparator while clocking (comp_delay's average over a 2 ns step) and 334 uA x 3.5 / 50 = 23.4 uA while enabled with CLKC low (comp_current, ``doc/comparator.rst``), 450 uA in all. The bench reads 493 uA. The remaining 43 uA are the C-DAC's drivers, the boost capacitors, the decode and the switches' gates. A copy of a tt run at commit c5d7b97 with a 0 V source in the supply of each instance read 82 uA into the C-DAC during the DA steps, about 25 uA over the conversion.

Run time
~~~~~~~~

One run at tt takes 170 s on one core (``taskset -c 7 ngspice -b run.sp`` in a copy of the run folder of commit dc28148, while seven other simulations ran on the machine): 6,016 accepted and 1,698 rejected time points and 28,428 Newton iterations. That is twice the 80 s that CI has room for, so the short form leaves the residue bench out and its residue rows stay on the pending list. Run in the short form at commit ae33747, the first 12 of its 45 runs took 2.5 to 3.0 minutes each on each of CI's two cores while other simulations shared the machine, an hour for the 45. The block has 469 transistors. In the first 50 ns of a run at tt, ngspice spent nine tenths of its time loading the devices, and the operating point takes 6 s. These changes were tried on that first conversion.

.. list-table::
   :header-rows: 1

   * - change
     - effect
     - kept
   * - tmax of 500 ps instead of the tstep's 100 ps
     - a sixth fewer time points, Vx at the DA edges within 3 uV
     - yes
   * - PH1E and PH1 high at the operating point
     - operating point in 762 Newton iterations instead of 4,493, 6 s instead of 27 s
     - yes
   * - clock complements of the transmission gates shared in the top level
     - 42 fewer transistors
     - yes
   * - xtrtol of 3 or 7 instead of the 1 that ngspice sets with XSPICE parts
     - 24 % and 41 % fewer time points, but a decision of the first conversion turned, and its final Vx moved by 0.33 and 1.32 mV
     - no
   * - reltol of 1e-4 instead of 1e-3
     - the same Vx within 5 uV at 1.7 times the time, so the default is accurate enough
     - no
   * - KLU, Gear, device bypass, a CLKC of smooth edges without breakpoints
     - no gain or slower
     - no

The remaining levers are in the design. The twelve boot_switch cells hold 216 of the 469 transistors, and the mid level could use three switches between the two sides' plates instead of six to VCMO.

Conversion
~~~~~~~~~~

.. figure:: pictures/residue_amp_conversion.png

   The first conversion at tt: the MDAC outputs in the op-amp phase and the DA steps, Vx in correction LSB, and the code. Drawn by ``python3 doc/scripts/residue_amp_conversion.py RUN build/doc/residue_amp doc/pictures/residue_amp_conversion.png``, where RUN is the folder spec/residue/tt that ``signoff sim signoff/residue_amp.toml residue --schematic --corner tt --samples 0 --out OUT`` leaves in OUT, at commit 82dfe95.

Known weaknesses
----------------

- step_settling_lsb compares Vx at each DA edge with the read value moved by the code difference times lsb_v. That code difference reaches 64, so an error of 0.1 % in lsb_v or in the C-DAC's weight of bit 6 against bit 0 adds 0.064 LSB. When the bench began to take a steady drift out of the LSB toggle, between the runs at commits dc28148 and 82dfe95, lsb_v moved by at most 0.3 % and step_settling_lsb by up to 0.15 LSB, from 0.14 to 0.29 LSB at tt_1v2 and from 0.22 to 0.27 LSB at ff_cold. So the figure cannot resolve its 0.25 LSB on this cell, and its misses at tt_1v2 and ff_cold lie within that error. A figure of settling alone needs the steps' own weights, as cdac_weights measures them.
- step_settling misses its 0.25 LSB at ff_hot, 0.64 LSB. The error falls linearly over the DA steps of the conversions with the largest residues and follows the residue's sign, so it is a drift, not settling. The feedback switch's boosted gate leaks at 125 C, probably through MTV and MGV, which stand at a gate voltage of zero with the boosted node on their drains, and its boost capacitor draws that current from the MDAC output through MBA. A copy of a ff_hot run of commit c5d7b97, with MYV added to its netlist and a 0 V source in each connection of VOUTP, read 74 nA out of the feedback switch's A terminal against 25 nA into its B terminal, averaged over the DA steps. Less leakage needs longer devices on the boosted node of ``boot_switch``.
- step_settling also misses at ff_cold_1v2, 0.43 LSB, mostly at the first DA step of the two conversions with the largest residues. When PHOP opens and the clamp closes, the op-amp's outputs step from VCMO plus or minus half the residue to VCMO, and its internal nodes recover for a few nanoseconds while they couple into Vx through the input pair. Four clamps a side did not change step_settling at ss_cold (see Clamp). Switching the op-amp's tail off while PHOP is low would remove the step, and needs a port on ``ota_fc``.
- The clamp's gm R is about 0.6, not the switch table's 0.1 (see Clamp).
- The C-DAC's own reset switches, 1 um and 2 um at mid-rail, leave its top nodes up to 16 mV from VCMO at the end of PH1 at ss_cold. The DA corrects the charge they keep, so it moves only the final code.
- The comparator's kick of about 100 mV on the common mode of Vx at every decision turns into a differential one where the two sides' bottom plates are held by switches of different resistance. At fs the spread of final Vx is 1.58 LSB of the 2 allowed, and the reference switches are four times the size that their resistance alone needs.
- When PH2 falls, after the read, the feedback switch's turn-off pulls both outputs down by 60 to 70 mV at tt, and their difference moves by about 10 mV (see the plot). A next stage that samples at the fall of PH2 would see it. The drag comes from the switch's turn-off. The likely path, not yet shown by a run, is MBA, which still joins A to the boost capacitor's bottom plate while MBV pulls that plate to VSS. The PHOP switch drags the op-amp's outputs the same way when PHOP falls, by up to 300 mV, before the clamp closes.
- These runs use the cells' schematics. With the drawn cells' extracted netlists beneath the top schematic, residue_error_corners and residue_charge_balance fail at fs and ss_cold. The drawn cells add capacitance on the MDAC outputs and the virtual grounds, which makes the correction LSB smaller at Vx and at the output. As far as those runs show, the shift of the comparator's trip point from one conversion to the next does not shrink with it, so the final values of Vx spread over more LSB.

