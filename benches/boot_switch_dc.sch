v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boot_switch_dc: on-resistance of the constant-VGS switch over the signal range 0.3 to 0.8 V} -400 -700 0 0 0.5 0.5 {}
T {CLK is low until 10 ns, so that the boost capacitor charges, then high from 10 to 34 ns and again from 60 to 84 ns, as in use.} -400 -640 0 0 0.3 0.3 {}
T {While it is high, itest (first phase) or itest / 2 (second phase) flows into B and A steps from 0.3 to 0.8 V by 0.05 V every 2 ns.} -400 -610 0 0 0.3 0.3 {}
C {blocks/boot_switch/boot_switch.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 180 -40 0 1 {name=l2 lab=A}
C {lab_pin.sym} 180 40 0 1 {name=l3 lab=B}
C {lab_pin.sym} 0 -300 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 300 0 0 {name=l5 lab=VSS}
C {vsource.sym} -400 -300 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -400 -270 0 0 {name=l7 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vss value=0}
C {lab_pin.sym} -300 -330 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -300 -270 0 0 {name=l9 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vclk value="pulse(0 \{vdd\} 10n 50p 50p 23.95n 50n)"}
C {lab_pin.sym} -200 -330 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} -200 -270 0 0 {name=l11 lab=0}
C {vsource.sym} 400 -300 0 0 {name=Va value="pwl(0 0.3 14n 0.3 14.1n 0.35 16n 0.35 16.1n 0.4 18n 0.4 18.1n 0.45 20n 0.45 20.1n 0.5 22n 0.5 22.1n 0.55 24n 0.55 24.1n 0.6 26n 0.6 26.1n 0.65 28n 0.65 28.1n 0.7 30n 0.7 30.1n 0.75 32n 0.75 32.1n 0.8 34.1n 0.8 34.2n 0.3 50n 0.3) r=0"}
C {lab_pin.sym} 400 -330 0 0 {name=l12 lab=A}
C {lab_pin.sym} 400 -270 0 0 {name=l13 lab=0}
C {isource.sym} 400 100 0 0 {name=Itest value="pwl(0 0 11n 0 11.1n \{itest\} 33.95n \{itest\} 34n 0 61n 0 61.1n \{itest / 2\} 83.95n \{itest / 2\} 84n 0)"}
C {lab_pin.sym} 400 70 0 0 {name=l14 lab=0}
C {lab_pin.sym} 400 130 0 0 {name=l15 lab=SENSE}
C {vsource.sym} 300 100 0 0 {name=Vsense value=0}
C {lab_pin.sym} 300 70 0 0 {name=l16 lab=SENSE}
C {lab_pin.sym} 300 130 0 0 {name=l17 lab=B}
C {code_shown.sym} 600 -700 0 0 {name=DRIVE only_toplevel=true value="
* Test current
* Keep it at 4 uA, which drops at most 5 mV across the switch and reaches neither the gate nor the boost
* capacitor. At 10 uA the drop was a large enough part of the gate overdrive at ss_cold on the extracted cell that
* halving the current moved the resistance by 1.4 %. The bench checks each run by halving it.
.param itest = 4u
"}
C {code_shown.sym} 600 -450 0 0 {name=MEASURE only_toplevel=true value="
.control
* Transient through both phases
* Tighten reltol to 1e-6. The drop across the switch is a few mV and the gate floats on the boost capacitor,
* and at 1e-5 numerical error alone moved the resistance by up to 0.6 % between the two test currents.
option reltol=1e-6
tran 100p 84n
let drop = v(b) - v(a)

* Resistance at the eleven levels
* Read each level 100 ps before A steps on, at 13.9 + 2k ns with itest and 50 ns later with itest / 2.
let ron = vector(11)
let ron_half = vector(11)
let point = 0
while point lt 11
  let full_time = 13.9n + point * 2n
  let half_time = full_time + 50n
  meas tran drop_full find drop at=$&full_time
  meas tran current_full find i(vsense) at=$&full_time
  meas tran drop_half find drop at=$&half_time
  meas tran current_half find i(vsense) at=$&half_time
  let ron[point] = drop_full / current_full
  let ron_half[point] = drop_half / current_half
  let point = point + 1
end

* Worst, best and flatness
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_flatness = ron_max_ohm / ron_min_ohm

* Check the test current
let ron_half_current_change = vecmax(abs(ron_half / ron - 1))

* Name each level
let ron_0p30_ohm = ron[0]
let ron_0p35_ohm = ron[1]
let ron_0p40_ohm = ron[2]
let ron_0p45_ohm = ron[3]
let ron_0p50_ohm = ron[4]
let ron_0p55_ohm = ron[5]
let ron_0p60_ohm = ron[6]
let ron_0p65_ohm = ron[7]
let ron_0p70_ohm = ron[8]
let ron_0p75_ohm = ron[9]
let ron_0p80_ohm = ron[10]

* Print the figures, or void the run
* A resistance that moves by 1 % or more when the test current halves depends on that current, and would not be the
* small-signal on-resistance. Print no resistance then, and an error line that voids the run.
if ron_half_current_change ge 0.01
  echo Error: boot_switch_dc: halving the test current moves the on-resistance by 1 % or more and voids the run
  print ron_half_current_change
else
  print ron_max_ohm ron_min_ohm ron_flatness ron_half_current_change
  print ron_0p30_ohm ron_0p35_ohm ron_0p40_ohm ron_0p45_ohm ron_0p50_ohm ron_0p55_ohm
  print ron_0p60_ohm ron_0p65_ohm ron_0p70_ohm ron_0p75_ohm ron_0p80_ohm
end
.endc
"}
