mdac_array: MDAC capacitors
===========================

``mdac_array`` holds the capacitors of the 2.5-bit MDAC, four units of about 60 fF on each side. During PH1 each unit samples the input on its own bottom plate. During PH2 unit 4 of each side flips around the op-amp as the feedback unit, and units 1 to 3 take the reference that the sub-ADC code selects, which gives the interstage gain of 4. You find the schematic in ``blocks/mdac_array/mdac_array.sch`` and the layout recipe in ``blocks/mdac_array/layout.py``.

Circuit
-------

Each unit is one cap_cmim of 6.3 um by 6.3 um, 60.5 fF at typical capacitance. Its top plate is the virtual ground of its side, VXP or VXN, and its bottom plate is a port of its own. Every unit has its own switches in the top cell, so that one switch charges one unit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VXP, VXN
     - virtual grounds, the top plates of each side
   * - BP1, BP2, BP3, BN1, BN2, BN3
     - bottom plates of the sampling units
   * - BP4, BN4
     - bottom plates of the feedback units
   * - VSS
     - the dummy ring's plates

Layout
------

.. image:: pictures/mdac_array_layout.png

The eight units stand in one row, P1 N1 N2 P4 N4 P2 P3 N3, inside one ring of dummy units with both plates on VSS. The two sides share their centroid in the middle of the row, and the feedback units stand at the centre. Each P unit is strapped up on TopMetal2 to the VXP bus above the array, and each N unit down to the VXN bus below it. Each bottom plate drops through a tab and a Metal3 jog onto a Metal4 track under its own plate, which runs down to its Metal3 bus below the array, and the buses end at the left.

A unit's bottom plate couples to its neighbour's top plate across the gap. With a neighbour of its own side that adds to the unit's capacitance, and with one of the other side it adds a coupling across, so units with different neighbours differ. The units therefore stand 4 um further apart than the rules need, which keeps the differential ratio within its row (see Results). Each TopMetal2 bus spans the whole ring, so that every bottom-plate track passes under the VXN bus alike.

The cell is 4,714 um2 (``signoff run signoff/residue_amp_short.toml`` at commit 7515da1).

Bench
-----

``benches/mdac_caps.sp`` holds both virtual grounds at 0.3 V and every bottom plate at VDD/2, then puts 1 V of AC at 1 MHz on one bottom plate at a time. The current into each virtual-ground source gives the unit's capacitance onto its own side and its coupling onto the other side. It prints:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - unit_p1_f to unit_n4_f
     - each unit's capacitance onto its own virtual ground, extracted wiring included
   * - ratio_p, ratio_n
     - (C1 + C2 + C3 + C4) / C4 of each side, 4 by design
   * - ratio_diff, ratio_diff_error
     - the differential ratio, each unit counted less its coupling onto the other side, and its relative error against 4
   * - side_mismatch
     - relative difference of the two sides' total capacitance
   * - cross_max_f
     - the largest coupling of a bottom plate onto the other side's virtual ground

The project row mdac_ratio of ``signoff/residue_amp.design.toml`` limits ratio_diff_error to 2e-4 at every corner. At a full-scale input of 0.4 V a ratio error of 2e-4 moves the differential output by 0.32 mV either way, a quarter of one output LSB about the midpoint that the row residue_charge_balance takes, and the digital-amplifier steps do not correct it.

Results
-------

The figures below are from ``signoff sim signoff/residue_amp.toml mdac_caps`` at commit 7515da1, on the extracted netlist. The MOS corner does not enter, so the corners fall into the three capacitor cases.

.. list-table::
   :header-rows: 1

   * - corners
     - MIM case
     - unit capacitance (fF)
     - ratio_p
     - ratio_n
     - ratio_diff_error
   * - tt, sf, fs, tt_1v2
     - typical
     - 60.96 to 61.06
     - 4.0003
     - 4.0000
     - 1.49e-4
   * - ss_hot, ss_cold, ss_hot_1v2
     - wcs
     - 66.89 to 67.04
     - 4.0003
     - 4.0000
     - 1.36e-4
   * - ff_cold, ff_hot, ff_cold_1v2
     - bcs
     - 54.99 to 55.13
     - 4.0003
     - 4.0000
     - 1.65e-4

The two sides differ by 0.13 % in total capacitance at tt, because each N unit's track passes under the VXN bus. The largest coupling across the sides is 0.10 fF. Each virtual ground has about 21 fF of wiring to VSS and the substrate, which the feedback factor counts.

By hand, one unit is 1.5 fF/um2 x 39.69 um2 + 0.04 fF/um x 25.2 um = 60.54 fF in the kit's model. The extraction adds 0.41 to 0.42 fF of wiring between each unit's plates, which gives 60.96 fF, the simulated value at tt.

Cross-checks
------------

``tests/test_mdac_caps.py`` runs the bench on stand-ins of ideal capacitors. Ideal units read a ratio of exactly 4. A unit 0.06 fF and then 0.102 fF too large reads the hand values 1.25e-4 and 2.125e-4 within 1e-6, on either side of the row. A coupling of 0.1 fF from a P plate onto VXN leaves the single-ended ratios at 4 and fails the differential one. A missing and a garbled figure line fail.

One extracted ``mdac_caps`` run takes 0.4 s on one core of this machine.

What is not measured here
-------------------------

Random mismatch of the units is not judged by a row, because the residue rows read what the digital-amplifier steps leave at the virtual ground. The spread of the output over mismatch samples comes with the top cell. The coupling from the virtual grounds to the moving nets of the top cell (design review R11) needs the top cell too.
