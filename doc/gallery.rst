Primitive gallery
=================

The gallery holds six matched cells drawn by the Cleat primitives, four of MOS devices and two of MIM capacitors. You use it to see that each primitive is clean in DRC, LVS and extraction, and to know the matching that each one gives before you build a block from it. Every cell is built from its xschem schematic in ``blocks/gallery/``, whose device sizes the recipe ``blocks/gallery/layout.py`` reads from the netlist.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - pattern
     - ports
   * - gallery_pmos_pair
     - pMOS pair, each W = 40 um, L = 0.25 um, 8 fingers
     - DABBAABBAD over DBAABBAABD, n-well tie ring on VDD
     - INP, INN, DP, DN, TAIL, VDD
   * - gallery_nmos_pair
     - nMOS pair, each W = 2 um, L = 0.13 um, 4 fingers
     - DABBAD over DBAABD, substrate tie ring on VSS
     - INP, INN, DP, DN, TAIL, VSS
   * - gallery_nmos_mirror
     - nMOS 1:2 mirror, W = 4 um and 8 um, L = 1 um
     - DBBAABBD, substrate tie ring on VSS
     - REF, OUT, VSS
   * - gallery_pmos_mirror
     - pMOS 1:4 mirror, W = 4 um and 16 um, L = 1 um
     - DBBBBAABBBBD, n-well tie ring on VDD
     - REF, OUT, VDD
   * - gallery_cap_binary
     - binary 4-bit array, 16 cap_cmim units of 1.6 um under one top plate
     - ``binary_grid(4)`` with column tracks, one ring of dummy units on VSS
     - TOP, B3, B2, B1, B0, BT, VSS
   * - gallery_cap_pair
     - two pairs of cap_cmim units of 4 um, each pair with its own top plate
     - ABBA in one row with row tracks, A strapped up and B down, one ring of dummy units on VSS
     - TA, TB, BA, BB, VSS

The pMOS pair is drawn at the size of the op-amp input pair. It runs at 70 uA per device with its gates at 0.3 V.

Benches
-------

``benches/pair_offset.sp`` holds both pairs at a fixed drain voltage with an ideal tail current, sweeps the gate difference and takes the input-referred offset where the two drain currents are equal. The pMOS pair runs on a 140 uA tail with its gates at 0.3 V, and the nMOS pair on a 20 uA tail with its gates at 0.7 V. The bench also prints the gm/ID of one device at balance.

``benches/mirror_ratio.sp`` drives each reference with 10 uA and holds the output at the reference voltage, so that the output resistance does not enter the ratio. It prints the relative ratio error.

Results
-------

The figures below come from ``signoff run signoff/primitives.toml`` at commit 63fcf50, on the extracted netlists, and the areas of the two capacitor cells from the same command at commit 7515da1. Mismatch runs take 40 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - gallery_pmos_pair area
     - 209.4 um2
     - at most 400 um2
   * - gallery_nmos_pair area
     - 68.1 um2
     - at most 100 um2
   * - gallery_nmos_mirror area
     - 89.3 um2
     - at most 150 um2
   * - gallery_pmos_mirror area
     - 138.6 um2
     - at most 250 um2
   * - gallery_cap_binary area
     - 651.3 um2
     - at most 700 um2
   * - gallery_cap_pair area
     - 1010.2 um2
     - at most 1100 um2
   * - pMOS pair offset sigma
     - 0.787 mV
     - at most 1.5 mV
   * - nMOS pair offset sigma
     - 11.2 mV
     - at most 16 mV
   * - nMOS 1:2 mirror ratio error sigma
     - 3.03 %
     - at most 5 %
   * - pMOS 1:4 mirror ratio error sigma
     - 1.03 %
     - at most 1.5 %

Without mismatch, every offset is below 0.1 uV and every ratio error below 1e-5 at tt, ss_hot and ff_cold. The gm/ID of the pMOS pair at balance is 14.8 at tt, 12.4 at ss_hot and 17.1 at ff_cold.

Cross-check with Pelgrom
------------------------

``tests/test_pelgrom.py`` reads A_VT and A_beta from the kit's mismatch library and compares the offset and ratio sigma of the schematic netlists with a Pelgrom estimate at the simulated gm/ID. A ratio outside 0.7 to 1.4 fails, which catches a factor of 2. The table gives what ``python3 -m pytest -s tests/test_pelgrom.py`` printed at commit 63fcf50.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic, 40 samples
     - Pelgrom estimate
     - ratio
   * - pMOS pair offset sigma
     - 0.758 mV
     - 0.989 mV
     - 0.77
   * - nMOS pair offset sigma
     - 11.87 mV
     - 10.86 mV
     - 1.09
   * - nMOS mirror ratio error sigma
     - 2.47 %
     - 3.29 %
     - 0.75
   * - pMOS mirror ratio error sigma
     - 1.10 %
     - 0.985 %
     - 1.11

The two low ratios come from the 40 seeds, which draw low for the first cell of each bench. With 300 samples on the schematic (``signoff sim signoff/primitives.toml pair_offset --samples 300 --schematic --corner tt``, and the same for ``mirror_ratio``, at commit 63fcf50) the offset sigma is 1.06 mV for the pMOS pair and 11.6 mV for the nMOS pair, and the ratio error sigma is 3.29 % for the nMOS mirror and 1.07 % for the pMOS mirror.

Planted fault
-------------

The patch ``tests/faults/missing_guard_ring.patch`` makes ``diff_pair`` leave its guard ring out. ``signoff`` plants it in a copy of the project, rebuilds the gallery and runs ``make check-rings``, which must fail with ``guard rings: FAIL``.
