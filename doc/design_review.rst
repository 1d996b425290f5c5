Design review
=============

This table follows the findings on the first plan of the residue amplifier and the cases of the second reading. Each row gives the failing case, its severity, the fix, and the test or run that covers it. A row whose cover belongs to a part that is not built yet says so, and that part has its row in ``signoff/pending``.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The full specification needs several core-hours of extracted residue and comparator runs, far beyond a 60-minute CI on two cores.
     - blocks CI
     - CI runs the locked short form. The full form runs before a release. The comparator offset is found by a search inside one transient. Each bench has a time budget.
     - Not built yet for the top cell. The wall time of each step of ``.ci/run`` is printed by ``make test``, and each bench's first extracted run time goes into its datasheet. On two cores (``taskset -c 0,1 .ci/run`` on a clean clone) CI took 1,184 s at commit 521a8ae and 753 s at commit 3e9ac02, run one after the other, and the residue amplifier's short form 952 s and 529 s of it. The offset search in one transient (``doc/comparator.rst``), the code walk of cdac_weights (``doc/cdac_da.rst``) and the coarser first phase of comp_delay made the difference. At commit 82dfe95 CI took 846 s on two cores while other simulations shared the machine. The residue bench on the top cell's schematic takes 150 to 170 s a run, so its 45 runs of the short form would need about an hour of the two cores, and it runs only in the full form until the block is faster (``doc/residue_amp.rst``, Run time).
   * - R2
     - With PHOP open the op-amp runs open loop and unloaded, rails its outputs and disturbs the virtual ground through its input pair.
     - risks the residue rows
     - Clamp the op-amp outputs to VCMO whenever PHOP is low, and add the row on the common-mode loop's phase margin.
     - The row cm_phase_margin, met on the extracted ``ota_fc`` at all ten corners (53.1 deg at worst, ``doc/ota_fc.rst``). The top cell's schematic clamps each op-amp output with one ``boot_switch``, and the residue rows hold on it at every corner of the full form (``doc/residue_amp.rst``). Its layout is not drawn yet.
   * - R3
     - At 125 C the input pair's gm/ID falls, and the GBW into 500 fF drops below 200 MHz.
     - blocks the gbw row
     - Size gm at ss_hot, with a 140 uA tail.
     - The row gbw at ss_hot and ss_hot_1v2, met on the extracted ``ota_fc`` (208.0 and 211.5 MHz, ``doc/ota_fc.rst``). After extraction a 140 uA tail was not enough, so the tail carries 170 uA and the load branches 25 uA each, and the total current stays within its limit.
   * - R4
     - The feedback factor is nearer 0.17 than 0.2 once the input pair, comparator and wiring load the virtual ground, and the correction range shrinks at the bcs corner.
     - risks the residue rows
     - Take beta as 0.17 everywhere, an LSB of 1.25 mV at typical capacitance and a comparator designed for 2 mV of offset sigma.
     - The extracted ``cdac_da`` has an LSB of 1.266 mV at tt and a range of plus or minus 147.6 mV at bcs (``doc/cdac_da.rst``). The drawn comparator's offset sigma is 1.85 mV over 40 extracted samples at tt and at most 2.06 mV (fs) over the full form's corners, and its inputs add about 71 fF each to the virtual ground, which lowers beta to about 0.162 before the top cell's wiring (``doc/comparator.rst``). The da_range row waits for the top cell.
   * - R5
     - An ideal SA already spreads the final virtual-ground values over most of one LSB, so a one-LSB spread leaves no room, and a toggle that steps the wrong way passes everything.
     - blocks the residue rows
     - Judge each conversion about the midpoint of the run, so the window is a spread of two LSB, and fail a run whose LSB step has the wrong size or sign.
     - ``tests/test_residue_bench.py`` on the behavioural stand-in: final values placed for spreads of 1.9 and 2.1 LSB in both orders give within_lsb 1 and 0, and a toggle that steps the wrong way or lies outside 0.5 to 2 times its design value voids the run (``doc/residue_bench.rst``). The top cell that the bench will run on is not built yet.
   * - R6
     - An end dummy tied wholly to the rail shorts the shared diffusion of its neighbour to the rail.
     - costs time
     - A dummy's gate is on the off rail and both its diffusions on its neighbour's net. ``mos_row`` refuses a pattern in which a dummy would join two nets. ``signoff`` drops only a dummy whose gate, source and drain share one net, so the schematic lists the dummies as devices and the recipe checks that they match the drawn ones.
     - ``tests/test_mos_row.py`` and the LVS of the gallery in ``signoff/primitives.toml``.
   * - R7
     - With a fixed C-DAC the error reaches the LSB floor only after seven steps whatever the op-amp gain, and a shunt resistor on the floating output discharges it during the DA steps.
     - costs time
     - Scale the range with the op-amp error in the behavioural sweep, show the fixed C-DAC as a floor, and lower the gain with a resistor between the op-amp outputs ahead of the PHOP switches.
     - Not built yet (study).
   * - R8
     - The kit's cap_cmim scales one mismatch draw by its own area, so a group drawn as one instance with m = 128 carries about ten times the real mismatch.
     - costs time
     - Draw each binary group as an instance array of single units, and check that extraction keeps one device per unit.
     - ``tests/test_cdac_mismatch.py``: the 128 units of C7P have a sigma of 0.297 fF over 400 seeds in the schematic and in the extracted netlist, which keeps them as 128 devices, and one instance with m = 128 gives 11.2 times more. The recipe refuses a capacitor with m other than 1.
   * - R9
     - The noise budget leaves out the DA comparator, whose noise reaches the stage input divided by four times beta.
     - costs time
     - Give the stage noise as kT/C, comparator noise over 4 beta and the DA quantization together.
     - The stage-noise line of ``doc/comparator.rst``: with the extracted comparator's 284 uV at tt the stage noise is about 466 uV rms, against the plan's 313 uV. The stretch row comparator_noise is missed at every corner.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The residue rows read only the virtual ground. A sampled input that has not settled, a wrong reference or charge lost from the virtual ground still ends with the SA steps driving the virtual ground to the comparator's threshold, so the spread stays small while the residue at the output is wrong by many LSB.
     - risks the residue rows
     - In the runs without mismatch, the residue bench also compares the differential output at the read time with the charge-balance value from the extracted capacitors and the applied codes, less one common offset, and fails beyond one correction LSB.
     - The locked row residue_charge_balance, measured by the residue bench. ``tests/test_residue_bench.py`` on the behavioural stand-in with each input 1 % short of its step when PH1E opens gives within_lsb 1 and charge_balance_lsb 14.35 (``doc/residue_bench.rst``). The top cell is not built yet, so the row is open in ``signoff/pending``.
   * - S2
     - A StrongARM comparator with a pMOS input pair never decides 0.2 mV within the clock-high time at ss_cold and 1.08 V, because only its nMOS cross-coupled pair regenerates and it has barely more gate voltage than threshold there.
     - blocks the decision_time row
     - A double-tail latch-type comparator with a pMOS input stage and an nMOS-tailed latch whose outputs start at VDD, a CLKC high time of 1.0 ns, and the project row decision_time of at most 0.9 ns at every corner.
     - ``comp_delay`` on the extracted ``comparator``: 0.37 to 0.81 ns at all ten corners of the full form, 0.807 ns at ss_hot and 0.749 ns at ss_cold (``doc/comparator.rst``). The row holds in CI's short form.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - Each C-DAC step reaches the virtual ground through the PH2 feedback switch, and a plain gate of 12.4 kOhm at ss_cold leaves a time constant of 0.8 ns against a step window of 1.0 ns.
     - blocks the residue rows
     - The feedback switch is the constant-VGS cell ``boot_switch`` of at most 2 kOhm, the SA logic sets its delays, and the residue bench prints step_settling_lsb.
     - ``boot_switch`` meets ron_max at every corner of the full form after extraction, 620 Ohm at worst with MYV (``doc/boot_switch.rst``). ``tests/test_sa_logic.py`` checks that the SA logic sets every delay, and ``tests/test_residue_bench.py`` on the behavioural stand-in gives step_settling_lsb 0.018 with a 50 Ohm feedback switch and 12.5 with 12.4 kOhm (``doc/residue_bench.rst``). On the top cell's schematic, with ``boot_switch`` as the feedback switch, step_settling_lsb is 0.11 to 0.24 LSB at six corners of the full form and 0.27 to 0.64 LSB at ff_cold, tt_1v2, ff_cold_1v2 and ff_hot, where the figure also carries its own LSB measurement's error times up to 64 (``doc/residue_amp.rst``).
   * - R11
     - Charge balance holds only for capacitance from Vx to nets that stand still between sampling and read. About 1 um of parallel wire to a moving net uses the row's margin, so the row passes in schematic runs and fails after extraction with no figure that names the cause.
     - risks the residue rows
     - Route Vx inside a shield on a static net with the same parasitics for every unit, keep moving nets away, and let a bench of the extracted netlist print the largest coupling from Vx to each class of moving net as project rows.
     - The residue amplifier top cell, its Vx routing and its coupling bench, which are not built yet.
   * - R12
     - A plain-gate output clamp leaves the op-amp a gain of 11 to 20 from Vx at ss_cold, so its outputs move during the DA steps and couple back into Vx through the input pair.
     - risks the residue rows
     - Keep the clamp's gm R at most 0.1, or switch off the input pair's tail while PHOP is low, and let the residue bench print opamp_excursion_v.
     - ``tests/test_residue_bench.py`` on the behavioural stand-in: opamp_excursion_v reads 6.2 uV with an ideal clamp and 168.5 mV with a clamp of 20 kOhm (``doc/residue_bench.rst``). The top cell's schematic clamps with one ``boot_switch`` a side, a gm R of about 0.6, not 0.1, and reads opamp_excursion_v of 6.6 to 10.0 mV over the full form's corners. Four clamps a side at ss_cold left step_settling_lsb as it was (``doc/residue_amp.rst``, Clamp).
   * - R13
     - The PHOP switch's pole was estimated with the wrong capacitance, and a plain gate large enough for it injects a charge that follows the residue.
     - risks the residue rows
     - The pole counts the op-amp's own output capacitance in series with the load, and the PHOP switch is the constant-VGS cell.
     - ``boot_switch`` meets injection_spread at every corner of the full form after extraction, 0.13 mV at worst into 0.3 pF with MYV, with its overlap compensation (``doc/boot_switch.rst``). The top cell's schematic uses it as the PHOP switch (``doc/residue_amp.rst``).
   * - R14
     - charge_balance_lsb had no defined LSB. Divided by the LSB at Vx, the ideal probe's output error reads 1.75 and fails the row, and the planned cross-checks pass a scale error of 2 or 5.8.
     - blocks the residue_charge_balance row
     - The same LSB toggle measures the output step lsb_out_v, and charge_balance_lsb is divided by it.
     - ``tests/test_residue_bench.py`` on the behavioural stand-in: the nominal run reads 0.481, half its spread as it must be, and 2.80 on the Vx LSB. Outputs placed 0.9 and 1.1 output LSB from the midpoint, first and last in the run, pass and fail the row (``doc/residue_bench.rst``).

Review of the top cell
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - During the DA steps each sampling unit's bottom plate is held only by its reference switch, so a C-DAC step first reaches Vx as if the plates floated and then relaxes as the switches recharge them. A plain gate at the mid level is 12.4 kOhm or more at ss_cold and leaves about 9 LSB of a 64-LSB step at the next decision.
     - blocks the residue rows
     - The reference switches are part of the DA step path and are at most 2 kOhm at every corner: transmission gates at VREFP and VREFN, a constant-VGS switch at the mid level. step_settling_lsb becomes a project row of at most 0.25 LSB, the stand-in gets reference switches as resistors, and the bench reads its LSB toggle after Vx has settled.
     - The project row reference_switch_ron on the schematic of ``reference_switch``: 355 Ohm at worst (ss_cold) over the full form's corners, and the mid level is ``boot_switch`` (``doc/residue_amp.rst``). The project row step_settling on the schematic of ``residue_amp``: 0.11 to 0.24 LSB at six corners of the full form, missed at ff_hot (0.64 LSB) by a drift from leakage, at ff_cold_1v2 (0.43 LSB) mostly at the first DA step, and at tt_1v2 and ff_cold (0.29 and 0.27 LSB) within the figure's own error, and on the pending list. ``tests/test_residue_bench.py`` on the stand-in: 0.018 LSB with 1 kOhm reference switches and 9.23 LSB with 12.4 kOhm, and a copy of the deck that reads the toggle before Vx has settled voids (``doc/residue_bench.rst``). The layout's rows come with part 2.
   * - T2
     - Limits on each class of coupling to Vx, each allowed the whole budget, pass together while their sum fails residue_charge_balance, and the classes left out the reference-switch gates and COMPP and COMPN.
     - risks the residue rows
     - One bench of the extracted netlist adds every coupling to a moving net times that net's movement between PH1E opening and the read, divides by the feedback unit and prints vx_coupling_error_v against a project row of 0.6 mV, with the largest coupling of each class beside it.
     - Not built yet. The bench vx_coupling needs the top cell's layout and comes with it in part 2.
   * - T3
     - With the drawn cells' extractions the correction LSB shrinks, and the comparator's trip shift between conversions does not.
     - blocks the residue rows
     - Not chosen yet.
     - residue_error_corners and residue_charge_balance fail at fs and ss_cold there, and stay in ``signoff/pending``.

