v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {residue: six conversions of the residue amplifier with the SA logic, then one toggle of the LSB} -1400 -1000 0 0 0.5 0.5 {}
T {Phases repeat every 50 ns as in the timing table of the architecture: PH1E 0 to 16.5 ns, PH1 0 to 17, PH2 17.5 to 49.5, PHOP 17.5 to 31, CLAMP 0 to 17 and 31.5 to 50, CLKC high for 1.0 ns from 32.5, 34.5, ... 46.5 ns. Each edge takes 50 ps from its time.} -1400 -940 0 0 0.3 0.3 {}
T {START rises at 50 ps. Until then PH1E and PH1 stand high and CLAMP low, so that the operating point has every node on a switch and every constant-VGS switch starts with its boost capacitor charged. Each phase then goes on as its repeating waveform.} -1400 -850 0 0 0.3 0.3 {}
T {RUN falls at 299 ns, after the sixth conversion's read. From then on PH2 and CLAMP stay high and the other phases low, and TOGGLE rises at 308 ns, late enough for Vx to settle from the last DA step.} -1400 -910 0 0 0.3 0.3 {}
T {The sub-ADC sets UP0, UP1, UP2 above 0.05, 0.15, 0.25 V and DN0, DN1, DN2 below -0.05, -0.15, -0.25 V of VINP - VINN, a reference code k from -3 to +3.} -1400 -880 0 0 0.3 0.3 {}
C {blocks/residue_amp/residue_amp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=VINP}
C {lab_pin.sym} -180 -160 0 0 {name=l2 lab=VINN}
C {lab_pin.sym} -180 -120 0 0 {name=l3 lab=VCMI}
C {lab_pin.sym} -180 -80 0 0 {name=l4 lab=VCMO}
C {lab_pin.sym} -180 -40 0 0 {name=l5 lab=VREFP}
C {lab_pin.sym} -180 0 0 0 {name=l6 lab=VREFN}
C {lab_pin.sym} -180 40 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} -180 80 0 0 {name=l8 lab=PH1E}
C {lab_pin.sym} -180 120 0 0 {name=l9 lab=PH1}
C {lab_pin.sym} -180 160 0 0 {name=l10 lab=PH2}
C {lab_pin.sym} -180 200 0 0 {name=l11 lab=PHOP}
C {lab_pin.sym} -180 240 0 0 {name=l12 lab=CLAMP}
C {lab_pin.sym} -180 280 0 0 {name=l13 lab=UP2}
C {lab_pin.sym} -180 320 0 0 {name=l14 lab=UP1}
C {lab_pin.sym} -180 360 0 0 {name=l15 lab=UP0}
C {lab_pin.sym} -180 400 0 0 {name=l16 lab=DN2}
C {lab_pin.sym} -180 440 0 0 {name=l17 lab=DN1}
C {lab_pin.sym} -180 480 0 0 {name=l18 lab=DN0}
C {lab_pin.sym} -180 520 0 0 {name=l19 lab=CLKC}
C {lab_pin.sym} -180 560 0 0 {name=l20 lab=D7}
C {lab_pin.sym} -180 600 0 0 {name=l21 lab=D6}
C {lab_pin.sym} -180 640 0 0 {name=l22 lab=D5}
C {lab_pin.sym} -180 680 0 0 {name=l23 lab=D4}
C {lab_pin.sym} -180 720 0 0 {name=l24 lab=D3}
C {lab_pin.sym} -180 760 0 0 {name=l25 lab=D2}
C {lab_pin.sym} -180 800 0 0 {name=l26 lab=D1}
C {lab_pin.sym} -180 840 0 0 {name=l27 lab=D0}
C {lab_pin.sym} 180 -40 0 1 {name=l28 lab=COMPP}
C {lab_pin.sym} 180 40 0 1 {name=l29 lab=COMPN}
C {lab_pin.sym} 180 120 0 1 {name=l30 lab=VOUTP}
C {lab_pin.sym} 180 200 0 1 {name=l31 lab=VOUTN}
C {lab_pin.sym} 0 -300 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 0 980 0 0 {name=l33 lab=VSS}
C {vsource.sym} -1400 -700 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -1400 -730 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -1400 -670 0 0 {name=l35 lab=0}
C {vsource.sym} -1300 -700 0 0 {name=Vss value=0}
C {lab_pin.sym} -1300 -730 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} -1300 -670 0 0 {name=l37 lab=0}
C {vsource.sym} -1200 -700 0 0 {name=Vcmi value="dc \{vcmi\}"}
C {lab_pin.sym} -1200 -730 0 0 {name=l38 lab=VCMI}
C {lab_pin.sym} -1200 -670 0 0 {name=l39 lab=0}
C {vsource.sym} -1100 -700 0 0 {name=Vcmo value="dc \{vdd / 2\}"}
C {lab_pin.sym} -1100 -730 0 0 {name=l40 lab=VCMO}
C {lab_pin.sym} -1100 -670 0 0 {name=l41 lab=0}
C {vsource.sym} -1000 -700 0 0 {name=Vrefp value="dc \{vdd / 2 + vref / 2\}"}
C {lab_pin.sym} -1000 -730 0 0 {name=l42 lab=VREFP}
C {lab_pin.sym} -1000 -670 0 0 {name=l43 lab=0}
C {vsource.sym} -900 -700 0 0 {name=Vrefn value="dc \{vdd / 2 - vref / 2\}"}
C {lab_pin.sym} -900 -730 0 0 {name=l44 lab=VREFN}
C {lab_pin.sym} -900 -670 0 0 {name=l45 lab=0}
C {isource.sym} -800 -700 0 0 {name=Iref value=10u}
C {lab_pin.sym} -800 -730 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} -800 -670 0 0 {name=l47 lab=IREF}
C {vsource.sym} -1400 -550 0 0 {name=Vinp value="pwl(0 \{vdd / 2 + vin1 / 2\} 49.95n \{vdd / 2 + vin1 / 2\} 50n \{vdd / 2 + vin2 / 2\} 99.95n \{vdd / 2 + vin2 / 2\} 100n \{vdd / 2 + vin3 / 2\} 149.95n \{vdd / 2 + vin3 / 2\} 150n \{vdd / 2 + vin4 / 2\} 199.95n \{vdd / 2 + vin4 / 2\} 200n \{vdd / 2 + vin5 / 2\} 249.95n \{vdd / 2 + vin5 / 2\} 250n \{vdd / 2 + vin6 / 2\})"}
C {lab_pin.sym} -1400 -580 0 0 {name=l48 lab=VINP}
C {lab_pin.sym} -1400 -520 0 0 {name=l49 lab=0}
C {vsource.sym} -1300 -550 0 0 {name=Vinn value="pwl(0 \{vdd / 2 - vin1 / 2\} 49.95n \{vdd / 2 - vin1 / 2\} 50n \{vdd / 2 - vin2 / 2\} 99.95n \{vdd / 2 - vin2 / 2\} 100n \{vdd / 2 - vin3 / 2\} 149.95n \{vdd / 2 - vin3 / 2\} 150n \{vdd / 2 - vin4 / 2\} 199.95n \{vdd / 2 - vin4 / 2\} 200n \{vdd / 2 - vin5 / 2\} 249.95n \{vdd / 2 - vin5 / 2\} 250n \{vdd / 2 - vin6 / 2\})"}
C {lab_pin.sym} -1300 -580 0 0 {name=l50 lab=VINN}
C {lab_pin.sym} -1300 -520 0 0 {name=l51 lab=0}
C {vsource.sym} -1400 -400 0 0 {name=Vph1e value="pwl(0 0 50p \{vdd\} 16.5n \{vdd\} 16.55n 0 50n 0) r=0"}
C {lab_pin.sym} -1400 -430 0 0 {name=l52 lab=PH1E_EACH}
C {lab_pin.sym} -1400 -370 0 0 {name=l53 lab=0}
C {vsource.sym} -1300 -400 0 0 {name=Vph1 value="pwl(0 0 50p \{vdd\} 17n \{vdd\} 17.05n 0 50n 0) r=0"}
C {lab_pin.sym} -1300 -430 0 0 {name=l54 lab=PH1_EACH}
C {lab_pin.sym} -1300 -370 0 0 {name=l55 lab=0}
C {vsource.sym} -1200 -400 0 0 {name=Vph2 value="pwl(0 0 17.5n 0 17.55n \{vdd\} 49.5n \{vdd\} 49.55n 0 50n 0) r=0"}
C {lab_pin.sym} -1200 -430 0 0 {name=l56 lab=PH2_EACH}
C {lab_pin.sym} -1200 -370 0 0 {name=l57 lab=0}
C {vsource.sym} -1100 -400 0 0 {name=Vphop value="pwl(0 0 17.5n 0 17.55n \{vdd\} 31n \{vdd\} 31.05n 0 50n 0) r=0"}
C {lab_pin.sym} -1100 -430 0 0 {name=l58 lab=PHOP_EACH}
C {lab_pin.sym} -1100 -370 0 0 {name=l59 lab=0}
C {vsource.sym} -1000 -400 0 0 {name=Vclamp value="pwl(0 \{vdd\} 17n \{vdd\} 17.05n 0 31.5n 0 31.55n \{vdd\} 50n \{vdd\}) r=0"}
C {lab_pin.sym} -1000 -430 0 0 {name=l60 lab=CLAMP_EACH}
C {lab_pin.sym} -1000 -370 0 0 {name=l61 lab=0}
C {vsource.sym} -900 -400 0 0 {name=Vclkc value="pwl(0 0 32.5n 0 32.55n \{vdd\} 33.5n \{vdd\} 33.55n 0 34.5n 0 34.55n \{vdd\} 35.5n \{vdd\} 35.55n 0 36.5n 0 36.55n \{vdd\} 37.5n \{vdd\} 37.55n 0 38.5n 0 38.55n \{vdd\} 39.5n \{vdd\} 39.55n 0 40.5n 0 40.55n \{vdd\} 41.5n \{vdd\} 41.55n 0 42.5n 0 42.55n \{vdd\} 43.5n \{vdd\} 43.55n 0 44.5n 0 44.55n \{vdd\} 45.5n \{vdd\} 45.55n 0 46.5n 0 46.55n \{vdd\} 47.5n \{vdd\} 47.55n 0 50n 0) r=0"}
C {lab_pin.sym} -900 -430 0 0 {name=l62 lab=CLKC_EACH}
C {lab_pin.sym} -900 -370 0 0 {name=l63 lab=0}
C {vsource.sym} -800 -400 0 0 {name=Vrun value="pwl(0 1 299n 1 299.05n 0)"}
C {lab_pin.sym} -800 -430 0 0 {name=l64 lab=RUN}
C {lab_pin.sym} -800 -370 0 0 {name=l65 lab=0}
C {vsource.sym} -600 -400 0 0 {name=Vstart value="pwl(0 0 50p 1)"}
C {lab_pin.sym} -600 -430 0 0 {name=l913 lab=START}
C {lab_pin.sym} -600 -370 0 0 {name=l914 lab=0}
C {vsource.sym} -700 -400 0 0 {name=Vtoggle value="pwl(0 0 308n 0 308.05n \{vdd\})"}
C {lab_pin.sym} -700 -430 0 0 {name=l66 lab=TOGGLE}
C {lab_pin.sym} -700 -370 0 0 {name=l67 lab=0}
C {bsource.sym} -1400 -250 0 0 {name=Bph1e VAR=V FUNC="v(PH1E_EACH) * v(RUN) + v(VDD) * (1 - v(START))" m=1}
C {lab_pin.sym} -1400 -280 0 0 {name=l68 lab=PH1E}
C {lab_pin.sym} -1400 -220 0 0 {name=l69 lab=0}
C {bsource.sym} -1300 -250 0 0 {name=Bph1 VAR=V FUNC="v(PH1_EACH) * v(RUN) + v(VDD) * (1 - v(START))" m=1}
C {lab_pin.sym} -1300 -280 0 0 {name=l70 lab=PH1}
C {lab_pin.sym} -1300 -220 0 0 {name=l71 lab=0}
C {bsource.sym} -1200 -250 0 0 {name=Bph2 VAR=V FUNC="v(PH2_EACH) * v(RUN) + v(VDD) * (1 - v(RUN))" m=1}
C {lab_pin.sym} -1200 -280 0 0 {name=l72 lab=PH2}
C {lab_pin.sym} -1200 -220 0 0 {name=l73 lab=0}
C {bsource.sym} -1100 -250 0 0 {name=Bphop VAR=V FUNC="v(PHOP_EACH) * v(RUN)" m=1}
C {lab_pin.sym} -1100 -280 0 0 {name=l74 lab=PHOP}
C {lab_pin.sym} -1100 -220 0 0 {name=l75 lab=0}
C {bsource.sym} -1000 -250 0 0 {name=Bclamp VAR=V FUNC="v(CLAMP_EACH) * v(RUN) * v(START) + v(VDD) * (1 - v(RUN))" m=1}
C {lab_pin.sym} -1000 -280 0 0 {name=l76 lab=CLAMP}
C {lab_pin.sym} -1000 -220 0 0 {name=l77 lab=0}
C {bsource.sym} -900 -250 0 0 {name=Bclkc VAR=V FUNC="v(CLKC_EACH) * v(RUN)" m=1}
C {lab_pin.sym} -900 -280 0 0 {name=l78 lab=CLKC}
C {lab_pin.sym} -900 -220 0 0 {name=l79 lab=0}
C {bsource.sym} -1400 -100 0 0 {name=Bup0 VAR=V FUNC="v(VDD) * max(0, min(1, 0.5 + (v(VINP, VINN) - 0.05) / 1m))" m=1}
C {lab_pin.sym} -1400 -130 0 0 {name=l80 lab=UP0}
C {lab_pin.sym} -1400 -70 0 0 {name=l81 lab=0}
C {bsource.sym} -1300 -100 0 0 {name=Bup1 VAR=V FUNC="v(VDD) * max(0, min(1, 0.5 + (v(VINP, VINN) - 0.15) / 1m))" m=1}
C {lab_pin.sym} -1300 -130 0 0 {name=l82 lab=UP1}
C {lab_pin.sym} -1300 -70 0 0 {name=l83 lab=0}
C {bsource.sym} -1200 -100 0 0 {name=Bup2 VAR=V FUNC="v(VDD) * max(0, min(1, 0.5 + (v(VINP, VINN) - 0.25) / 1m))" m=1}
C {lab_pin.sym} -1200 -130 0 0 {name=l84 lab=UP2}
C {lab_pin.sym} -1200 -70 0 0 {name=l85 lab=0}
C {bsource.sym} -1100 -100 0 0 {name=Bdn0 VAR=V FUNC="v(VDD) * max(0, min(1, 0.5 - (v(VINP, VINN) + 0.05) / 1m))" m=1}
C {lab_pin.sym} -1100 -130 0 0 {name=l86 lab=DN0}
C {lab_pin.sym} -1100 -70 0 0 {name=l87 lab=0}
C {bsource.sym} -1000 -100 0 0 {name=Bdn1 VAR=V FUNC="v(VDD) * max(0, min(1, 0.5 - (v(VINP, VINN) + 0.15) / 1m))" m=1}
C {lab_pin.sym} -1000 -130 0 0 {name=l88 lab=DN1}
C {lab_pin.sym} -1000 -70 0 0 {name=l89 lab=0}
C {bsource.sym} -900 -100 0 0 {name=Bdn2 VAR=V FUNC="v(VDD) * max(0, min(1, 0.5 - (v(VINP, VINN) + 0.25) / 1m))" m=1}
C {lab_pin.sym} -900 -130 0 0 {name=l90 lab=DN2}
C {lab_pin.sym} -900 -70 0 0 {name=l91 lab=0}
C {capa.sym} 400 120 0 0 {name=Cnextp value=150f m=1}
C {lab_pin.sym} 400 90 0 0 {name=l92 lab=VOUTP}
C {lab_pin.sym} 400 150 0 0 {name=l93 lab=VSS}
C {capa.sym} 500 120 0 0 {name=Cnextn value=150f m=1}
C {lab_pin.sym} 500 90 0 0 {name=l94 lab=VOUTN}
C {lab_pin.sym} 500 150 0 0 {name=l95 lab=VSS}
C {code_shown.sym} 600 -1000 0 0 {name=DRIVE only_toplevel=true value="
* Leakage of every node
* Give each node 1 TOhm to ground. Without it, mismatch sample 20 at ss_cold at commit 82dfe95 stopped on a
* time step that ngspice could not shrink, during a decision of the third conversion, and with it the same
* sample runs through. It moves Vx by less than 1 uV in a run.
.option rshunt=1e12

* Virtual-ground common mode and differential reference, VREFP - VREFN
.param vcmi = 0.3
.param vref = 0.4

* Differential inputs, VINP - VINN, one for each conversion
* They give the reference codes +3, 0, -3, +1, -2 and +3, residues of 0.36, -0.08, -0.38, 0.08, -0.04 and 0 V,
* so one near each end of the swing, and steps of up to 0.79 V between conversions.
.param vin1 = 0.39
.param vin2 = -0.02
.param vin3 = -0.395
.param vin4 = 0.12
.param vin5 = -0.21
.param vin6 = 0.30

* Design values of the correction LSB, at the virtual ground and at the output, for the control section
.csparam lsb_design = 0.2m
.csparam lsb_out_design = 1.25m
"}
C {benches/sa_logic.sym} -800 300 0 0 {name=xsa}
C {lab_pin.sym} -980 200 0 0 {name=l900 lab=COMPP}
C {lab_pin.sym} -980 240 0 0 {name=l901 lab=COMPN}
C {lab_pin.sym} -980 280 0 0 {name=l902 lab=CLKC}
C {lab_pin.sym} -980 320 0 0 {name=l903 lab=PH1}
C {lab_pin.sym} -980 360 0 0 {name=l904 lab=TOGGLE}
C {lab_pin.sym} -620 200 0 1 {name=l905 lab=D7}
C {lab_pin.sym} -620 240 0 1 {name=l906 lab=D6}
C {lab_pin.sym} -620 280 0 1 {name=l907 lab=D5}
C {lab_pin.sym} -620 320 0 1 {name=l908 lab=D4}
C {lab_pin.sym} -620 360 0 1 {name=l909 lab=D3}
C {lab_pin.sym} -620 400 0 1 {name=l910 lab=D2}
C {lab_pin.sym} -620 440 0 1 {name=l911 lab=D1}
C {lab_pin.sym} -620 480 0 1 {name=l912 lab=D0}
C {code_shown.sym} 1600 -1000 0 0 {name=MEASURE only_toplevel=true value="
.control
* Transient of six conversions and the LSB toggle
* Keep tstep and tmax coarse, and let the step control find the fine steps around the decisions. A tmax of
* 500 ps instead of the tstep's 100 ps takes a sixth of the time points out of the drawn cell's run, mostly in
* PH1, and moves Vx at the DA steps by at most 3 uV.
tran 100p 319n 0 500p
let half = v(vdd)[0] / 2
let vx = v(xdut.vxp) - v(xdut.vxn)
let vout = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let reference = v(vrefp) - v(vrefn)
let code = (v(d7) gt half) * 128 + (v(d6) gt half) * 64 + (v(d5) gt half) * 32 + (v(d4) gt half) * 16
let code = code + (v(d3) gt half) * 8 + (v(d2) gt half) * 4 + (v(d1) gt half) * 2 + (v(d0) gt half)
let reference_code = (v(up0) gt half) + (v(up1) gt half) + (v(up2) gt half)
let reference_code = reference_code - (v(dn0) gt half) - (v(dn1) gt half) - (v(dn2) gt half)

* Supply current over the six conversions
* The bench's IREF source draws its 10 uA from the same VDD node, so the figure includes it, as in ota_ac.
let supply_charge = integ(-i(vdd))
meas tran supply_charge_end find supply_charge at=300n
let supply_current_a = supply_charge_end / 300n

* LSB toggle
* Step D0 once after the last conversion, with PH2 held high, and take the signed step per code at the
* virtual ground and at the output. The toggle settles through the reference switches as the DA steps do
* (design review T1), so read each side about 10 ns after the D lines move, near 297.7 ns for the last DA step
* and 308.1 ns for the toggle.
meas tran vx_before find vx at=307.9n
meas tran vx_after find vx at=318n
meas tran out_before find vout at=307.9n
meas tran out_after find vout at=318n
meas tran code_before find code at=307.9n
meas tran code_after find code at=318n

* Round the code reads
* The code is a whole number at every time point, but a read between two time points can miss it by a
* rounding error. A read further than 0.01 from a whole number falls on a moving D line and voids the run.
let void = 0
let code_before_whole = floor(code_before + 0.5)
let code_after_whole = floor(code_after + 0.5)
let code_miss_before = abs(code_before - code_before_whole)
let code_miss_after = abs(code_after - code_after_whole)
if (code_miss_before gt 0.01) or (code_miss_after gt 0.01)
  echo Error: residue: a code read falls between two codes, $&code_before and $&code_after
  let void = 1
end
let code_step = code_after_whole - code_before_whole
if abs(code_step) ne 1
  echo Error: residue: the toggle moved the code by $&code_step, not by one
  let void = 1
  let code_step = 1
end

* Read each side three times, 2 ns apart
meas tran vx_before_first find vx at=303.9n
meas tran vx_before_early find vx at=305.9n
meas tran vx_after_first find vx at=314n
meas tran vx_after_early find vx at=316n
meas tran out_before_early find vout at=305.9n
meas tran out_after_early find vout at=316n

* Check that Vx has settled on each side of the toggle
* A slow mode bends the wave, so that its two steps on one side differ. A bend of more than 0.01 of the
* design LSB shows a mode that would leave part of the step out of lsb_v. A steady drift does not bend it.
let settle_limit = 0.01 * lsb_design
let bend_before = abs((vx_before - vx_before_early) - (vx_before_early - vx_before_first))
let bend_after = abs((vx_after - vx_after_early) - (vx_after_early - vx_after_first))
if bend_before gt settle_limit
  echo Error: residue: Vx still settles before the toggle, its steps differ by $&bend_before V against at most $&settle_limit V
  let void = 1
end
if bend_after gt settle_limit
  echo Error: residue: Vx still settles after the toggle, its steps differ by $&bend_after V against at most $&settle_limit V
  let void = 1
end

* Take out a steady drift
* Vx and the outputs of the drawn cell drift by up to a few uV per ns after the DA steps, from leakage that
* the toggle does not cause. Take the mean slope of the last step on each side as the drift and remove it over
* the 10.1 ns between the reads.
let vx_drift = ((vx_before - vx_before_early) + (vx_after - vx_after_early)) / 4n
let out_drift = ((out_before - out_before_early) + (out_after - out_after_early)) / 4n
let lsb_v = (vx_after - vx_before - vx_drift * 10.1n) / code_step
let lsb_out_v = (out_after - out_before - out_drift * 10.1n) / code_step

* Check the toggle's size and sense
* A step outside 0.5 to 2 times its design value, or of the wrong sign, means that the measurement is broken.
if lsb_v lt 0.5 * lsb_design
  echo Error: residue: the LSB step at the virtual ground is $&lsb_v V, outside 0.5 to 2 times $&lsb_design V
  let void = 1
end
if lsb_v gt 2 * lsb_design
  echo Error: residue: the LSB step at the virtual ground is $&lsb_v V, outside 0.5 to 2 times $&lsb_design V
  let void = 1
end
if lsb_out_v lt 0.5 * lsb_out_design
  echo Error: residue: the LSB step at the output is $&lsb_out_v V, outside 0.5 to 2 times $&lsb_out_design V
  let void = 1
end
if lsb_out_v gt 2 * lsb_out_design
  echo Error: residue: the LSB step at the output is $&lsb_out_v V, outside 0.5 to 2 times $&lsb_out_design V
  let void = 1
end

* Each conversion at its read time
* The output error is VOUTP - VOUTN less its charge-balance value 4 Vin - k (VREFP - VREFN).
let vx_final = 0 * vector(6)
let output_error = 0 * vector(6)
let final_code = 0 * vector(6)
let step_settling = 0
let conversion = 0
while conversion lt 6
  let read_time = 49n + 50n * conversion
  meas tran vx_read find vx at=$&read_time
  meas tran out_read find vout at=$&read_time
  meas tran vin_read find vin at=$&read_time
  meas tran reference_read find reference at=$&read_time
  meas tran k_read find reference_code at=$&read_time
  meas tran code_read find code at=$&read_time
  let vx_final[conversion] = vx_read
  let error_read = out_read - (4 * vin_read - k_read * reference_read)
  let output_error[conversion] = error_read
  let final_code[conversion] = code_read

  * Settling of each DA step
  * Compare Vx at the rising edge of CLKC after steps 1 to 7 with the value that the code of that moment
  * settles to, the read value moved by the code difference times the measured LSB. C-DAC weight errors count
  * in this figure too.
  let step = 1
  while step lt 8
    let edge_time = 32.5n + 2n * step + 50n * conversion
    meas tran vx_edge find vx at=$&edge_time
    meas tran code_edge find code at=$&edge_time
    let distance = abs(vx_edge - vx_read - (code_edge - code_read) * lsb_v) / abs(lsb_v)
    if distance gt step_settling
      let step_settling = distance
    end
    let step = step + 1
  end
  let number = conversion + 1
  echo vin_v_$&number = $&vin_read
  echo reference_code_$&number = $&k_read
  echo code_$&number = $&code_read
  echo vx_v_$&number = $&vx_read
  echo vout_v_$&number = $&out_read
  echo output_error_v_$&number = $&error_read
  let conversion = conversion + 1
end

* Residue error about the run's midpoint
let spread_v = vecmax(vx_final) - vecmin(vx_final)
let spread_lsb = spread_v / abs(lsb_v)
let within_lsb = 0
if spread_lsb le 2
  let within_lsb = 1
end

* Charge balance about the run's midpoint, in output LSB
let error_midpoint = (vecmax(output_error) + vecmin(output_error)) / 2
let charge_balance_lsb = vecmax(abs(output_error - error_midpoint)) / abs(lsb_out_v)

* Code excursion from mid-scale
let code_excursion_lsb = vecmax(abs(final_code - 128))

* Op-amp outputs while PHOP is low
* Read them in the last nanosecond of PH1, where each amplification must start from VCMO, and from the first
* comparator clock to the end of PH2, over the DA steps. Earlier in PH1 the new input kicks the virtual ground,
* and until 1 ns after the clamp closes the outputs still carry the residue, as the timing intends.
let in_period = time - 50n * floor(time / 50n)
let clamped = ((in_period ge 16n) * (in_period lt 17n) + (in_period ge 32.5n) * (in_period lt 49.5n)) * (time lt 299n)
let excursion = vecmax(abs(v(xdut.oap) - v(vcmo)) * clamped)
let excursion_n = vecmax(abs(v(xdut.oan) - v(vcmo)) * clamped)
let opamp_excursion_v = excursion
if excursion_n gt excursion
  let opamp_excursion_v = excursion_n
end
let step_settling_lsb = step_settling

* Print the figures, or void the run
if void gt 0
  echo Error: residue: the LSB toggle voids the run, so no figure is printed
else
  print within_lsb spread_lsb lsb_v lsb_out_v charge_balance_lsb code_excursion_lsb
  print step_settling_lsb opamp_excursion_v supply_current_a
end
.endc
"}
