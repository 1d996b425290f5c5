v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_ron: on-resistance of the transmission-gate switches of the top cell, sampling_switch and reference_switch} -400 -700 0 0 0.5 0.5 {}
T {CLK stays high and CLKB low. xsampling sees A from VDD / 2 - 0.25 V to VDD / 2 + 0.25 V, xhigh sees VREFP = VDD / 2 + 0.2 V and xlow VREFN = VDD / 2 - 0.2 V, each from 20 mV below to 20 mV above, all in steps of 5 mV.} -400 -640 0 0 0.3 0.3 {}
T {At each level the bench takes an operating point with a test current I into B, with -I, with I / 2 and with -I / 2. The resistance is the change of B - A over the change of current, at I and at I / 2.} -400 -610 0 0 0.3 0.3 {}
C {blocks/sampling_switch/sampling_switch.sym} 0 0 0 0 {name=xsampling}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 180 -40 0 1 {name=l2 lab=SAMPLING_A}
C {lab_pin.sym} 180 40 0 1 {name=l3 lab=SAMPLING_B}
C {lab_pin.sym} 0 -300 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 300 0 0 {name=l5 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 800 0 0 0 {name=xhigh}
C {lab_pin.sym} 620 -200 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 980 -40 0 1 {name=l7 lab=HIGH_A}
C {lab_pin.sym} 980 40 0 1 {name=l8 lab=HIGH_B}
C {lab_pin.sym} 800 -300 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 800 300 0 0 {name=l10 lab=VSS}
C {blocks/reference_switch/reference_switch.sym} 1600 0 0 0 {name=xlow}
C {lab_pin.sym} 1420 -200 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 1780 -40 0 1 {name=l12 lab=LOW_A}
C {lab_pin.sym} 1780 40 0 1 {name=l13 lab=LOW_B}
C {lab_pin.sym} 1600 -300 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1600 300 0 0 {name=l15 lab=VSS}
C {vsource.sym} -400 -300 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -400 -270 0 0 {name=l17 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vss value=0}
C {lab_pin.sym} -300 -330 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -300 -270 0 0 {name=l19 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vclk value="dc \{vdd\}"}
C {lab_pin.sym} -200 -330 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} -200 -270 0 0 {name=l21 lab=0}
C {vsource.sym} -400 500 0 0 {name=Vmid value="dc \{vdd / 2\}"}
C {lab_pin.sym} -400 470 0 0 {name=l22 lab=MID}
C {lab_pin.sym} -400 530 0 0 {name=l23 lab=0}
C {vsource.sym} 300 500 0 0 {name=Vsampling value="dc 0"}
C {lab_pin.sym} 300 470 0 0 {name=l24 lab=SAMPLING_A}
C {lab_pin.sym} 300 530 0 0 {name=l25 lab=MID}
C {isource.sym} 400 500 0 0 {name=Isampling value="dc 0"}
C {lab_pin.sym} 400 470 0 0 {name=l26 lab=0}
C {lab_pin.sym} 400 530 0 0 {name=l27 lab=SAMPLING_SENSE}
C {vsource.sym} 500 500 0 0 {name=Vsampling_sense value=0}
C {lab_pin.sym} 500 470 0 0 {name=l28 lab=SAMPLING_SENSE}
C {lab_pin.sym} 500 530 0 0 {name=l29 lab=SAMPLING_B}
C {vsource.sym} 700 500 0 0 {name=Vshift value="dc 0"}
C {lab_pin.sym} 700 470 0 0 {name=l30 lab=SHIFT}
C {lab_pin.sym} 700 530 0 0 {name=l31 lab=MID}
C {vsource.sym} 1000 500 0 0 {name=Vhigh value="dc 0.2"}
C {lab_pin.sym} 1000 470 0 0 {name=l32 lab=HIGH_A}
C {lab_pin.sym} 1000 530 0 0 {name=l33 lab=SHIFT}
C {isource.sym} 1100 500 0 0 {name=Ihigh value="dc 0"}
C {lab_pin.sym} 1100 470 0 0 {name=l34 lab=0}
C {lab_pin.sym} 1100 530 0 0 {name=l35 lab=HIGH_SENSE}
C {vsource.sym} 1200 500 0 0 {name=Vhigh_sense value=0}
C {lab_pin.sym} 1200 470 0 0 {name=l36 lab=HIGH_SENSE}
C {lab_pin.sym} 1200 530 0 0 {name=l37 lab=HIGH_B}
C {vsource.sym} 1800 500 0 0 {name=Vlow value="dc -0.2"}
C {lab_pin.sym} 1800 470 0 0 {name=l38 lab=LOW_A}
C {lab_pin.sym} 1800 530 0 0 {name=l39 lab=SHIFT}
C {isource.sym} 1900 500 0 0 {name=Ilow value="dc 0"}
C {lab_pin.sym} 1900 470 0 0 {name=l40 lab=0}
C {lab_pin.sym} 1900 530 0 0 {name=l41 lab=LOW_SENSE}
C {vsource.sym} 2000 500 0 0 {name=Vlow_sense value=0}
C {lab_pin.sym} 2000 470 0 0 {name=l42 lab=LOW_SENSE}
C {lab_pin.sym} 2000 530 0 0 {name=l43 lab=LOW_B}
C {lab_pin.sym} -180 -160 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 620 -160 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1420 -160 0 0 {name=l46 lab=VSS}
C {code_shown.sym} 600 -700 0 0 {name=MEASURE only_toplevel=true value="
.control
* Test currents
* Keep the drop near 1 mV at each switch's limit, 40 nA for the input switch at 25 kOhm and 0.5 uA for a
* reference switch at 2 kOhm. A gate near mid-rail at ss_cold conducts in weak inversion, where a drop of a few
* thermal voltages changes the resistance by several percent. The bench checks each run by halving the current.
let sampling_current = 40n
let reference_current = 0.5u

* Tolerances
* Tighten reltol to 1e-6 and vntol to 1 nV. Each resistance is the difference of two drops, under 10 uV
* where the input switch is strongest, and at the default reltol of 1e-3 halving the current moved the input
* switch by 9 % at ss_cold. The operating points there still start with gmin stepping, which is harmless.
option reltol=1e-6 vntol=1e-9

* Vectors of the loops, made before the first analysis
* Each then lives in the const plot, and the plot of every operating point reads and updates it. A vector made
* after an analysis belongs to that analysis's plot and is gone once the next one starts.
let scale = vector(4)
let scale[0] = 1
let scale[1] = -1
let scale[2] = 0.5
let scale[3] = -0.5
let drops = vector(4)
let currents = vector(4)
let high_drops = vector(4)
let high_currents = vector(4)
let low_drops = vector(4)
let low_currents = vector(4)
let sampling_ron = vector(101)
let sampling_ron_half = vector(101)
let high_ron = vector(9)
let high_ron_half = vector(9)
let low_ron = vector(9)
let low_ron_half = vector(9)
let forced = 0
let level = 0
let setting = 0
let point = 0

* Input switch from VDD / 2 - 0.25 V to VDD / 2 + 0.25 V
* Step A by 5 mV. The peak near mid-rail is narrow at ss_cold and moves by up to 35 mV at sf and fs, and steps
* of 50 mV read it up to 4.3 % low.
* Take each resistance from the drops at +I and -I, which cancels the leakage of B and the even part of the
* curvature, at the test current and at half of it.
let point = 0
while point lt 101
  let level = -0.25 + 0.005 * point
  alter vsampling dc = $&level
  let setting = 0
  while setting lt 4
    let forced = sampling_current * scale[setting]
    alter isampling dc = $&forced
    op
    let drops[setting] = v(sampling_b) - v(sampling_a)
    let currents[setting] = i(vsampling_sense)
    let setting = setting + 1
  end
  let sampling_ron[point] = (drops[0] - drops[1]) / (currents[0] - currents[1])
  let sampling_ron_half[point] = (drops[2] - drops[3]) / (currents[2] - currents[3])
  let point = point + 1
end

* Reference switches from each level less 20 mV to it plus 20 mV
* Cover the kicks of the DA steps, which move the plate through Vx by about 10 mV at most (0.255 of a 64-LSB
* step of 40 mV on one side), and let the switch pull it back. Step by 5 mV.
let point = 0
while point lt 9
  let level = -0.02 + 0.005 * point
  alter vshift dc = $&level
  let setting = 0
  while setting lt 4
    let forced = reference_current * scale[setting]
    alter ihigh dc = $&forced
    alter ilow dc = $&forced
    op
    let high_drops[setting] = v(high_b) - v(high_a)
    let high_currents[setting] = i(vhigh_sense)
    let low_drops[setting] = v(low_b) - v(low_a)
    let low_currents[setting] = i(vlow_sense)
    let setting = setting + 1
  end
  let high_ron[point] = (high_drops[0] - high_drops[1]) / (high_currents[0] - high_currents[1])
  let high_ron_half[point] = (high_drops[2] - high_drops[3]) / (high_currents[2] - high_currents[3])
  let low_ron[point] = (low_drops[0] - low_drops[1]) / (low_currents[0] - low_currents[1])
  let low_ron_half[point] = (low_drops[2] - low_drops[3]) / (low_currents[2] - low_currents[3])
  let point = point + 1
end

* Worst of each switch
let sampling_ron_max_ohm = vecmax(sampling_ron)
let reference_high_ron_ohm = vecmax(high_ron)
let reference_low_ron_ohm = vecmax(low_ron)
let reference_ron_max_ohm = reference_high_ron_ohm
if reference_low_ron_ohm gt reference_high_ron_ohm
  let reference_ron_max_ohm = reference_low_ron_ohm
end

* Find the level of the input switch's worst
let sampling_ron_max_offset_v = 0
let point = 0
while point lt 101
  if sampling_ron[point] eq sampling_ron_max_ohm
    let sampling_ron_max_offset_v = -0.25 + 0.005 * point
  end
  let point = point + 1
end

* Check the test current
let sampling_change = vecmax(abs(sampling_ron_half / sampling_ron - 1))
let high_change = vecmax(abs(high_ron_half / high_ron - 1))
let low_change = vecmax(abs(low_ron_half / low_ron - 1))
let ron_half_current_change = sampling_change
if high_change gt ron_half_current_change
  let ron_half_current_change = high_change
end
if low_change gt ron_half_current_change
  let ron_half_current_change = low_change
end

* Name every tenth level of the input switch and three of each reference switch
let sampling_ron_mid_minus_0p25_ohm = sampling_ron[0]
let sampling_ron_mid_minus_0p20_ohm = sampling_ron[10]
let sampling_ron_mid_minus_0p15_ohm = sampling_ron[20]
let sampling_ron_mid_minus_0p10_ohm = sampling_ron[30]
let sampling_ron_mid_minus_0p05_ohm = sampling_ron[40]
let sampling_ron_mid_ohm = sampling_ron[50]
let sampling_ron_mid_plus_0p05_ohm = sampling_ron[60]
let sampling_ron_mid_plus_0p10_ohm = sampling_ron[70]
let sampling_ron_mid_plus_0p15_ohm = sampling_ron[80]
let sampling_ron_mid_plus_0p20_ohm = sampling_ron[90]
let sampling_ron_mid_plus_0p25_ohm = sampling_ron[100]
let reference_high_ron_minus_20mv_ohm = high_ron[0]
let reference_high_ron_level_ohm = high_ron[4]
let reference_high_ron_plus_20mv_ohm = high_ron[8]
let reference_low_ron_minus_20mv_ohm = low_ron[0]
let reference_low_ron_level_ohm = low_ron[4]
let reference_low_ron_plus_20mv_ohm = low_ron[8]

* Print the figures, or void the run
* A resistance that moves by 1 % or more when the test current halves depends on that current, and would not be the
* small-signal on-resistance. Print no resistance then, and an error line that voids the run.
if ron_half_current_change ge 0.01
  echo Error: switch_ron: halving the test current moves the on-resistance by 1 % or more and voids the run
  print sampling_change high_change low_change
else
  print sampling_ron_max_ohm reference_ron_max_ohm reference_high_ron_ohm reference_low_ron_ohm
  print sampling_ron_max_offset_v ron_half_current_change
  print sampling_ron_mid_minus_0p25_ohm sampling_ron_mid_minus_0p20_ohm sampling_ron_mid_minus_0p15_ohm
  print sampling_ron_mid_minus_0p10_ohm sampling_ron_mid_minus_0p05_ohm sampling_ron_mid_ohm
  print sampling_ron_mid_plus_0p05_ohm sampling_ron_mid_plus_0p10_ohm sampling_ron_mid_plus_0p15_ohm
  print sampling_ron_mid_plus_0p20_ohm sampling_ron_mid_plus_0p25_ohm
  print reference_high_ron_minus_20mv_ohm reference_high_ron_level_ohm reference_high_ron_plus_20mv_ohm
  print reference_low_ron_minus_20mv_ohm reference_low_ron_level_ohm reference_low_ron_plus_20mv_ohm
end
.endc
"}
