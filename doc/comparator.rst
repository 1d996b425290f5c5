comparator: DA comparator
=========================

``comparator`` reads the polarity of the virtual ground in each of the eight DA steps. It is a double-tail latch-type comparator: a pMOS input stage for the VCMI common mode of about 0.3 V, clocked through its drain resets, an nMOS-tailed latch whose outputs start at VDD, and an SR latch that holds the decision for the SA logic. An enable input EN turns the first stage's tail off between conversions. You find the schematic writer in ``blocks/comparator/schematic.py``, which holds every size and writes ``comparator.sch`` and ``comparator.sym``, and the layout recipe in ``blocks/comparator/layout.py``.

The drawn cell with its enable meets the rows decision_time and kickback after extraction at the five corners of the short form, and the row comparator_offset at all five, 2.01 mV at tt_1v2 (see With the enable). Its offset sigma is 1.97 mV at tt, within the design target of 2 mV. The full form's figures below were taken on the cell before the enable. It misses the stretch row comparator_noise by a factor of about two, and its inputs load the virtual ground with about 71 fF each, more than the plan allows for (see Input capacitance).

Circuit
-------

While CLKC is low the comparator is in reset. M4 and M5 hold the first stage's drains DP and DN at VSS and take the input pair's current, so M12 and M13 hold the latch outputs LP and LN at VDD, and the SR latch keeps the last decision. When CLKC rises, M4 and M5 let go, and DP and DN rise at rates set by the input. The drain that passes VDD - |VTP| first turns its hold device off and lets its latch output go, while the latch's nMOS tail M14 pulls both outputs down. The latch regenerates from that head start, the buffers M17 to M20 turn the falling output into a rising one, and the NOR latch M21 to M28 takes the decision. COMPP goes high when INP is above INN. EN high keeps the tail on, as described below.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W (um), L (um)
   * - M1
     - first-stage tail, on while EN is high
     - 4, 0.13
   * - M2, M3
     - input pair, common centroid, 12 fingers of 4 um each
     - 48, 0.2
   * - MD1 to MD4
     - input-pair end dummies
     - 4, 0.2
   * - M4, M5
     - drain reset to VSS
     - 3, 0.13
   * - M6, M7
     - latch, pMOS cross-coupled pair
     - 4, 0.13
   * - M8, M9
     - latch, nMOS cross-coupled pair
     - 8, 0.26
   * - M12, M13
     - hold devices, LP and LN to VDD while the drains are low, 10 fingers of 2 um each
     - 20, 0.13
   * - M14
     - latch tail, on while CLKC is high
     - 8, 0.13
   * - M15, M16
     - CLKC inverter for M4 and M5
     - 2 / 4, 0.13
   * - M29, M30
     - EN inverter, whose output ENB drives the gate of M1
     - 1 / 2, 0.13
   * - M17 to M20
     - buffers, so that LP and LN see the same load whatever the SR latch holds
     - 2 / 4, 0.13
   * - M21 to M28
     - SR latch of two NOR gates
     - 2 / 4, 0.13

The tail stays on through the reset, and its current flows to VSS through M4 and M5 then. A tail switched by CLKC let the tail node sag through the pair in reset, and recharging it took 100 to 150 ps of every decision. The hold devices must outlast the latch's pull until the drains have risen, or the latch decides on its own mismatch. Their width against M14 sets the balance between offset and speed (see Sizing).

Enable
~~~~~~

EN switches the first stage's tail. The inverter M29 and M30 drives the gate of M1 with ENB, so that EN high turns the tail on and EN low turns it off. With the tail off, the drains DP and DN stay at VSS and the cell draws only leakage, as long as CLKC stays low. The top cell drives EN high from the fall of PHOP to the fall of PH2. The benches comp_offset, comp_delay and comp_noise tie EN to VDD, and ``tests/test_comp_offset.py`` and ``tests/test_comp_delay_noise.py`` fail on a bench deck that ties it elsewhere.

You must hold CLKC low while EN is low. The latch still fires on each rise of CLKC, and with the drains at VSS the hold devices M12 and M13 keep LP and LN at VDD against M8, M9 and M14 for the whole clock-high time. The cell then draws more than in normal operation, 709 uA at tt against 498 uA (see Supply current).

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
   * - EN
     - in
     - first-stage tail on while high and off while low, driven high by the top cell from the fall of PHOP to the fall of PH2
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
     - two searches on the differential input at 0.3 V in one transient, one for the trip point after a low decision and one after a high one, each ending within 62.5 uV between two decisions of its own (see Offset search)
     - offset_v (their mean), hysteresis_v, trip_up_v, trip_down_v, resolution_v
   * - comp_delay
     - a bisection that moves the centre of six 0.2 mV inputs of alternating sign until all six decisions are right, then up to five steps that narrow the centre with decisions of 0.02 mV, then the time from CLKC through VDD / 2 to both SR-latch outputs past VDD / 2 for 0.2 mV about that centre, and the differential charge left on a floating 350 fF source after a decision and the return to reset
     - decision_time_s (slower sign), kickback_v, trip_point_v, supply_current_a
   * - comp_noise
     - the first stage's gain at its peak, its drains' level and slope, and the .noise density of a replica input device at that bias, combined into the input-referred noise of the pair and of the drains' reset, as the bench's header derives; and an AC drive of INP alone in reset
     - noise_v, first_stage_gain, input_capacitance_f
   * - comp_current
     - one transient with EN high until 20 ns and low after it, CLKC held low until 8 ns and after 32 ns and running as in comp_delay between them, and -5 and +5 mV in turn at the inputs, so that the SR latch flips at every decision. Each figure is the charge from VDD over its window divided by the window's length. A run whose decisions do not follow the inputs is void.
     - supply_current_enabled_a (12 to 20 ns), supply_current_disabled_a (24 to 32 ns), supply_current_enabled_clock_low_a (4 to 8 ns), supply_current_disabled_clock_low_a (36 to 40 ns)

The comp_delay bench reads two of its six decisions with the inputs floating on their 350 fF, as the virtual ground floats in the DA steps. A decision that the comparator's own kickback turns over within its window shows there as a wrong decision.

The narrowing matters on a cell with an offset. The first bisection stops at the first centre that gives six right decisions, which lies anywhere within 0.2 mV of the trip point, so one sign could be timed with almost no overdrive. The narrowing puts the centre within 0.02 mV of the trip point, or keeps the last probe when 0.02 mV of neither sign is decided in time. ``tests/test_comp_delay_noise.py`` checks both on stand-ins with offsets of plus and minus 3 mV, of +2.87 mV and of +2.87 mV with a dead band of 0.05 mV.

Offset search
~~~~~~~~~~~~~

comp_offset runs its whole search in one transient with the DA's clock, 1.0 ns high in every 2 ns. The transient pauses just before each fall of CLKC, the bench reads the decision, sets the next probe on a DC source and resumes, and the probe reaches the inputs through a filter of 30 ps during the reset. The comparator trips at trip_up_v after a low decision and at trip_down_v after a high one, so each probe serves the search of the state that the previous decision left. A decision forced with 32 mV sets the state only where the other search has ended or a probe stayed undecided.

Each search places its probes in the other's interval widened by 0.1 mV, so that where the hysteresis is small the two searches share most of their narrowing. A search ends only between two decisions of its own, no more than 62.5 uV apart, so the interval that it reports holds its trip point whatever the hysteresis. Where a borrowed bound proves wrong, the searches stop borrowing and go on alone.

A probe that the latch has not resolved by the end of the clock-high time lies within the comparator's metastable window about its trip point. It narrows no interval. The search instead closes in on the span of such probes from both sides, until each side lies within half the resolution, so that resolution_v is the width of what the decisions show. The bench voids the run, with an error line that names the cause, in the cases of this table.

.. list-table::
   :header-rows: 1

   * - void
     - limit
   * - undecided probes of one search span more than
     - 1 mV
   * - a trip point lies outside
     - plus or minus 16 mV
   * - the searches have not ended after
     - 60 decisions
   * - a forced decision does not take its state, two decisions of one search contradict each other, or the transient stops early
     -

``tests/test_comp_offset.py`` runs the bench on stand-ins, and ``python3 -m pytest -q -s tests/test_comp_offset.py`` at commit e8c1bd6 gives the figures below. Offsets of plus and minus 2 mV and of +15.5 mV, and 1 mV of hysteresis about 0.7 mV, read within half the reported resolution. Comparators undecided within 0.15 mV of -4.4 mV and of +4.4 mV, with the first decision forced low and then high, read within 5 uV of their trip points, and in each run undecided probes fall on both sides of the trip point. At -4.4 mV the search after a low decision meets the undecided probes first, and at +4.4 mV the other one. Undecided bands of 0.2 and 0.9 mV read within their span, and bands of 1.1, 1.2, 2 and 3 mV, a trip point at +16.5 mV, a comparator that never decides, a transient that stops at 5.05 ns and a copy of the deck allowed 10 decisions each void the run.

Results on the schematic
------------------------

The figures come from ``signoff sim signoff/residue_amp.toml comp_delay --schematic`` and ``signoff sim signoff/residue_amp.toml comp_noise --schematic`` at commit ea6089c.

.. list-table::
   :header-rows: 1

   * - corner
     - decision_time (ns)
     - kickback (uV)
     - supply current (uA)
     - noise_v (uV rms)
     - first-stage gain
     - input capacitance (fF)
   * - tt
     - 0.460
     - 0.31
     - 463
     - 317
     - 3.32
     - 68.0
   * - ss_hot
     - 0.592
     - 0.05
     - 419
     - 365
     - 3.33
     - 63.8
   * - ss_cold
     - 0.528
     - 0.07
     - 399
     - 280
     - 3.34
     - 66.1
   * - ff_cold
     - 0.359
     - 0.17
     - 525
     - 274
     - 3.45
     - 73.9
   * - ff_hot
     - 0.401
     - 1.00
     - 556
     - 352
     - 3.57
     - 72.0
   * - sf
     - 0.455
     - 0.06
     - 474
     - 297
     - 3.71
     - 71.2
   * - fs
     - 0.462
     - 0.07
     - 454
     - 343
     - 2.90
     - 65.6
   * - tt_1v2
     - 0.371
     - 0.25
     - 583
     - 312
     - 3.47
     - 69.1
   * - ss_hot_1v2
     - 0.477
     - 0.09
     - 523
     - 357
     - 3.52
     - 65.0
   * - ff_cold_1v2
     - 0.290
     - 0.13
     - 672
     - 271
     - 3.56
     - 74.9

The supply current is the average over one 2 ns step. With the enable, ``signoff sim signoff/residue_amp_short.toml comp_delay --corner tt --schematic`` at commit c5d7b97 gives the same decision time, kickback and supply current at tt to the printed digit.

.. figure:: pictures/comparator_delay.png

   Time from CLKC to COMPP against the input on the schematic, one decision from the opposite state with ideal inputs, at tt, ss_hot and ss_cold. The dashed line is the row's 0.9 ns. Drawn by ``python3 doc/scripts/comparator_delay.py build/doc/comparator_delay doc/pictures/comparator_delay.png`` at commit 1fe36c4.

From 100 mV down to 0.2 mV the decision takes 0.19 to 0.25 ns longer. The rest of the time goes into the first stage's rise to the hold devices' threshold and into the buffers and the SR latch. At 0.2 mV and tt the plot's single decision takes 0.460 ns, as comp_delay's does.

The drawn cell
--------------

The layout is a row stack of four regions, each in its own guard ring. From the bottom, they hold the EN inverter's pMOS device and the pMOS half of the SR latch, then the nMOS devices of the latch, its tail, the buffers and the SR latch, then the pMOS devices from the buffers through the latch, the hold devices and the tail to the input pair and the CLKC inverter, and at the top the drain resets, the CLKC inverter's nMOS device and the EN inverter's nMOS device. Every row is centred on the column of TAIL, and each net runs on one Metal3 column over all the rows that hold it. The two nets of each pair have their columns at mirrored places about TAIL, and an empty position keeps each latch and buffer node from the next column that moves while the latch decides, because neighbouring columns couple by about 0.1 fF per um. Each device of a cross-coupled pair has rows of its own. The cell is 12.3 um by 107.9 um (1,325 um2), clean in DRC and LVS.

The EN inverter takes the bottom row and the top row of the stack, where no column of a pair or of the latch runs, and EN and ENB have their columns at the left end beside VSS, away from the clock columns. A kick on ENB moves the tail's gate, and a row between the others lengthens every column that passes it. In probes, the inverter's pMOS device in the row of the CLKC inverter put a CLKB track beside INN, which turned decisions on floating inputs wrong, and a row of its own above the input pair lengthened DP's column beside CLKB's and moved the trip point.

.. figure:: pictures/comparator_layout.png

   The drawn comparator before the enable, drawn by ``$PYTHON_EXE doc/scripts/layout_picture.py build/gds/comparator.gds doc/pictures/comparator_layout.png 200`` with KLayout at commit 1fe36c4.

.. list-table::
   :header-rows: 1

   * - nodes
     - wiring capacitance (fF)
     - between the two (fF)
   * - LP, LN
     - 20.1, 20.1
     - 2.05
   * - DP, DN
     - 23.1, 23.5
     - 3.79
   * - XP, XN
     - 17.3, 16.6
     - 0.07
   * - INP, INN
     - 13.9, 14.0
     - 5.65

``python3 doc/scripts/node_capacitance.py build/signoff/residue_amp.sim.comp_noise/netlists/comparator.spice lp,ln dp,dn xp,xn inp,inn`` printed the table from the netlist that ``signoff sim`` extracted at commit ea6089c. The cell with the enable gives the same figures to the printed digit, from the netlist that ``signoff run signoff/residue_amp_short.toml --only drc,lvs,pex`` leaves in ``build/signoff/residue_amp_short/netlists/comparator.spice``, and carries 43.6 fF of wiring on EN and 31.3 fF on ENB. The stack of seven groups joined by Metal5 trunks that the cell had at commit eea3df4 put 40.3 and 36.3 fF on LP and LN.

Extracted results
-----------------

The decision time, kickback, noise and input capacitance of the cell before the enable come from ``signoff sim signoff/residue_amp.toml comp_delay`` and ``signoff sim signoff/residue_amp.toml comp_noise`` at commit ea6089c.

.. list-table::
   :header-rows: 1

   * - corner
     - decision_time (ns)
     - kickback (uV)
     - trip point (mV)
     - supply current (uA)
     - noise_v (uV rms)
     - input capacitance (fF)
   * - tt
     - 0.616
     - 0.101
     - -1.000
     - 515
     - 284
     - 71.4
   * - ss_hot
     - 0.807
     - 0.046
     - -0.975
     - 479
     - 322
     - 68.4
   * - ss_cold
     - 0.749
     - 0.108
     - -1.000
     - 453
     - 250
     - 70.0
   * - ff_cold
     - 0.463
     - 0.235
     - -1.000
     - 571
     - 248
     - 76.0
   * - ff_hot
     - 0.520
     - 0.219
     - -0.856
     - 608
     - 322
     - 74.8
   * - sf
     - 0.610
     - 0.095
     - -0.825
     - 523
     - 268
     - 74.1
   * - fs
     - 0.613
     - 0.075
     - -1.300
     - 511
     - 304
     - 69.4
   * - tt_1v2
     - 0.487
     - 0.173
     - -1.050
     - 641
     - 282
     - 72.2
   * - ss_hot_1v2
     - 0.644
     - 0.081
     - -0.975
     - 589
     - 318
     - 69.3
   * - ff_cold_1v2
     - 0.372
     - 0.132
     - -1.050
     - 721
     - 247
     - 76.8

The decision_time row (at most 0.9 ns) holds with 93 ps to spare at ss_hot, and the kickback row (at most 0.05 mV) by a factor of 200. The trip point without mismatch lies 0.8 to 1.3 mV below zero at every corner. The extraction gives DN 0.4 fF more wiring and 0.37 um2 more drain junction than DP. In a probe of an earlier layout, evening out such differences on DP and DN removed most of the trip point's offset.

With the enable
~~~~~~~~~~~~~~~

``signoff sim signoff/residue_amp_short.toml comp_delay --corner C -j 3`` and ``signoff sim signoff/residue_amp_short.toml comp_offset --corner C -j 3``, which runs the row's 40 samples, give these figures at each corner C of the short form, at commit c5d7b97. ``--samples 40`` at tt gives the same sigma.

.. list-table::
   :header-rows: 1

   * - corner
     - decision_time (ns)
     - kickback (uV)
     - trip point (mV)
     - supply current (uA)
     - offset sigma (mV)
     - offsets (mV)
   * - tt
     - 0.620
     - 0.102
     - -1.000
     - 515
     - 1.97
     - -5.03 to +3.71
   * - ss_hot
     - 0.811
     - 0.047
     - -0.975
     - 478
     - 1.85
     - -4.80 to +3.31
   * - ss_cold
     - 0.727
     - 0.100
     - -1.050
     - 454
     - 1.89
     - -5.40 to +3.23
   * - ff_hot
     - 0.519
     - 0.219
     - -0.869
     - 607
     - 2.00
     - -4.27 to +3.84
   * - tt_1v2
     - 0.489
     - 0.176
     - -1.050
     - 640
     - 2.01 (commit dc28148)
     - -4.93 to +3.86

Against the cell before the enable, the supply current moves by less than 1 uA and the kickback by at most 8 nV. The trip point moves by 50 uV at ss_cold and by 13 uV at ff_hot, and not at the other three corners. The decision time is 2.3 to 4.3 ps longer at tt, ss_hot and tt_1v2 and 0.5 ps shorter at ff_hot. At ss_cold it reads 22 ps shorter, because the timed decisions sit about the lower centre. Timed by hand about the same centre, the cell with the enable takes 4.8 to 7.4 ps longer there too. The decision_time row holds with 89 ps to spare at ss_hot.

The offset sigma is 0.12 to 0.16 mV higher than in the table of the full form (see Offset) at the four corners where it is measured. The extraction numbers the devices anew, so each seed draws the mismatch of other devices, and the 40 samples are a new draw. The spread between draws is larger than the change. With ``--seed 2``, the same run at tt gives 1.84 mV on the cell with the enable and 2.26 mV on the cell before it. A hand run of comp_offset without mismatch reads -1.078 mV on both cells. At commit c5d7b97 the transient of sample 24 at tt_1v2 stopped at 12.4 ns with a time step that ngspice could not shrink further at LP. The bench now gives every node 1 TOhm to ground, and ``signoff sim signoff/residue_amp_short.toml comp_offset --corner tt_1v2`` at commit dc28148 measures all 40 samples with a sigma of 2.01 mV. In that sample's deck the option reads -0.346 mV, against -0.371 mV with trap or reltol 1e-5 and -0.346 mV with a tmax of 100 ps. The other four corners of the table ran before the option was added.

Supply current
--------------

comp_current gives these figures on the extracted cell. Its deck ran by hand, before its [[bench]] entry was added, in a copy of the run folder ``DIR/spec/comp_delay/C`` that ``signoff sim signoff/residue_amp_short.toml comp_delay --corner C --out DIR`` leaves, with the lines after the cell's include replaced by ``build/bench/comp_current.spice`` without its own comparator, as ``SPICE_USERINIT_DIR=DIR/spice ngspice -b run.sp``, at commit c5d7b97.

.. list-table::
   :header-rows: 1

   * - corner
     - EN high (uA)
     - EN low (uA)
     - EN high, CLKC low (uA)
     - EN low, CLKC low (uA)
   * - tt
     - 498
     - 709
     - 334
     - 0.10
   * - ss_hot
     - 459
     - 534
     - 273
     - 0.15
   * - ff_hot
     - 575
     - 766
     - 483
     - 0.41

With EN low and CLKC low, the cell draws only leakage, which still falls through the window from 36 to 40 ns, so the figure bounds the settled leakage from above. With EN low and CLKC running, it draws more than in operation (see Enable). With EN high and CLKC low, the current is the tail's. On the schematic at tt, M1's drain current at the operating point (``@n.xdut.xm1.nsg13_lv_pmos[ids]`` under ``--schematic``) is 333.7 uA, as the bench's figure for that window is. The current with EN high lies within 4 % of comp_delay's supply current at tt, 498 against 515 uA, which comp_delay averages over one step with inputs of 0.2 mV.

Offset
------

``signoff sim signoff/residue_amp.toml comp_offset --samples 40`` at commit e8c1bd6 gives these figures over 40 extracted samples at each corner of the full form's offset row. Every sample gives a figure. The run took 7.3 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - corner
     - offset sigma (mV)
     - offsets (mV)
     - hysteresis (uV)
     - widest interval (uV)
     - decisions
   * - tt
     - 1.85
     - -4.58 to +4.09
     - -41 to +28
     - 61.0
     - 12 to 16
   * - ss_hot
     - 1.69
     - -4.23 to +3.61
     - -30 to +40
     - 61.8
     - 12 to 24
   * - ss_cold
     - 1.73
     - -4.49 to +3.23
     - -43 to +40
     - 61.1
     - 13 to 19
   * - ff_cold
     - 1.87
     - -4.49 to +4.08
     - -33 to +38
     - 61.0
     - 12 to 15
   * - ff_hot
     - 1.87
     - -4.44 to +4.51
     - -44 to +44
     - 61.1
     - 12 to 17
   * - sf
     - 1.73
     - -4.10 to +3.78
     - -44 to +43
     - 62.3
     - 12 to 15
   * - fs
     - 2.06
     - -5.32 to +4.42
     - -40 to +43
     - 61.1
     - 13 to 16
   * - tt_1v2
     - 1.89
     - -4.63 to +4.42
     - -44 to +31
     - 61.1
     - 12 to 16

The hysteresis lies within the resolution, since each trip point is the midpoint of an interval of up to 62.5 uV. The offset sigma meets the row's 3 mV at every corner and the design target of 2 mV at all but fs. With the input pair at 0.3 um, ``signoff run signoff/residue_amp_short.toml`` on the tree of commit 1427ef3 gave 2.32 mV at tt.

At ss_hot 13 samples and at ss_cold 4 met a probe that the latch had not resolved by the end of the clock-high time, each within 10 uV of the trip point that its search reports, and every search still ended within 62.3 uV. Sample 16 at ss_cold, which the earlier bench voided after two undecided probes at -4.5 mV, reads -4.49 mV.

The earlier bench ran two bisections of 12 steps with a resolution of 7.8 uV, each step a transient of four decisions. On the same 40 samples at tt (``signoff sim signoff/residue_amp.toml comp_offset --corner tt`` at commit 521a8ae) the offsets of the present bench lie within 17.7 uV of its offsets, 1.5 uV higher on average, and the sigma is 1.85 mV in both.

Decisions with mismatch
~~~~~~~~~~~~~~~~~~~~~~~

comp_delay centres its inputs on each sample's own trip point, so with mismatch it times 0.2 mV beyond the trip point of each sample. ``signoff sim signoff/residue_amp.toml comp_delay --corner ss_cold --samples 40`` and the same at ss_hot, at commit 521a8ae, give these times. No sample voids, so each decides 0.2 mV right within the clock-high time of 1.0 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - within 0.9 ns
     - decision times (ns)
     - slowest samples (ns)
   * - ss_hot
     - 40 of 40
     - 0.799 to 0.875
     - 35 (0.875), 23 (0.852)
   * - ss_cold
     - 37 of 40
     - 0.717 to 0.956
     - 24 (0.956), 39 (0.915), 35 (0.901)

The decision_time row is judged without mismatch and holds at both corners. Three samples at ss_cold leave less than the 0.1 ns that the 0.9 ns allows the SA logic before the next DA step. The residue rows of the top cell, run over mismatch, will show whether that costs a wrong DA decision.

Run time
~~~~~~~~

One extracted comp_offset run takes 10.6 to 11.1 s on one core, against 37.5 to 41.3 s for the earlier bench, both timed in turn on sample 1 at tt, in the run folders of the offset runs at commits e8c1bd6 and 521a8ae. A run needs 12 to 16 decisions at most corners, against 48 before, and up to 24 where probes stay undecided. The architecture budgets 2 s a run.

comp_delay lets the steps of its first phase grow to 200 ps, where it only counts decisions of 0.2 mV, and keeps them at 10 ps in the narrowing and the timed run. ``signoff sim signoff/residue_amp.toml comp_delay`` at commit 1bd2b10 gives every decision time, kickback and trip point of the extracted table above to the printed digit at all ten corners. One run at tt takes 21 to 26 s on one core, against 34 s before. With steps of 200 ps in the narrowing too, 0.02 mV decisions turned at five corners, which moved the centre by up to 25 uV and the decision time by up to 7 ps.

Input capacitance
-----------------

The input pair's gates load the virtual ground. The plan takes beta as about 0.17 (design review R4), which with four MDAC units of 60.5 fF leaves about 110 fF on each side of the virtual ground for the op-amp's input pair (about 60 fF), the comparator and the wiring. The extracted cell alone adds 68 to 77 fF, 71 fF at tt, of which 14 fF is its own input wiring. With the op-amp's 60 fF and no other wiring, beta falls to about 0.162, so the correction LSB at the virtual ground shrinks by about 6 %, the comparator's offset and noise at the stage input grow by as much, and the op-amp's closed-loop bandwidth falls by as much. The residue rows of the top cell will show whether that margin holds. A narrower or shorter input pair gives back capacitance for offset.

Stage noise
-----------

Design review R9 gives the stage noise as kT/C, the comparator's noise over 4 beta and the DA quantization. With the extracted cell's 284 uV at tt and a beta of 0.17, the comparator contributes 418 uV at the stage input, against 186 uV of kT/C and 90 uV of quantization, so the stage noise is about 466 uV rms, against the plan's 313 uV at the paper's 160 uV. The first stage's gain of about 3.3 at the moment the latch takes over leaves the noise of the latch large at the input, and the bench leaves that noise out, so the real figure is higher.

Sizing
------

Probes of the schematic and of the drawn cell while sizing showed these trades. None of them is a committed bench, and their figures are not quoted here.

- The offset comes mostly from the latch's nMOS pair M8 and M9 and from the hold devices, whose mismatch reaches the input divided by the first stage's gain of about 3. Anything that lets the latch act earlier, such as a stronger latch tail, narrower hold devices or a shorter M8 and M9, speeds the decision and raises the offset.
- A wider input pair at the same tail current raises the pair's gm / ID and so the first stage's gain, which lowers the offset without slowing the decision. The 0.3 um length that the pair had at commit 1427ef3 gave about the same offset with more gate capacitance.
- The pMOS half of the latch adds almost nothing to the offset, and at the minimum length it pulls the outputs apart sooner from the common level of about 0.5 V where both halves are weak at ss_hot.
- At ss_hot the wiring of LP and LN sets most of the extracted decision time. Rows that held both devices of a cross-coupled pair coupled LP to LN several times more than rows of one device each, and an LP column beside the XP column coupled the buffer's input to its output, where the buffer's gain multiplies the coupling.
- A second stage in the manner of a StrongARM, fed from DP and DN, and nMOS devices driven by DP and DN that pull LP and LN down were each slower at ss_cold or ss_hot.

What is not done
----------------

- The stretch row comparator_noise is missed at every corner, by a factor of 1.5 to 2.0 on the drawn cell.
- The inputs load the virtual ground with about 71 fF each, which lowers beta below the plan's 0.17 (see Input capacitance).
- The offset sigma is 2.06 mV at fs, just above the design target of 2 mV (see Offset). With the enable it is 2.00 mV at ff_hot, and 2.01 mV at tt_1v2 (see With the enable).
- The full form has not been run on the cell with the enable.
- comp_current ran by hand, before its [[bench]] entry was added.
- With EN low, the cell draws less only while CLKC stays low (see Enable).
- With mismatch, 3 of 40 samples at ss_cold take 0.901 to 0.956 ns to decide 0.2 mV, past the 0.9 ns that the decision_time row allows without mismatch (see Decisions with mismatch).
- One extracted offset run takes about 11 s against its budget of 2 s.
