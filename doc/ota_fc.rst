ota_fc: folded-cascode op-amp
=============================

``ota_fc`` is the op-amp of the residue amplifier. It amplifies during PHOP and leaves a residue error that the digital-amplifier steps correct afterwards, so it is deliberately modest: about 45 dB of gain and 200 to 300 MHz of unity-gain frequency into the MDAC load of 500 fF per output. You find the schematic in ``blocks/ota_fc/ota_fc.sch``, the symbol next to it and the layout recipe in ``blocks/ota_fc/layout.py``.

Circuit
-------

The input pair M1 and M2 is pMOS, so that it works at the virtual-ground common mode of about 0.3 V. Its drains fold into the nMOS sinks M3 and M4, and the signal current flows up through the nMOS cascodes M5 and M6 to the outputs. The pMOS cascodes M7 and M8 sit on loads that are split in two. A fixed part (M9, M10) mirrors the bias VBP1, and a larger part (M11, M12) is driven by the common-mode feedback through CMFB_IN.

The common-mode feedback uses two nMOS sense pairs. M14 and M15 compare OUTP with VCMO on the tail TA, and M16 and M17 compare OUTN with VCMO on the tail TB. The VCMO sides drain into the cascoded diode M20 and M21, whose gate is CMFB_OUT. When the outputs rise, less current reaches that diode, CMFB_OUT rises and the controlled loads give less current. The output sides drain into a matching diode (M22, M23), so that both halves of each sense pair see the same drain voltage and the pair adds no systematic offset to the output common mode.

The loop runs out of the cell at CMFB_OUT and back in at CMFB_IN. The level above joins the two pins with a wire. The ota_ac bench breaks the loop there to measure it.

The bias is made from the 10 uA that the testbench sinks into IREF from VDD. IREF itself is the gate of the nMOS cascodes (diode M31). M26 and M32 copy IREF into the pMOS reference M27 and M28 (VBP1) and the pMOS cascode diode M33 (VBP2). M29 and M30 feed the nMOS reference M24 and M25 (VBN1) for the sinks and the sense tails. Every reference is cascoded like the devices that copy it, so that each copy runs at the drain voltage of its reference. No bias voltage depends on another in a loop, so the network has no state without current.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - INP, INN
     - in
     - differential input, common mode about 0.3 V
   * - OUTP, OUTN
     - out
     - differential output, common mode at VCMO
   * - VCMO
     - in
     - output common-mode reference, VDD/2
   * - IREF
     - in
     - bias reference, 10 uA sunk from VDD into the pin
   * - CMFB_OUT
     - out
     - output of the common-mode sense amplifier
   * - CMFB_IN
     - in
     - gate of the controlled loads, joined to CMFB_OUT at the level above
   * - VDD, VSS
     - supply
     - 1.08 V binding, 1.2 V nominal

Devices
-------

Currents are the design values at tt and 1.08 V.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W / L (um), fingers
     - current
   * - M1, M2
     - input pair
     - 44 / 0.25, 8
     - 85 uA each
   * - M3, M4
     - folding sinks
     - 44 / 1, 44
     - 110 uA each
   * - M5, M6
     - nMOS cascodes
     - 16 / 0.3, 16
     - 25 uA each
   * - M7, M8
     - pMOS cascodes
     - 16 / 0.4, 8
     - 25 uA each
   * - M9, M10
     - fixed loads
     - 2.5 / 0.5, 2
     - 5 uA each
   * - M11, M12
     - controlled loads
     - 10 / 0.5, 8
     - 20 uA each
   * - M13
     - tail
     - 85 / 0.5, 68
     - 170 uA
   * - M14 to M17
     - common-mode sense pairs
     - 4 / 0.3, 4
     - 5 uA each
   * - M18, M19
     - sense tails
     - 4 / 1, 4
     - 10 uA each
   * - M20 to M23
     - sense diodes with their cascodes
     - 5 / 0.5 and 4 / 0.4
     - 10 uA each
   * - M24 to M33
     - bias network
     - see the schematic
     - 25 uA with IREF

Layout
------

The recipe reads every size from the netlist that xschem writes and draws eight matched groups, each inside its own guard ring. The current sources of each polarity share one group, interleaved in pairs of fingers over four rows with every second row reversed, so that each device's centroid sits near the group's centre. The two halves of each cascode pair share no diffusion net, so each half has rows of its own, stacked ABBA from the bottom. The input pair is the common-centroid ``diff_pair`` of the library. In the current-source rows the rail track runs between the drain tracks of the two sides (FN and FP, XN and XP), because a differential pair of drains on neighbouring tracks couples twice as hard as a drain and a rail. The extracted coupling between the two folding nodes is 10.9 fF, and between the two load nodes 10.5 fF.

The groups are stacked so that each signal path joins neighbouring groups: the nMOS bias, the nMOS current sources, the nMOS cascodes, the input pair, the sense pairs, the pMOS cascodes, the pMOS current sources and the pMOS diode. The assembler joins the groups with one Metal5 trunk per net to their right and Metal4 stubs that keep a free track between different nets wherever a column leaves room. The block is 65.6 um by 155.5 um (10,200 um2).

.. image:: pictures/ota_fc_layout.png
   :width: 300

The picture is drawn by ``doc/scripts/layout_picture.py build/gds/ota_fc.gds doc/pictures/ota_fc_layout.png 360`` with KLayout.

Results
-------

The figures below are from ``signoff sim signoff/residue_amp.toml ota_ac`` at commit f6556fb, on the netlist that signoff extracts from the layout, with each output loaded by 500 fF. The supply current includes IREF.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - GBW (MHz)
     - phase margin (deg)
     - current (uA)
     - CMFB margin (deg)
     - output common mode (V)
   * - tt
     - 47.1
     - 255.2
     - 63.5
     - 272.4
     - 61.3
     - 0.523
   * - ss_hot
     - 43.8
     - 208.0
     - 63.8
     - 267.2
     - 67.5
     - 0.509
   * - ss_cold
     - 48.8
     - 292.1
     - 63.4
     - 265.3
     - 65.8
     - 0.512
   * - ff_cold
     - 49.0
     - 301.1
     - 63.0
     - 280.3
     - 54.9
     - 0.536
   * - ff_hot
     - 44.0
     - 218.2
     - 64.1
     - 282.3
     - 63.6
     - 0.518
   * - sf
     - 47.1
     - 255.5
     - 63.3
     - 271.9
     - 61.4
     - 0.525
   * - fs
     - 47.2
     - 255.7
     - 63.8
     - 272.9
     - 61.2
     - 0.522
   * - tt_1v2
     - 47.9
     - 258.9
     - 62.8
     - 278.7
     - 59.0
     - 0.596
   * - ss_hot_1v2
     - 45.1
     - 211.5
     - 63.1
     - 273.5
     - 65.1
     - 0.582
   * - ff_cold_1v2
     - 49.9
     - 305.1
     - 62.2
     - 287.1
     - 53.1
     - 0.606

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - dc_gain
     - at least 40 dB
     - 43.8 dB
     - ss_hot
   * - gbw
     - at least 200 MHz
     - 208.0 MHz
     - ss_hot
   * - phase_margin
     - at least 60 deg
     - 62.2 deg
     - ff_cold_1v2
   * - opamp_current
     - at most 300 uA
     - 287.1 uA
     - ff_cold_1v2
   * - cm_phase_margin
     - at least 45 deg
     - 53.1 deg
     - ff_cold_1v2

Each phase margin counts the phase lost since 1 kHz, and the bench takes 180 deg off an op-amp that inverts, so that no wrap of the phase can pass a wrong sense.

Every row holds at every corner, but the margins are thin. The GBW at ss_hot is 4 % above its limit and the phase margin 2.2 deg above its own. The supply current reaches 287 uA at ff_cold_1v2 and 282 uA at ff_hot, above the design target of 280 uA and below the limit of 300 uA. The design sums to 265 uA (170 uA of tail, 50 uA of loads, 20 uA of common-mode feedback and 25 uA of bias with IREF). The extra current at the fast corners comes from channel-length modulation in the tail, which has no room for a cascode at 1.08 V.

.. image:: pictures/ota_fc_bode_tt.png
   :width: 480

The Bode plot is drawn by ``doc/scripts/ota_bode.py build/signoff/residue_amp.sim.ota_ac/spec/ota_ac/tt_cload_500f doc/pictures/ota_fc_bode_tt.png``, which runs signoff's extracted deck at tt again with the response written out.

One extracted ota_ac run (operating point and three AC sweeps of 400 points) takes 9.3 s on one core. The ten corners take 24 s of wall time in signoff.

Hand calculation of the GBW
---------------------------

At tt the operating point of the schematic gives gm = 1.21 mS for each input device at 85 uA. Each output carries the 500 fF load, 48 fF of extracted wiring (the sum of the capacitors on OUTP in the extracted netlist) and about 40 fF of device capacitance. So gm / (2 pi C) = 1.21 mS / (2 pi x 588 fF) = 327 MHz. A second pole that leaves 63 deg of phase margin moves the crossing down by a factor of 1/sqrt(1 + tan(27 deg)^2) = 0.89, to 291 MHz. The extracted bench reads 255 MHz. The remaining 12 % is the signal current that the folding nodes keep: each carries about 200 fF (92 and 119 fF of it wiring, the two sides unequal because the floorplan is a single column) against the 1/gm of its cascode, so part of the input current never reaches the output at the crossing. A factor of two in the measurement would show here at once.

Planted fault
-------------

The fault ``short_cascode`` (``tests/faults/short_cascode.patch``) gives the nMOS cascode group (M5, M6, the bias cascode M25 and their dummies) the minimum length of 0.13 um. Signoff rebuilds the netlist and the layout in a copy and runs the dc_gain row. On the extracted netlist the gain falls to 36.2 dB at tt and 26.9 dB at ss_cold, against 47.1 dB and 48.8 dB without the fault, so the row fails and the fault is caught.

Checks of the bench
-------------------

The tests in ``tests/test_ota_ac_bench.py`` run the ota_ac deck on stand-ins of ota_fc built from ideal elements (``tests/cases/ota_ac/``), whose response is known in closed form.

.. list-table::
   :header-rows: 1

   * - stand-in
     - closed form
     - bench
   * - two poles, 45.1 dB, 1.47 and 530 MHz
     - 45.105 dB, 241.43 MHz, 65.88 deg
     - 45.105 dB, 241.49 MHz, 65.88 deg
   * - common-mode loop, ideal break point
     - 109.32 MHz, 56.29 deg
     - 109.35 MHz, 56.29 deg
   * - common-mode loop, 20 kOhm on both sides of the break
     - 61.80 MHz, 70.15 deg
     - 61.82 MHz, 70.14 deg
   * - outputs swapped, so that the op-amp inverts
     - no margin
     - about -114 deg

The loaded case tells the double injection from a voltage injection alone, which would read 115.4 deg there. A stand-in without the port CMFB_IN and a bench output with a garbled figure line each fail with a message. The figures are from ``python3 -m pytest tests/test_ota_ac_bench.py -s``.

Not characterised yet
---------------------

The output common-mode error at full differential swing at ss_cold, the op-amp's offset over mismatch and its noise are not measured yet. The sense pairs run in weak inversion, so at the full swing of 0.2 V per side each pair is steered almost wholly to one side and the common-mode loop gain falls. Because the two pairs saturate symmetrically, the common mode should stay near VCMO, but the loop is slow there. This has not been simulated yet, and the residue bench, where the op-amp leaves VCMO only during PHOP, is the place to measure it.
