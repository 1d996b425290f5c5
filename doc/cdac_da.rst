cdac_da: correction C-DAC
=========================

``cdac_da`` is the differential 8-bit C-DAC of the digital-amplifier correction. After the op-amp phase the op-amp is disconnected from the MDAC output, and each SA step moves the output by a binary-weighted step through this DAC until the virtual ground reaches zero. You find the schematic writer in ``blocks/cdac_da/schematic.py``, which holds every size and writes ``cdac_da.sch`` and ``cdac_da.sym``, and the layout recipe in ``blocks/cdac_da/layout.py``.

Circuit
-------

Each side holds 256 cap_cmim units of 1.6 um by 1.6 um (4.10 fF). Their top plates form the top node TOPP (TOPN on the N side). Bit k drives the bottom plates of a group of 2^k units, and one termination unit has its bottom plate on VSS. In the schematic each group is an instance array of single units, ``C7P[127:0]`` and so on, never one instance with ``m`` (design review R8).

The top node reaches the output through the attenuation capacitor CAP (CAN on the N side), one cap_cmim of 5.55 um (47.1 fF). The output is loaded by the rest of the MDAC output, about 250 fF. The top node swings by up to half a volt over the code range, and the divider of the attenuation capacitor into the output load brings one unit's step down to an LSB of 1.25 mV differential at the output.

While RST is high, a transmission gate on each side holds the top node at VCMO. You keep RST high during PH1, with the code at mid-scale (128). Once RST is low the top node floats, and the output moves only by the charge that the code steps inject. An incomplete reset therefore shifts only the top node's level, not the output steps.

Each bit has three inverters. MI inverts D into DB, MP drives the P plates from DB, so that they follow D, and MN drives the N plates from D, so that they follow DB. A rising code raises VOUTP - VOUTN. Each plate driver is sized for its group in series with the rest of the top node, plus its bottom-plate tracks, which reach across every column that holds the group.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - nMOS / pMOS width (um), L = 0.13 um, 1 um fingers
   * - MP7, MN7
     - plate drivers of bit 7
     - 12 / 24
   * - MP6, MN6
     - plate drivers of bit 6
     - 8 / 16
   * - MP5, MN5
     - plate drivers of bit 5
     - 4 / 8
   * - MP4, MN4
     - plate drivers of bit 4
     - 3 / 6
   * - MP3, MN3, MP2, MN2
     - plate drivers of bits 3 and 2
     - 2 / 4
   * - MP1, MN1, MP0, MN0
     - plate drivers of bits 1 and 0
     - 1 / 2
   * - MI7, MI6
     - DB inverters of bits 7 and 6
     - 3 / 6 and 2 / 4
   * - MI5 to MI0
     - DB inverters
     - 1 / 2
   * - MSPN, MSPP, MSNN, MSNP
     - top-node reset gates to VCMO
     - 1 / 2
   * - MRN, MRP
     - RSTB inverter
     - 1 / 2

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - D7 to D0
     - in
     - correction code from the SA logic, 0 or VDD
   * - RST
     - in
     - top-node reset to VCMO while high
   * - VCMO
     - in
     - reset level of the top nodes, VDD/2
   * - OUTP, OUTN
     - inout
     - the MDAC outputs, through the attenuation capacitors
   * - VDD, VSS
     - supply
     - 1.08 V binding, 1.2 V nominal

Layout
------

.. image:: pictures/cdac_da_layout.png

The P array stands on the left and the N array on the right, and the drivers stand between them in two columns of inverters, nMOS rows in one substrate-tie ring and pMOS rows in one n-well-tie ring each. The data lines run down the channel between the columns.

Each array is a ``cap_array`` of 16 by 16 units inside one ring of dummy units, whose plates are both on VSS. The assignment ``binary_grid`` is point-symmetric, so every group but C0 and the termination unit has its centroid at the array's centre, and those two sit in the two middle sites. A unit beside the dummy ring sees a fixed net where an inner unit sees a top plate, so the edge sites are shared out in proportion to each group's size (C7 holds 30 of the 60 and all four corners).

Each bottom plate drops through a tab and a Metal3 jog onto one Metal4 track per group and column, which runs under the plates to the group's Metal3 bus below the array. The top plates are joined by one TopMetal1 strip down each column and a bar along the top row, and a TopMetal2 strap takes the top node over the ring to the attenuation capacitor and the reset gate. The first drawing ran the tracks along the rows, where they crossed the wide gaps that hold the tabs. There each group gained coupling to the top node in proportion to its tracks rather than its units, and the DNL at mid-scale was 0.48 LSB at tt. Column tracks cross only the narrow gaps between rows.

The cell is 14,731 um2 (``signoff run signoff/residue_amp_short.toml`` at commit 7515da1).

Benches
-------

``benches/cdac_weights.sch`` loads each output with 250 fF to VSS and holds RST high at mid-scale until 3 ns. From 4 ns it steps the code every 2 ns through 129, 130, 132 and on to 192, then to 0 and back to mid-scale, so that each code holds one bit away from mid-scale, bit 7 cleared and the others set, in one transient of 22 ns. A weight is the settled difference of VOUTP - VOUTN from mid-scale, which the bench reads at the start and the end and interpolates to each read, so that a slow drift of the floating top nodes cancels. From the eight weights the bench builds the output at every code and prints:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - lsb_out_v
     - average LSB at the output, the sum of the weights over 255
   * - range_v
     - half the full-scale span, so that the range is plus or minus range_v about mid-scale
   * - dnl_max_lsb
     - largest deviation of any of the 255 code steps from lsb_out_v, in LSB
   * - midscale_drift_lsb
     - change of mid-scale from its first read to its last, 18 ns later, in LSB
   * - weight_0_lsb to weight_7_lsb
     - the bit weights in LSB

A weight of the wrong sign or outside 0.5 to 2 times its design value (2^k times 1.25 mV) voids the run, and the bench then prints an error instead of figures.

``benches/cdac_codes.sch`` is the cross-check. It steps the code through all 256 values, 2 ns each, takes the DNL of the staircase itself, rebuilds the weights from its own points at code 128 and one bit away, and prints dnl_codes_max_lsb and weights_agreement_lsb, the largest difference between the two DNL values at any transition.

Rows
----

These are project rows of ``signoff/residue_amp.design.toml``. They are not in the locked specification.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - where
   * - cdac_dnl
     - cdac_weights.dnl_max_lsb
     - at most 0.5 LSB
     - every corner
   * - cdac_dnl_mismatch
     - cdac_weights.dnl_max_lsb
     - at most 0.5 LSB in every sample
     - 40 samples at tt
   * - cdac_weights_agree
     - cdac_codes.weights_agreement_lsb
     - at most 0.05 LSB
     - tt

Results
-------

The figures below are from ``signoff sim signoff/residue_amp.toml cdac_weights --samples 40`` at commit e8c1bd6, on the netlist that signoff extracts from the layout. The slow corners take the MIM worst case (wcs, 10 % more capacitance) and the fast corners the best case (bcs). The 250 fF load does not follow the MIM corner, so the LSB does.

.. list-table::
   :header-rows: 1

   * - corner
     - LSB (mV)
     - range (mV)
     - DNL (LSB)
   * - tt
     - 1.266
     - +/- 161.4
     - 0.227
   * - ss_hot
     - 1.371
     - +/- 174.8
     - 0.207
   * - ss_cold
     - 1.370
     - +/- 174.7
     - 0.208
   * - ff_cold
     - 1.158
     - +/- 147.6
     - 0.247
   * - ff_hot
     - 1.159
     - +/- 147.7
     - 0.241
   * - sf
     - 1.266
     - +/- 161.4
     - 0.227
   * - fs
     - 1.266
     - +/- 161.4
     - 0.227
   * - tt_1v2
     - 1.407
     - +/- 179.4
     - 0.226
   * - ss_hot_1v2
     - 1.523
     - +/- 194.2
     - 0.207
   * - ff_cold_1v2
     - 1.287
     - +/- 164.1
     - 0.247

With mismatch, over 40 fixed-seed samples at tt, dnl_max_lsb lies between 0.127 and 0.332 LSB, with a sigma of 0.055 LSB. The LSB moves by a sigma of 1.1 uV. Mid-scale drifts by at most 0.0024 LSB over the run (ff_hot) and by -0.00026 LSB at tt.

.. image:: pictures/cdac_da_dnl.png

The plot is drawn by ``python3 doc/scripts/cdac_dnl.py build/signoff/residue_amp.sim.cdac_weights/spec/cdac_weights doc/pictures/cdac_da_dnl.png`` from the run folders of the same run. The DNL is largest at the major transitions. At tt the weight of bit 7 is 127.89 LSB and the lower bits add up to 127.11 LSB, so the step into code 128 is 0.77 LSB, 0.23 LSB short. The cause is the wiring between each top node and the bottom plates, which the extraction adds to each unit. ``python3 doc/scripts/cdac_couplings.py build/extracted/cdac_da.spice`` on the extraction of commit 7515da1 gives 0.264 fF a unit for C7 and 0.267 to 0.285 fF for the smaller groups, whose tracks are longer for the units they carry.

The LSB at tt follows from the capacitors by hand. One unit of charge on a top node of 256 units beside the attenuation capacitor in series with 250 fF gives 1.08 V x 4.096 fF / (1048.6 fF + 39.6 fF) = 4.065 mV at the top node, and 47.1 / 297.1 of it at the output, 0.644 mV, or 1.289 mV differential. The same script gives about 6.6 % of wiring on each unit and 28 fF from each top node to fixed nets. With those the hand value is 1.08 V x 4.366 fF / (1117 fF + 28 fF + 39.6 fF) x 47.1 / 297.1 x 2 = 1.262 mV, against 1.266 mV simulated.

Cross-checks
------------

.. list-table::
   :header-rows: 1

   * - check
     - result
     - run
   * - weight method against the full staircase, extracted, tt
     - dnl_codes_max_lsb 0.2247 against dnl_max_lsb 0.2264, weights_agreement_lsb 0.0016 LSB
     - ``signoff sim signoff/residue_amp.toml cdac_codes --corner tt`` at commit 7515da1
   * - DNL computation on ideal capacitors with one planted weight, too large and too small, just inside and just past 0.5 LSB
     - each read within 1e-5 LSB of its hand value, on the right side of the row
     - ``tests/test_cdac_weights.py``
   * - LSB of the ideal stand-in against the hand value
     - within 2 %
     - ``tests/test_cdac_weights.py``
   * - the ideal stand-in with 1 uA into one top node, a drift of mid-scale by hand of 2.0345 LSB between its reads
     - midscale_drift_lsb 2.0345, every weight within 1e-6 LSB of its ideal value
     - ``tests/test_cdac_weights.py``
   * - a weight of the wrong sign, a weight three times too large, a missing and a garbled figure line
     - each voids the run or fails
     - ``tests/test_cdac_weights.py``
   * - sigma of the 128 units of C7P over 400 seeds, schematic against extracted netlist, and one unit per device (R8)
     - 0.2970 fF in both, against a Pelgrom value of 0.2896 fF; one instance with m = 128 gives 3.32 fF, 11.2 times more
     - ``tests/test_cdac_mismatch.py``

Run time
--------

One extracted ``cdac_weights`` run takes 3.7 to 5.7 s on one core of this machine, against 9.0 to 10.3 s for the earlier bench that toggled each bit from mid-scale and back in 36 ns, both timed in turn on sample 1 at tt, in the run folders of runs at commits e752ea8 and 521a8ae. One ``cdac_codes`` run takes 87 s, timed at commit 7515da1. The architecture budgets 3 s for ``cdac_weights``. The bench keeps reltol at 1e-4, because at the default the floating top nodes wander by about 0.01 LSB between the reads.

The earlier bench read each weight against the levels just before and after its toggle. On the same 40 samples at tt (``signoff sim signoff/residue_amp.toml cdac_weights --corner tt --samples 40`` at commit 521a8ae) the weights of the present bench lie within 0.001 LSB of its weights and dnl_max_lsb within 0.0019 LSB. At the ten corners without mismatch (``--samples 0``, same commit) dnl_max_lsb agrees within 0.0017 LSB, except at ff_hot, where the present bench reads 0.0083 LSB less. There the off reset switches leak most, their leakage follows the top node's voltage and so the code, and the two benches dwell differently on each code. The weight of bit 7 reads 0.0041 LSB more and the lower weights as much less in sum, since the weights in LSB always add up to 255. Against the full staircase of cdac_codes at tt (0.2247 LSB, see Cross-checks), the present bench's 0.2274 LSB differs by 0.0027 LSB. A planted drift checks the interpolation (see Cross-checks).

What is not measured here
-------------------------

The bench reads settled steps only. How far a DA step has settled when the comparator decides is measured by the residue bench (step_settling_lsb), which is not built yet. The coupling from the virtual ground to the top nodes and driver lines (design review R11) needs the top cell.
