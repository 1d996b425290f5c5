comparator: DA comparator, draft
================================

``comparator`` reads the polarity of the virtual ground in each of the eight DA steps. It is a double-tail latch-type comparator: a pMOS input stage for the VCMI common mode of about 0.3 V, clocked through its drain resets, an nMOS-tailed latch whose outputs start at VDD, and an SR latch that holds the decision for the SA logic. You find the schematic writer in ``blocks/comparator/schematic.py``, which holds every size and writes ``comparator.sch`` and ``comparator.sym``, and the layout recipe in ``blocks/comparator/layout.py``.

The cell is a draft and is not signed off. Its schematic meets the rows decision_time and kickback at every corner and comparator_offset at tt. The drawn cell meets comparator_offset, but its wiring slows the latch so much that it resolves 0.2 mV within the clock-high time only at tt_1v2, and the rows decision_time and kickback stay in ``signoff/pending``. The section on the drawn cell gives the figures.

Circuit
-------

While CLKC is low the comparator is in reset. M4 and M5 hold the first stage's drains DP and DN at VSS and take the input pair's current, so M12 and M13 hold the latch outputs LP and LN at VDD, and the SR latch keeps the last decision. When CLKC rises, M4 and M5 let go, and DP and DN rise at rates set by the input. The drain that passes VDD - |VTP| first turns its hold device off and lets its latch output go, while the latch's nMOS tail M14 pulls both outputs down. The latch regenerates from that head start, the buffers M17 to M20 turn the falling output into a rising one, and the NOR latch M21 to M28 takes the decision. COMPP goes high when INP is above INN.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W (um), L (um)
   * - M1
     - first-stage tail, always on
     - 2, 0.13
   * - M2, M3
     - input pair, common centroid, 8 fingers of 2 um each
     - 16, 0.3
   * - MD1 to MD4
     - input-pair end dummies
     - 2, 0.3
   * - M4, M5
     - drain reset to VSS
     - 1, 0.13
   * - M6, M7 and M8, M9
     - latch, pMOS and nMOS cross-coupled pairs
     - 4 and 8, 0.26
   * - M12, M13
     - hold devices, LP and LN to VDD while the drains are low
     - 20, 0.13
   * - M14
     - latch tail, on while CLKC is high
     - 8, 0.13
   * - M15, M16
     - CLKC inverter for M4 and M5
     - 2 / 4, 0.13
   * - M17 to M20
     - buffers, so that LP and LN see the same load whatever the SR latch holds
     - 1 / 2, 0.13
   * - M21 to M28
     - SR latch of two NOR gates
     - 1 / 2, 0.13

The tail stays on through the reset, and its current flows to VSS through M4 and M5 then. A tail switched by CLKC let the tail node sag through the pair in reset, and recharging it took 100 to 150 ps of every decision. The hold devices must outlast the latch's pull until the drains have risen, or the latch decides on its own mismatch. Their width against M14 sets the balance between offset and speed (see Sizing).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - INP, INN
     - in
     - VXP and VXN of the virtual ground, at about 0.3 V
   * - CLKC
     - in
     - decides while high, in reset while low
   * - COMPP, COMPN
     - out
     - decision, held by the SR latch through the reset; COMPP high for INP above INN
   * - VDD, VSS
     - supply
     - 1.08 V binding, 1.2 V nominal

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - method
     - figures
   * - comp_offset
     - two bisections of 12 steps on the differential input at 0.3 V, by alterparam inside one run, one after a low decision and one after a high one
     - offset_v (their mean), hysteresis_v, trip_up_v, trip_down_v
   * - comp_delay
     - a bisection that moves the centre of six 0.2 mV inputs of alternating sign until all six decisions are right, then the time from CLKC through VDD / 2 to both SR-latch outputs past VDD / 2, and the differential charge left on a floating 350 fF source after a decision and the return to reset
     - decision_time_s (slower sign), kickback_v, trip_point_v, supply_current_a
   * - comp_noise
     - the first stage's gain at its peak, its drains' level and slope, and the .noise density of a replica input device at that bias, combined into the input-referred noise of the pair and of the drains' reset, as the bench's header derives
     - noise_v, first_stage_gain

The comp_delay bench reads two of its six decisions with the inputs floating on their 350 fF, as the virtual ground floats in the DA steps. A decision that the comparator's own kickback turns over within its window shows there as a wrong decision.

Results on the schematic
------------------------

All figures come from ``signoff sim signoff/residue_amp.toml comp_delay --schematic`` and ``signoff sim signoff/residue_amp.toml comp_noise --schematic`` at commit eea3df4.

.. list-table::
   :header-rows: 1

   * - corner
     - decision_time (ns)
     - kickback (uV)
     - supply current (uA)
     - noise_v (uV rms)
     - first-stage gain
   * - tt
     - 0.558
     - 0.06
     - 372
     - 498
     - 2.22
   * - ss_hot
     - 0.717
     - 0.56
     - 338
     - 570
     - 2.27
   * - ss_cold
     - 0.623
     - 0.19
     - 334
     - 450
     - 2.17
   * - ff_cold
     - 0.432
     - 0.03
     - 397
     - 426
     - 2.32
   * - ff_hot
     - 0.507
     - 0.05
     - 410
     - 533
     - 2.52
   * - sf
     - 0.547
     - 0.18
     - 357
     - 457
     - 2.56
   * - fs
     - 0.562
     - 0.16
     - 387
     - 549
     - 1.89
   * - tt_1v2
     - 0.449
     - 0.03
     - 441
     - 489
     - 2.32
   * - ss_hot_1v2
     - 0.578
     - 0.04
     - 401
     - 558
     - 2.39
   * - ff_cold_1v2
     - 0.348
     - 0.08
     - 476
     - 421
     - 2.39

The supply current is the average over one 2 ns step. The rows decision_time (at most 0.9 ns) and kickback (at most 0.05 mV) hold at every corner on the schematic. The stretch row comparator_noise (at most 160 uV) is missed by a factor of about three.

``signoff sim signoff/residue_amp_short.toml comp_offset --schematic --samples 40 --corner tt`` at commit eea3df4 gives an offset sigma of 2.65 mV over the 40 samples, from -4.32 to +6.51 mV, against the row's 3 mV and the design target of 2 mV. The hysteresis lies between -47 and +70 uV in every sample.

.. figure:: pictures/comparator_delay.png

   Time from CLKC to COMPP against the input on the schematic, one decision from the opposite state with ideal inputs, at tt, ss_hot and ss_cold. The dashed line is the row's 0.9 ns. Drawn by ``python3 doc/scripts/comparator_delay.py build/doc/comparator_delay doc/pictures/comparator_delay.png`` at commit eea3df4.

The curve is flat. From 100 mV down to 0.2 mV the decision takes only 0.22 to 0.29 ns longer, so the time goes into the first stage's rise to the hold devices' threshold and into the buffers and the SR latch, not into regeneration. At 0.2 mV and tt the plot's single decision takes 0.557 ns against comp_delay's 0.558 ns.

Stage noise
-----------

Design review R9 gives the stage noise as kT/C, the comparator's noise over 4 beta and the DA quantization. With the 498 uV of the schematic at tt and a beta of 0.17, the comparator contributes 732 uV at the stage input, against 186 uV of kT/C and 90 uV of quantization, so the stage noise is about 761 uV rms, against the plan's 313 uV at the paper's 160 uV. The first stage's gain of about 2.2 at the moment the latch takes over leaves the noise of the latch large at the input, and the bench leaves that noise out, so the real figure is higher.

The drawn cell
--------------

The layout stacks seven guarded groups and joins them by Metal5 trunks to one side. Each row of the latch and the first stage holds one device, and the rows of each half of a pair lie above and below those of the other, because every net's Metal2 track runs the whole length of its row. The cell is clean in DRC and LVS, and its area is 2,935 um2.

.. figure:: pictures/comparator_layout.png

   The drawn comparator, drawn by ``$PYTHON_EXE doc/scripts/layout_picture.py build/gds/comparator.gds doc/pictures/comparator_layout.png 200`` with KLayout at commit eea3df4.

The extraction still adds about as much capacitance to the latch and first-stage nodes as their devices have.

.. list-table::
   :header-rows: 1

   * - node
     - wiring capacitance (fF)
     - of it to the other side of the pair (fF)
   * - LP, LN
     - 40.3, 36.3
     - 9.2
   * - DP, DN
     - 27.2, 30.6
     - 7.4
   * - XP, XN
     - 24.4, 19.4
     - 6.7

These are the sums of the capacitors in the netlist that ``signoff run`` extracts from the cell at commit eea3df4. With both nets of a pair in one row, as at commit 8256749, the coupling between the latch outputs was 21.4 fF and between the drains 12.8 fF.

The two sides also differ, by 4.0 fF on the latch outputs and 3.4 fF on the drains, and the extracted cell without mismatch trips at +1.02 mV with 62.5 uV of hysteresis (``signoff sim signoff/residue_amp_short.toml comp_offset --corner tt --samples 0`` at commit 2f69f3b, 37.0 s for the run against a budget of 2 s).

.. list-table::
   :header-rows: 1

   * - figure, extracted
     - result
     - run at commit 2f69f3b
   * - offset sigma, 40 samples at tt
     - 2.75 mV, from -5.55 to +8.96 mV, each trip point found within 62 to 375 uV; the row comparator_offset (at most 3 mV) is met
     - ``signoff sim signoff/residue_amp_short.toml comp_offset --corner tt``
   * - decision time and kickback, tt_1v2
     - 0.784 ns and 0.59 uV, trip point +1.44 mV
     - ``signoff sim signoff/residue_amp_short.toml comp_delay``
   * - decision time and kickback, tt, ss_hot, ss_cold and ff_hot
     - void, because no centre within plus or minus 16 mV gives six right decisions within the clock-high time
     - the same

Over the full form's corners, ``signoff sim signoff/residue_amp.toml comp_offset`` at commit 1035c0d gives these sigmas of 40 extracted samples each. The run took 17.5 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - corner
     - offset sigma (mV)
     - hysteresis (uV)
   * - tt
     - 2.75
     - 0 to 141
   * - ff_cold
     - 2.79
     - -14 to 23
   * - ff_hot
     - 2.73
     - 0 to 188
   * - sf
     - 2.71
     - 125 to 469
   * - fs
     - 2.99
     - -77 to 188
   * - tt_1v2
     - 2.81
     - -12 to 16
   * - ss_hot, ss_cold
     - void in every sample, undecided probes at intervals wider than 1 mV
     -

The offset search ends on an undecided probe once its intervals are narrower than 1 mV, and the extracted cell at tt leaves probes within about 0.1 mV of its trip point undecided at the end of the clock-high time. It therefore does not resolve one correction LSB within 0.9 ns at the 1.08 V corners, and the rows decision_time and kickback stay in ``signoff/pending``.

Sizing
------

Probes of the schematic while sizing showed one trade. Wider hold devices, a weaker latch tail or a narrower first-stage tail raise the first stage's gain before the latch takes over and lower the offset, and each slows the decision. A wider input pair lowers the pair's own offset, but its larger drain and gate-drain capacitance let the comparator's kickback on a floating source turn over a 0.2 mV decision at ss_hot and ss_cold. A second stage in the manner of a StrongARM, fed from DP and DN, lowered the offset and the current and took over 1 ns at ss_cold, because both outputs fall together before they part. None of these probes is a committed bench, and their figures are not quoted here.

What is not done
----------------

- The rows decision_time and kickback fail on the drawn cell at tt, ss_hot, ss_cold and ff_hot and stay in ``signoff/pending``. The latch and first-stage nodes need about a third of their present wiring, in a floorplan of their own rather than a stack of groups, and the circuit a margin at ss_hot that the schematic's 0.72 ns does not leave.
- The offset sigma, 2.75 mV extracted and 2.65 mV on the schematic, meets the row but not the design target of 2 mV.
- The stretch row comparator_noise is missed by a factor of about three on the schematic and is not measured on the drawn cell, whose noise bench voids.
- At ss_hot and ss_cold the extracted offset runs void, and one extracted offset run takes 37 s against its budget of 2 s.
