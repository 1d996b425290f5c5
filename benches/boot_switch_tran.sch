v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boot_switch_tran: turn-on, turn-off, charge injection and device stress of the constant-VGS switch} -400 -700 0 0 0.5 0.5 {}
T {Two instances share CLK and A. xlight drives 64 fF and xheavy 0.3 pF. CLK is low until 10 ns, then high for 24 ns of every 50 ns, with 50 ps edges.} -400 -640 0 0 0.3 0.3 {}
T {A starts at 0.55 V and moves 5 ns before each rise of CLK, to 0.3, 0.8, 0.55, 0.8, 0.3 and 0.55 V, so that B steps at every turn-on.} -400 -610 0 0 0.3 0.3 {}
C {blocks/boot_switch/boot_switch.sym} 0 0 0 0 {name=xlight}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 180 -40 0 1 {name=l2 lab=A}
C {lab_pin.sym} 180 40 0 1 {name=l3 lab=LIGHT}
C {lab_pin.sym} 0 -300 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 300 0 0 {name=l5 lab=VSS}
C {blocks/boot_switch/boot_switch.sym} 800 0 0 0 {name=xheavy}
C {lab_pin.sym} 620 -200 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 980 -40 0 1 {name=l7 lab=A}
C {lab_pin.sym} 980 40 0 1 {name=l8 lab=HEAVY}
C {lab_pin.sym} 800 -300 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 800 300 0 0 {name=l10 lab=VSS}
C {capa.sym} 300 100 0 0 {name=Clight value=64f m=1}
C {lab_pin.sym} 300 70 0 0 {name=l11 lab=LIGHT}
C {lab_pin.sym} 300 130 0 0 {name=l12 lab=VSS}
C {capa.sym} 1100 100 0 0 {name=Cheavy value=0.3p m=1}
C {lab_pin.sym} 1100 70 0 0 {name=l13 lab=HEAVY}
C {lab_pin.sym} 1100 130 0 0 {name=l14 lab=VSS}
C {vsource.sym} -400 -300 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -400 -270 0 0 {name=l16 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vss value=0}
C {lab_pin.sym} -300 -330 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -300 -270 0 0 {name=l18 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vclk value="pulse(0 \{vdd\} 10n 50p 50p 23.95n 50n)"}
C {lab_pin.sym} -200 -330 0 0 {name=l19 lab=CLK}
C {lab_pin.sym} -200 -270 0 0 {name=l20 lab=0}
C {vsource.sym} 400 -300 0 0 {name=Va value="pwl(0 0.55 5n 0.55 5.1n 0.3 55n 0.3 55.1n 0.8 105n 0.8 105.1n 0.55 155n 0.55 155.1n 0.8 205n 0.8 205.1n 0.3 255n 0.3 255.1n 0.55)"}
C {lab_pin.sym} 400 -330 0 0 {name=l21 lab=A}
C {lab_pin.sym} 400 -270 0 0 {name=l22 lab=0}
C {code_shown.sym} 1400 -900 0 0 {name=START only_toplevel=true value="
* Loads before the first turn-on
* Start B at the first level of A. At the operating point B floats behind the open switch, where leakage alone
* leaves it near 0.26 V, so close to the next level of 0.3 V that the first turn-on would have no step to time.
.ic v(light)=0.55 v(heavy)=0.55
"}
C {code_shown.sym} 1400 -700 0 0 {name=MEASURE only_toplevel=true value="
.control
* Transient over six periods
* Tighten reltol to 1e-5. B and the lifted gate float, and at 1e-4 the injected step moves by about 10 uV.
option reltol=1e-5
tran 100p 300n

* Edges and gate drive
let half = v(vdd)[0] / 2
let gate_light = v(xlight.g) - v(a)
let gate_heavy = v(xheavy.g) - v(a)

* Each period
* Read B 100 ps before CLK rises, A and B 100 ps before it falls, and B again 6 ns after it falls, when the
* switch is off and A has not yet moved.
let turn_on_light = vector(6)
let turn_on_heavy = vector(6)
let turn_off_light = vector(6)
let turn_off_heavy = vector(6)
let step_light = vector(6)
let step_heavy = vector(6)
let injection = vector(6)
let period = 0
while period lt 6
  let rise_start = 10n + period * 50n
  let before_time = rise_start - 100p
  let held_time = rise_start + 23.9n
  let after_time = rise_start + 30n

  * Clock crossings
  meas tran clock_rise when v(clk)=$&half rise=1 from=$&before_time
  meas tran clock_fall when v(clk)=$&half fall=1 from=$&held_time

  * Find B within 10 % of its step
  meas tran input find v(a) at=$&held_time
  meas tran light_before find v(light) at=$&before_time
  meas tran heavy_before find v(heavy) at=$&before_time
  let step_light[period] = input - light_before
  let step_heavy[period] = input - heavy_before
  let light_target = light_before + 0.9 * (input - light_before)
  let heavy_target = heavy_before + 0.9 * (input - heavy_before)
  meas tran light_reached when v(light)=$&light_target cross=1 from=$&rise_start
  meas tran heavy_reached when v(heavy)=$&heavy_target cross=1 from=$&rise_start
  let turn_on_light[period] = light_reached - clock_rise
  let turn_on_heavy[period] = heavy_reached - clock_rise

  * Find G - A below 0.2 V
  meas tran light_off when gate_light=0.2 fall=1 from=$&held_time
  meas tran heavy_off when gate_heavy=0.2 fall=1 from=$&held_time
  let turn_off_light[period] = light_off - clock_fall
  let turn_off_heavy[period] = heavy_off - clock_fall

  * Step of B on 0.3 pF at turn-off
  meas tran heavy_held find v(heavy) at=$&held_time
  meas tran heavy_after find v(heavy) at=$&after_time
  let injection[period] = heavy_after - heavy_held
  let period = period + 1
end

* Slowest edges
let turn_on_s = vecmax(turn_on_light)
let turn_off_s = vecmax(turn_off_light)
let turn_on_0p3pf_s = vecmax(turn_on_heavy)
let turn_off_0p3pf_s = vecmax(turn_off_heavy)

* Injection at each input level
* Take the mean of the two turn-offs at each level, periods 0 and 4 at 0.3 V, 2 and 5 at 0.55 V, 1 and 3 at 0.8 V.
* The spread is what a differential pair of switches at different input levels does not cancel.
let injection_0p30_v = (injection[0] + injection[4]) / 2
let injection_0p55_v = (injection[2] + injection[5]) / 2
let injection_0p80_v = (injection[1] + injection[3]) / 2
let injection_levels = vector(3)
let injection_levels[0] = injection_0p30_v
let injection_levels[1] = injection_0p55_v
let injection_levels[2] = injection_0p80_v
let injection_spread_v = vecmax(injection_levels) - vecmin(injection_levels)

* Boost as a fraction of VDD, 100 ps before the first turn-off (A at 0.3 V) and the second (A at 0.8 V)
meas tran lift_low find gate_light at=33.9n
meas tran lift_high find gate_light at=83.9n
let boost_0p30 = lift_low / v(vdd)[0]
let boost_0p80 = lift_high / v(vdd)[0]

* Stress of every MOS device
* List each device of blocks/boot_switch/schematic.py as drain, gate and source, where the load net stands for B.
* tests/test_boot_switch_benches.py checks this list and the one below against the cell's netlist, so change all
* three together.

* Devices as drain, gate and source
* MS B G A, MBA BOT G A, MBV BOT CLKB VSS, MTV TOP G VDD, MGP G VDD GL, MGV GL CLKB VSS,
* MTG G Y TOP, MYB Y CLK BOT, MYT Y G TOP, MYV Y CLK VDD, MIN CLKB CLK VSS, MIP CLKB CLK VDD,
* MIDN CLKD CLKB VSS, MIDP CLKD CLKB VDD, MZN Z CLKB A, MZP Z CLKD A, MZD Z CLKD VSS, MDM B Z B
define larger(x, y) (x gt y) * x + (x le y) * y
define terminal_stress(drain, gate, source) larger(larger(vecmax(abs(gate - source)), vecmax(abs(gate - drain))), vecmax(abs(drain - source)))
set devices = ( MS MBA MBV MTV MGP MGV MTG MYB MYT MYV MIN MIP MIDN MIDP MZN MZP MZD MDM )
let stress_v = 0
let worst = 0
foreach load light heavy
  let device_stress = vector(18)
  let device_stress[0] = terminal_stress(v(\{$load\}), v(x\{$load\}.g), v(a))
  let device_stress[1] = terminal_stress(v(x\{$load\}.bot), v(x\{$load\}.g), v(a))
  let device_stress[2] = terminal_stress(v(x\{$load\}.bot), v(x\{$load\}.clkb), v(vss))
  let device_stress[3] = terminal_stress(v(x\{$load\}.top), v(x\{$load\}.g), v(vdd))
  let device_stress[4] = terminal_stress(v(x\{$load\}.g), v(vdd), v(x\{$load\}.gl))
  let device_stress[5] = terminal_stress(v(x\{$load\}.gl), v(x\{$load\}.clkb), v(vss))
  let device_stress[6] = terminal_stress(v(x\{$load\}.g), v(x\{$load\}.y), v(x\{$load\}.top))
  let device_stress[7] = terminal_stress(v(x\{$load\}.y), v(clk), v(x\{$load\}.bot))
  let device_stress[8] = terminal_stress(v(x\{$load\}.y), v(x\{$load\}.g), v(x\{$load\}.top))
  let device_stress[9] = terminal_stress(v(x\{$load\}.y), v(clk), v(vdd))
  let device_stress[10] = terminal_stress(v(x\{$load\}.clkb), v(clk), v(vss))
  let device_stress[11] = terminal_stress(v(x\{$load\}.clkb), v(clk), v(vdd))
  let device_stress[12] = terminal_stress(v(x\{$load\}.clkd), v(x\{$load\}.clkb), v(vss))
  let device_stress[13] = terminal_stress(v(x\{$load\}.clkd), v(x\{$load\}.clkb), v(vdd))
  let device_stress[14] = terminal_stress(v(x\{$load\}.z), v(x\{$load\}.clkb), v(a))
  let device_stress[15] = terminal_stress(v(x\{$load\}.z), v(x\{$load\}.clkd), v(a))
  let device_stress[16] = terminal_stress(v(x\{$load\}.z), v(x\{$load\}.clkd), v(vss))
  let device_stress[17] = terminal_stress(v(\{$load\}), v(x\{$load\}.z), v(\{$load\}))

  * Keep the largest, and where it is
  let device = 0
  while device lt 18
    if device_stress[device] gt stress_v
      let stress_v = device_stress[device]
      let worst = device + 1
      set worst_load = $load
    end
    let device = device + 1
  end
end

* Print the figures, or void the run
* Each step of B is 0.25 or 0.5 V by design. A step under 0.1 V means that B did not hold its level while the
* switch was off, and its turn-on time would be meaningless. Print no figure then, and an error line that voids
* the run.
let step_smallest = vecmin(abs(step_light))
if vecmin(abs(step_heavy)) lt step_smallest
  let step_smallest = vecmin(abs(step_heavy))
end
if step_smallest lt 0.1
  echo Error: boot_switch_tran: a step of B at turn-on is under 0.1 V and voids the run
  print step_smallest
else
  print turn_on_s turn_off_s turn_on_0p3pf_s turn_off_0p3pf_s
  print injection_0p30_v injection_0p55_v injection_0p80_v injection_spread_v
  print stress_v boost_0p30 boost_0p80
  echo stress: largest on $devices[$&worst] of x$worst_load
end
.endc
"}
