boot_switch: constant-VGS switch
================================

``boot_switch`` is the switch that the residue amplifier uses wherever a plain gate at mid-rail is too weak at ss_cold: the PH2 feedback switch, the PHOP switch and, if the op-amp is not powered down outside PHOP, the output clamp. A transmission gate of a 4 um nMOS and an 8 um pMOS has 24.8 kOhm at mid-rail at ss_cold, so each of these is a bootstrapped nMOS whose gate is lifted to its input plus about 0.9 VDD. One cell serves every use. You find the schematic writer in ``blocks/boot_switch/schematic.py``, which holds every size and writes ``boot_switch.sch`` and ``boot_switch.sym``, and the layout recipe in ``blocks/boot_switch/layout.py``.

Circuit
-------

The switch MS (nMOS, 3 um, L = 0.13 um) joins A and B while CLK is high. While CLK is low, the boost capacitor CB (one cap_cmim of 18 um, 490 fF) charges to VDD, with its bottom plate BOT on VSS through MBV and its top plate TOP on VDD through MTV, the gate G sits on VSS through MGP and MGV, and Y, the gate of MTG, sits on VDD through MYV. When CLK rises, MYB pulls Y to BOT, MTG joins TOP to G, and MBA puts BOT on A. TOP then stands at A plus the voltage of CB, and so does G.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - W (um), L = 0.13 um
   * - MS
     - the switch between A and B
     - 3
   * - MBA
     - BOT to A while the gate is lifted
     - 5
   * - MBV, MTV
     - BOT to VSS and TOP to VDD while the switch is off
     - 1, 1
   * - MGP, MGV
     - G to VSS while the switch is off; MGP has its gate on VDD and keeps the lifted gate off MGV
     - 5, 5
   * - MTG, MYB, MYT
     - TOP to G while the switch is on, Y to BOT while CLK is high, Y to TOP once G has fallen
     - 4, 4, 1
   * - MYV
     - Y to VDD while CLK is low, a pMOS on VDD
     - 1
   * - MIN, MIP and MIDN, MIDP
     - CLKB from CLK, and CLKD, a copy of CLK one inverter later
     - 3 / 6 and 1 / 2
   * - MZN, MZP, MZD, MDM
     - overlap compensation, see below
     - 1, 1, 1, 2.2

The pMOS devices on TOP sit in an n-well of their own on TOP, because TOP rises above VDD. MGP takes the part of the lifted gate's voltage that lies above VDD, and MTV and MYT are off while TOP stands above VDD. The stress row reads every device over the whole run.

At turn-off MGV and MGP must overpower MTG, whose gate Y stays at BOT until G has fallen and MYT lifts Y to TOP. With a weak pull-down the two reach a stalemate at ss_cold in which Y stays below VSS, TOP loses its charge and the next turn-on fails. The pull-down is therefore 5 um against the 4 um of MTG.

A falling A leads to the same stalemate, because Y then rests only on MYT, whose gate is the falling gate itself. In the residue amplifier's top cell, where A is an op-amp output that falls at turn-off, Y was pulled below VSS, the gate stalled near 0.1 V at ss_cold, and the cell drew about 170 uA for 12 ns until CB had lost its charge. MYV therefore puts Y on VDD as soon as CLK falls, so that MTG lets go of the gate without waiting for it. MYV conducts until CLK is near VDD, and with its wiring it adds to the load that MYB pulls down at turn-on. The turn-on is therefore 0.01 to 0.04 ns slower than without MYV, and the boost about 0.01 lower.

The boost capacitor is large against the gate and the wiring of the lifted node. The gate then stands 0.85 to 0.90 VDD above A on the extracted cell (boost in the table below), where an ideal capacitor would give VDD.

Injection and its compensation
------------------------------

A constant gate drive makes the channel charge independent of the signal, but not the overlap charge. After the channel has opened, G still falls from about A plus the threshold to VSS, and the overlap of MS and the wiring between G, BOT and B put a charge on B that follows A. The cell compensates it. Z, the gate of MDM, whose source and drain are both on B, sits on VSS while the switch is on. After turn-off MZN and MZP put Z on A, so that the overlap of MDM lifts B by a charge that follows A with the opposite sign. MZD and MZP act on CLKD, one inverter after the gate's pull-down, so that Z rises after the channel has opened.

MDM is sized on the extracted cell, where the wiring of B to BOT and G adds to the overlap. At 2.2 um the largest spread is 0.13 mV over the corners of the full form. On the schematic alone the same device over-compensates, and the spread is 2.10 to 2.20 mV at the five corners of the rows (``signoff sim signoff/boot_switch.toml boot_switch_tran --schematic`` at commit dc28148). If you change the layout, size MDM again on its extraction.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - in
     - the switch is on while CLK is high
   * - A
     - inout
     - the terminal whose level the gate follows, to be driven by the lower impedance
   * - B
     - inout
     - the other terminal, the side of the larger floating load
   * - VDD, VSS
     - supply
     - 1.08 V binding, 1.2 V nominal

Layout
------

.. image:: pictures/boot_switch_layout.png

Four guarded groups stand in one column, from the bottom the compensation device, the pMOS devices on VDD, the nMOS devices and the pMOS devices on TOP, with the boost capacitor above them. MYV has the bottom row of the pMOS devices on VDD, so that its column of Y stands between the clock columns. The assembler joins the groups with one Metal5 trunk per net in a fixed order. B stands between A and VSS, away from BOT, which falls by A at turn-off, and the lifted nets BOT, G and TOP stand side by side, so that little of their charge goes to quiet nets.

The trunk of Y runs at the left end, beside CLK, because it now reaches down to MYV. In its old place beside the other lifted nets it ran along B for most of the cell's height, its rise at turn-off put a charge on B that follows A, and the spread read 0.41 to 0.64 mV at the five corners of the rows. If you move the trunks, keep Y away from B.

The cell is 2,934 um2 (``signoff run signoff/boot_switch.toml`` at commit dc28148).

Benches
-------

``benches/boot_switch_dc.sch`` holds CLK low for 10 ns so that CB charges, then high. While it is high, A steps from 0.3 to 0.8 V by 0.05 V every 2 ns, 4 uA flow into B, and the bench reads the resistance as the drop from B to A over the current. A second high phase repeats the steps at 2 uA, and a change of 1 % or more between the two voids the run. It prints ron_max_ohm, ron_min_ohm, ron_flatness and the resistance at each level.

``benches/boot_switch_tran.sch`` drives two instances from one CLK and one A, one with 64 fF on B and one with 0.3 pF. CLK is high for 24 ns of every 50 ns, and A changes only while the switch is off, through all six transitions between 0.3, 0.55 and 0.8 V. It prints:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - turn_on_s
     - slowest time from CLK rising through VDD / 2 to B within 10 % of its step, 64 fF
   * - turn_off_s
     - slowest time from CLK falling through VDD / 2 to G - A below 0.2 V, 64 fF
   * - injection_0p30_v, injection_0p55_v, injection_0p80_v
     - the step of B on 0.3 pF at turn-off at each level, the mean of two turn-offs
   * - injection_spread_v
     - the largest minus the smallest of those three, the part that a differential pair of switches does not cancel
   * - stress_v
     - the largest of VGS, VGD and VDS of any MOS device of either instance over the whole run
   * - boost_0p30, boost_0p80
     - G - A over VDD just before turn-off, at A = 0.3 and 0.8 V

Rows
----

The rows are in ``signoff/boot_switch.design.toml`` and hold at tt, ss_cold, ss_hot, ff_cold and tt_1v2, the five corners of ``signoff/boot_switch.toml``, which ``make test`` runs whole.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ron_max
     - boot_switch_dc.ron_max_ohm
     - at most 2000 Ohm
   * - turn_on
     - boot_switch_tran.turn_on_s
     - at most 0.5 ns
   * - turn_off
     - boot_switch_tran.turn_off_s
     - at most 0.5 ns
   * - stress
     - boot_switch_tran.stress_v
     - at most 1.65 V, "SG13G2 Open Source Process Specification", section 2.1
   * - injection_spread
     - boot_switch_tran.injection_spread_v
     - at most 0.3 mV, a quarter of the output LSB

Results
-------

The figures below are from ``signoff run signoff/boot_switch_full.toml`` at commit dc28148, on the extracted cell, at the ten corners of the residue amplifier's full form. The run ends in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - corner
     - Ron (Ohm)
     - flatness
     - turn-on (ns)
     - turn-off (ns)
     - injection at 0.55 V (mV)
     - spread (mV)
     - stress (V)
     - boost
   * - tt
     - 403 to 516
     - 1.28
     - 0.342
     - 0.104
     - -6.32
     - 0.054
     - 1.36
     - 0.87 to 0.88
   * - ss_hot
     - 497 to 620
     - 1.25
     - 0.416
     - 0.129
     - -6.22
     - 0.108
     - 1.36
     - 0.88 to 0.89
   * - ss_cold
     - 447 to 605
     - 1.35
     - 0.443
     - 0.127
     - -6.32
     - 0.115
     - 1.43
     - 0.88 to 0.89
   * - ff_cold
     - 358 to 463
     - 1.29
     - 0.287
     - 0.084
     - -6.42
     - 0.010
     - 1.35
     - 0.85 to 0.87
   * - ff_hot
     - 419 to 505
     - 1.20
     - 0.281
     - 0.086
     - -6.36
     - 0.056
     - 1.28
     - 0.85 to 0.87
   * - sf
     - 432 to 563
     - 1.30
     - 0.355
     - 0.103
     - -6.22
     - 0.053
     - 1.39
     - 0.86 to 0.88
   * - fs
     - 376 to 473
     - 1.26
     - 0.334
     - 0.105
     - -6.42
     - 0.056
     - 1.33
     - 0.87 to 0.88
   * - tt_1v2
     - 315 to 382
     - 1.21
     - 0.255
     - 0.086
     - -7.14
     - 0.085
     - 1.41
     - 0.87 to 0.89
   * - ss_hot_1v2
     - 392 to 464
     - 1.19
     - 0.313
     - 0.108
     - -7.02
     - 0.133
     - 1.41
     - 0.88 to 0.90
   * - ff_cold_1v2
     - 283 to 346
     - 1.22
     - 0.214
     - 0.070
     - -7.26
     - 0.038
     - 1.39
     - 0.85 to 0.87

.. image:: pictures/boot_switch_ron.png

The plot is drawn by ``doc/scripts/boot_switch_ron.py`` from the run folders of the DC run at commit 31cb78a, before MYV was added, and lies 1 to 4 % below the resistances in the table. The resistance rises with A because the threshold of MS rises with its source voltage and the boost falls a little. Into 0.3 pF the turn-on takes 0.42 to 0.85 ns. The bench names MGP as the most stressed device at every corner.

The common injection of about -6 to -7 mV on 0.3 pF is the same on both switches of a differential pair and falls inside the range that the digital-amplifier steps correct. For the feedback switch it acts after the read.

Planted fault
-------------

The patch ``tests/faults/unprotected_gate.patch`` puts the gate of MGP on CLKB instead of VDD, so that nothing keeps the lifted gate off the pull-down. ``signoff run signoff/boot_switch.toml`` builds the patched copy and runs the stress row on it, which reads 1.68 to 1.79 V at the five corners and fails, as it must.

Cross-checks
------------

``tests/test_boot_switch_benches.py`` runs both benches on stand-ins. A plain 1 kOhm resistor reads within 1 %, and a resistance that follows A reads its hand values at each level. A stand-in switch that puts a known charge on B at turn-off, of either sign and following A, reads its hand value Q / C within 5 %. Stand-ins with known delays read their turn-on and turn-off times, a gate driven below VSS reads its stress, and a current-dependent or leaky switch voids its run. A missing and a garbled figure line fail.

Run time
--------

One extracted run takes 3.7 s for ``boot_switch_dc`` and 12.4 s for ``boot_switch_tran`` on one core of this machine, timed on the tt decks of the run above. The whole five-corner sign-off with its fault takes about 80 s on two cores.
