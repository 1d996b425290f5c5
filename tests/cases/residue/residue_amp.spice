* Residue amplifier stand-in
*
* A behavioural residue_amp with the block's ports, for the residue bench's tests. It is a test input and never
* part of a signed-off cell. Switches are smooth conductances, capacitors are ideal at the architecture's sizes,
* the op-amp has one pole, and the comparator is an ideal sampler with an offset for each conversion.
*
* Parameters
* | name | meaning |
* |---|---|
* | gain, gbw | op-amp gain and gain-bandwidth product, without load |
* | ron_feedback | resistance of the PH2 feedback switch |
* | ron_reference | resistance of each PH2 reference switch, VREFP, VREFN or VCMO to a unit's bottom plate |
* | tau_input | time constant of each unit's input switch with its unit |
* | offset1 to offset6 | comparator trip point at the virtual ground, VXP - VXN, in each conversion |
* | shift1 to shift6 | step of VXP - VXN placed by a charge on the virtual ground after the last SA step |
* | error1 to error6 | error added to VOUTP - VOUTN at the ports in each conversion |
* | lsb_sign | 1, or -1 to drive the bit-0 units the wrong way |
* | load | the bench's next-stage load on each output, for the placed charge |
*
* Internal nodes that the bench reads: VXP and VXN (virtual ground), OAP and OAN (op-amp outputs).

* Switch control, 0 to 1 over the middle fifth of the supply
.func switch_on(x) {max(0, min(1, (x / vdd - 0.4) / 0.2))}

* One side of the MDAC, one input switch per unit
* Every unit's bottom plate goes to the input while PH1 is high, and units 1 to 3 to a reference while PH2
* is high: VREFP on side P and VREFN on side N for an UP line, the reverse for a DN line, else VCMO.
* Each of units 1 to 3 has its bottom-plate parasitic to VSS, so that during the DA steps its plate is held
* only through its reference switch, as in design review T1.
.subckt mdac_side VIN VX BOTTOM1 BOTTOM2 BOTTOM3 BOTTOM4 VREFHI VREFLO VCMO PH1 PH2 UP2 UP1 UP0 DN2 DN1 DN0 VSS
+ params: tau_input=0.5n ron_reference=10 bottom_parasitic=10f goff=1e-12

* Input switches
* Size each for the same time constant, the sampling units' switches with their bottom-plate parasitic too.
.param ron_input={tau_input / (unit + bottom_parasitic)} ron_input_feedback={tau_input / unit}
Bin1 VIN BOTTOM1 I = v(VIN, BOTTOM1) * (goff + switch_on(v(PH1)) / ron_input)
Bin2 VIN BOTTOM2 I = v(VIN, BOTTOM2) * (goff + switch_on(v(PH1)) / ron_input)
Bin3 VIN BOTTOM3 I = v(VIN, BOTTOM3) * (goff + switch_on(v(PH1)) / ron_input)
Bin4 VIN BOTTOM4 I = v(VIN, BOTTOM4) * (goff + switch_on(v(PH1)) / ron_input_feedback)

* Reference switches
Bhi1 VREFHI BOTTOM1 I = v(VREFHI, BOTTOM1) * switch_on(v(PH2)) * switch_on(v(UP0)) / ron_reference
Bhi2 VREFHI BOTTOM2 I = v(VREFHI, BOTTOM2) * switch_on(v(PH2)) * switch_on(v(UP1)) / ron_reference
Bhi3 VREFHI BOTTOM3 I = v(VREFHI, BOTTOM3) * switch_on(v(PH2)) * switch_on(v(UP2)) / ron_reference
Blo1 VREFLO BOTTOM1 I = v(VREFLO, BOTTOM1) * switch_on(v(PH2)) * switch_on(v(DN0)) / ron_reference
Blo2 VREFLO BOTTOM2 I = v(VREFLO, BOTTOM2) * switch_on(v(PH2)) * switch_on(v(DN1)) / ron_reference
Blo3 VREFLO BOTTOM3 I = v(VREFLO, BOTTOM3) * switch_on(v(PH2)) * switch_on(v(DN2)) / ron_reference
Bmid1 VCMO BOTTOM1 I = v(VCMO, BOTTOM1) * switch_on(v(PH2)) * (1 - switch_on(v(UP0))) * (1 - switch_on(v(DN0))) / ron_reference
Bmid2 VCMO BOTTOM2 I = v(VCMO, BOTTOM2) * switch_on(v(PH2)) * (1 - switch_on(v(UP1))) * (1 - switch_on(v(DN1))) / ron_reference
Bmid3 VCMO BOTTOM3 I = v(VCMO, BOTTOM3) * switch_on(v(PH2)) * (1 - switch_on(v(UP2))) * (1 - switch_on(v(DN2))) / ron_reference

* Units and bottom-plate parasitics
C1 VX BOTTOM1 {unit}
C2 VX BOTTOM2 {unit}
C3 VX BOTTOM3 {unit}
C4 VX BOTTOM4 {unit}
Cbottom1 BOTTOM1 VSS {bottom_parasitic}
Cbottom2 BOTTOM2 VSS {bottom_parasitic}
Cbottom3 BOTTOM3 VSS {bottom_parasitic}
.ends mdac_side

.subckt residue_amp VINP VINN VCMI VCMO VREFP VREFN IREF PH1E PH1 PH2 PHOP CLAMP UP2 UP1 UP0 DN2 DN1 DN0 CLKC
+ D7 D6 D5 D4 D3 D2 D1 D0 COMPP COMPN VOUTP VOUTN VDD VSS
+ params: gain=100 gbw=290meg ron_feedback=50 ron_reference=10 tau_input=0.5n lsb_sign=1
+ offset1=0 offset2=0 offset3=0 offset4=0 offset5=0 offset6=0
+ shift1=0 shift2=0 shift3=0 shift4=0 shift5=0 shift6=0
+ error1=0 error2=0 error3=0 error4=0 error5=0 error6=0 load=150f

* Sizes
* MDAC unit and virtual-ground parasitic (op-amp and comparator inputs, wiring) for a beta of about 0.17,
* a sampling unit's bottom-plate parasitic, C-DAC unit and attenuation capacitor, and the output's own switch
* and wiring capacitance.
.param unit=60.5f parasitic=110f bottom_parasitic=10f cdac_unit=4.1f attenuation=47.1f output_wiring=50f
.param ron=10 goff=1e-12

* Input sampling
xsidep VINP VXP BP1 BP2 BP3 BP4 VREFP VREFN VCMO PH1 PH2 UP2 UP1 UP0 DN2 DN1 DN0 VSS mdac_side
+ tau_input={tau_input} ron_reference={ron_reference} bottom_parasitic={bottom_parasitic}
xsiden VINN VXN BN1 BN2 BN3 BN4 VREFN VREFP VCMO PH1 PH2 UP2 UP1 UP0 DN2 DN1 DN0 VSS mdac_side
+ tau_input={tau_input} ron_reference={ron_reference} bottom_parasitic={bottom_parasitic}

* Virtual ground
* Top plates to VCMI while PH1E is high, and the parasitic of the op-amp and comparator inputs.
Btopp VCMI VXP I = v(VCMI, VXP) * (goff + switch_on(v(PH1E)) / ron)
Btopn VCMI VXN I = v(VCMI, VXN) * (goff + switch_on(v(PH1E)) / ron)
Cparp VXP VSS {parasitic}
Cparn VXN VSS {parasitic}

* Feedback switch
* The feedback unit's bottom plate to the MDAC output while PH2 is high.
Bfbp OUTP BP4 I = v(OUTP, BP4) * switch_on(v(PH2)) / ron_feedback
Bfbn OUTN BN4 I = v(OUTN, BN4) * switch_on(v(PH2)) / ron_feedback

* Op-amp
* One pole with its gain and GBW on an internal node, held at zero while CLAMP is high so that each
* amplification starts from VCMO. The outputs follow it through 200 Ohm and are clamped to VCMO while CLAMP is
* high, within the rails.
.param pole_c=1p pole_gm={6.2831853 * gbw * pole_c} pole_r={gain / pole_gm}
Gpole POLE VSS VXP VXN {pole_gm}
Rpole POLE VSS {pole_r}
Cpole POLE VSS {pole_c}
Bhold POLE VSS I = v(POLE, VSS) * switch_on(v(CLAMP)) / ron
Bdrivep DRIVEP VSS V = max(0, min(v(VDD), v(VCMO) + v(POLE, VSS) / 2))
Bdriven DRIVEN VSS V = max(0, min(v(VDD), v(VCMO) - v(POLE, VSS) / 2))
Routp DRIVEP OAP 200
Routn DRIVEN OAN 200
Cowp OAP VSS 40f
Cown OAN VSS 40f
Bclampp VCMO OAP I = v(VCMO, OAP) * switch_on(v(CLAMP)) / ron
Bclampn VCMO OAN I = v(VCMO, OAN) * switch_on(v(CLAMP)) / ron

* PHOP switch and output reset
Bphopp OAP OUTP I = v(OAP, OUTP) * (goff + switch_on(v(PHOP)) / ron)
Bphopn OAN OUTN I = v(OAN, OUTN) * (goff + switch_on(v(PHOP)) / ron)
Bresetp VCMO OUTP I = v(VCMO, OUTP) * switch_on(v(PH1)) / ron
Bresetn VCMO OUTN I = v(VCMO, OUTN) * switch_on(v(PH1)) / ron
Cwirep OUTP VSS {output_wiring}
Cwiren OUTN VSS {output_wiring}

* Correction C-DAC
* 256 units a side and a termination unit on VSS, the top node reset to VCMO while PH1 is high. Side P's plates
* follow the D lines and side N's their complements, so that a rising code raises VOUTP - VOUTN.
Bplatep0 PLATEP0 VSS V = lsb_sign > 0 ? v(D0) : v(VDD) - v(D0)
Bplaten0 PLATEN0 VSS V = v(VDD) - v(PLATEP0)
Ccdacp0 TOPP PLATEP0 {cdac_unit}
Ccdacn0 TOPN PLATEN0 {cdac_unit}
Ccdacp1 TOPP D1 {2 * cdac_unit}
Ccdacp2 TOPP D2 {4 * cdac_unit}
Ccdacp3 TOPP D3 {8 * cdac_unit}
Ccdacp4 TOPP D4 {16 * cdac_unit}
Ccdacp5 TOPP D5 {32 * cdac_unit}
Ccdacp6 TOPP D6 {64 * cdac_unit}
Ccdacp7 TOPP D7 {128 * cdac_unit}
Bbarn1 BAR1 VSS V = v(VDD) - v(D1)
Bbarn2 BAR2 VSS V = v(VDD) - v(D2)
Bbarn3 BAR3 VSS V = v(VDD) - v(D3)
Bbarn4 BAR4 VSS V = v(VDD) - v(D4)
Bbarn5 BAR5 VSS V = v(VDD) - v(D5)
Bbarn6 BAR6 VSS V = v(VDD) - v(D6)
Bbarn7 BAR7 VSS V = v(VDD) - v(D7)
Ccdacn1 TOPN BAR1 {2 * cdac_unit}
Ccdacn2 TOPN BAR2 {4 * cdac_unit}
Ccdacn3 TOPN BAR3 {8 * cdac_unit}
Ccdacn4 TOPN BAR4 {16 * cdac_unit}
Ccdacn5 TOPN BAR5 {32 * cdac_unit}
Ccdacn6 TOPN BAR6 {64 * cdac_unit}
Ccdacn7 TOPN BAR7 {128 * cdac_unit}
Ctermp TOPP VSS {cdac_unit}
Ctermn TOPN VSS {cdac_unit}
Bcdacresetp VCMO TOPP I = v(VCMO, TOPP) * switch_on(v(PH1)) / ron
Bcdacresetn VCMO TOPN I = v(VCMO, TOPN) * switch_on(v(PH1)) / ron
Cattenuationp TOPP OUTP {attenuation}
Cattenuationn TOPN OUTN {attenuation}

* Comparator
* Samples VXP - VXN against the conversion's trip point at each rising edge of CLKC and holds the decision,
* as the SR latch does, with 0.4 ns from the edge to its outputs.
Btrip TRIP VSS V = v(VDD) * max(0, min(1, 0.5 + (v(VXP, VXN) - (time < 50n ? offset1 : time < 100n ? offset2
+ : time < 150n ? offset3 : time < 200n ? offset4 : time < 250n ? offset5 : offset6)) / 1u))
acompin [TRIP CLKC] [trip_bit clock_bit] comparator_in
acompflop trip_bit clock_bit null null high_bit low_bit comparator_flop
acompout [high_bit low_bit] [COMPP COMPN] comparator_out
.model comparator_in adc_bridge(in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=1p fall_delay=1p)
.model comparator_flop d_dff(clk_delay=0.33n rise_delay=20p fall_delay=20p ic=0)
.model comparator_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)

* Placed charge
* After the last SA step (at 48 ns of each conversion) a charge of shift times the virtual ground's effective
* capacitance, half on each side, steps VXP - VXN by the conversion's shift.
* The output carries the bench's next-stage load too.
.param output_c={load + output_wiring + attenuation * 257 * cdac_unit / (attenuation + 257 * cdac_unit)}
.param feedback_series={unit * output_c / (unit + output_c)}
.param virtual_c={3 * unit + parasitic + feedback_series}
.param pulse_area={0.25n}
Ishiftp VSS VXP pwl(0 0 48n 0 48.05n {shift1 * virtual_c / 2 / pulse_area} 48.25n {shift1 * virtual_c / 2 / pulse_area}
+ 48.3n 0 98n 0 98.05n {shift2 * virtual_c / 2 / pulse_area} 98.25n {shift2 * virtual_c / 2 / pulse_area}
+ 98.3n 0 148n 0 148.05n {shift3 * virtual_c / 2 / pulse_area} 148.25n {shift3 * virtual_c / 2 / pulse_area}
+ 148.3n 0 198n 0 198.05n {shift4 * virtual_c / 2 / pulse_area} 198.25n {shift4 * virtual_c / 2 / pulse_area}
+ 198.3n 0 248n 0 248.05n {shift5 * virtual_c / 2 / pulse_area} 248.25n {shift5 * virtual_c / 2 / pulse_area}
+ 248.3n 0 298n 0 298.05n {shift6 * virtual_c / 2 / pulse_area} 298.25n {shift6 * virtual_c / 2 / pulse_area} 298.3n 0)
Ishiftn VXN VSS pwl(0 0 48n 0 48.05n {shift1 * virtual_c / 2 / pulse_area} 48.25n {shift1 * virtual_c / 2 / pulse_area}
+ 48.3n 0 98n 0 98.05n {shift2 * virtual_c / 2 / pulse_area} 98.25n {shift2 * virtual_c / 2 / pulse_area}
+ 98.3n 0 148n 0 148.05n {shift3 * virtual_c / 2 / pulse_area} 148.25n {shift3 * virtual_c / 2 / pulse_area}
+ 148.3n 0 198n 0 198.05n {shift4 * virtual_c / 2 / pulse_area} 198.25n {shift4 * virtual_c / 2 / pulse_area}
+ 198.3n 0 248n 0 248.05n {shift5 * virtual_c / 2 / pulse_area} 248.25n {shift5 * virtual_c / 2 / pulse_area}
+ 248.3n 0 298n 0 298.05n {shift6 * virtual_c / 2 / pulse_area} 298.25n {shift6 * virtual_c / 2 / pulse_area} 298.3n 0)

* Output error
* Each conversion's error is added at the ports during its whole period, so that it shows at the read and not
* at the virtual ground. The last one holds through the LSB toggle.
Verrorp VOUTP OUTP pwl(0 {error1 / 2} 49.9n {error1 / 2} 50n {error2 / 2} 99.9n {error2 / 2} 100n {error3 / 2}
+ 149.9n {error3 / 2} 150n {error4 / 2} 199.9n {error4 / 2} 200n {error5 / 2} 249.9n {error5 / 2}
+ 250n {error6 / 2})
Verrorn VOUTN OUTN pwl(0 {-error1 / 2} 49.9n {-error1 / 2} 50n {-error2 / 2} 99.9n {-error2 / 2}
+ 100n {-error3 / 2} 149.9n {-error3 / 2} 150n {-error4 / 2} 199.9n {-error4 / 2} 200n {-error5 / 2}
+ 249.9n {-error5 / 2} 250n {-error6 / 2})

.ends residue_amp
