v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_delay: decision time, kickback and supply current of the comparator} -400 -700 0 0 0.5 0.5 {}
T {CLKC rises through VDD / 2 at 1, 3, 5, 7, 9 and 11 ns and stays high for 1.0 ns. INP - INN is -0.2, +0.2, -0.2, +0.2, +0.2 and -0.2 mV in turn about the trip point, at VCMI.} -400 -640 0 0 0.3 0.3 {}
T {Each input has 350 fF to VSS and a 1 Ohm switch to its source. The switches are open from 6.55 to 8.95 ns and after 10.55 ns, so that the inputs float through the decisions at 7 and 11 ns.} -400 -610 0 0 0.3 0.3 {}
C {blocks/comparator/comparator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -180 -160 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -180 -120 0 0 {name=l3 lab=CLKC}
C {lab_pin.sym} -180 -80 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 180 -40 0 1 {name=l4 lab=COMPP}
C {lab_pin.sym} 180 40 0 1 {name=l5 lab=COMPN}
C {lab_pin.sym} 0 -300 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 0 300 0 0 {name=l7 lab=VSS}
C {vsource.sym} -400 -300 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -400 -270 0 0 {name=l9 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vss value=0}
C {lab_pin.sym} -300 -330 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -300 -270 0 0 {name=l11 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vclk value="pulse(0 \{vdd\} 0.975n 50p 50p 0.95n 2n)"}
C {lab_pin.sym} -200 -330 0 0 {name=l12 lab=CLKC}
C {lab_pin.sym} -200 -270 0 0 {name=l13 lab=0}
C {vsource.sym} -100 -300 0 0 {name=Vsign value="pwl(0 -1 2.2n -1 2.25n 1 4.2n 1 4.25n -1 6.2n -1 6.25n 1 10.2n 1 10.25n -1)"}
C {lab_pin.sym} -100 -330 0 0 {name=l14 lab=SIGN}
C {lab_pin.sym} -100 -270 0 0 {name=l15 lab=0}
C {vsource.sym} 0 -500 0 0 {name=Vsample value="pwl(0 1 6.5n 1 6.55n 0 8.95n 0 9n 1 10.5n 1 10.55n 0)"}
C {lab_pin.sym} 0 -530 0 0 {name=l16 lab=SAMPLE}
C {lab_pin.sym} 0 -470 0 0 {name=l17 lab=0}
C {bsource.sym} -600 -200 0 0 {name=Bsrcp VAR=V FUNC="vcmi + (centre + amplitude * v(SIGN)) / 2" m=1}
C {lab_pin.sym} -600 -230 0 0 {name=l18 lab=SRCP}
C {lab_pin.sym} -600 -170 0 0 {name=l19 lab=0}
C {bsource.sym} -700 -200 0 0 {name=Bsrcn VAR=V FUNC="vcmi - (centre + amplitude * v(SIGN)) / 2" m=1}
C {lab_pin.sym} -700 -230 0 0 {name=l20 lab=SRCN}
C {lab_pin.sym} -700 -170 0 0 {name=l21 lab=0}
C {bsource.sym} -400 -100 0 0 {name=Bswp VAR=I FUNC="v(SRCP, INP) * v(SAMPLE)" m=1}
C {lab_pin.sym} -400 -130 0 0 {name=l22 lab=SRCP}
C {lab_pin.sym} -400 -70 0 0 {name=l23 lab=INP}
C {bsource.sym} -500 -100 0 0 {name=Bswn VAR=I FUNC="v(SRCN, INN) * v(SAMPLE)" m=1}
C {lab_pin.sym} -500 -130 0 0 {name=l24 lab=SRCN}
C {lab_pin.sym} -500 -70 0 0 {name=l25 lab=INN}
C {capa.sym} -400 100 0 0 {name=Cinp value=350f m=1}
C {lab_pin.sym} -400 70 0 0 {name=l26 lab=INP}
C {lab_pin.sym} -400 130 0 0 {name=l27 lab=VSS}
C {capa.sym} -500 100 0 0 {name=Cinn value=350f m=1}
C {lab_pin.sym} -500 70 0 0 {name=l28 lab=INN}
C {lab_pin.sym} -500 130 0 0 {name=l29 lab=VSS}
C {code_shown.sym} 600 -900 0 0 {name=DRIVE only_toplevel=true value="
* Input common mode at the virtual ground
.param vcmi = 0.3

* Centre and amplitude of the differential inputs, which the control section sets by alterparam
.param centre = 0
.param amplitude = 0.2m
"}
C {code_shown.sym} 600 -800 0 0 {name=MEASURE only_toplevel=true value="
.control
* Expected decisions, 1 for COMPP high and COMPN low
* Create every vector of the search before the first analysis. It then lives in the const plot, and each
* transient's plot reads and updates it.
let expected = vector(6)
let expected[0] = -1
let expected[1] = 1
let expected[2] = -1
let expected[3] = 1
let expected[4] = 1
let expected[5] = -1
let range = 16m
let low = 0 - range
let high = range
let centre = 0
let amplitude = 0.2m
let phase = 1
let refinements = 0
let found = 0
let timed = 0
let attempt = 0
let wrong_plus = 0
let wrong_minus = 0
let supply = 0
let stop = 0
let step = 0
let decided = 0

* Trip-point search in three phases
* 1. A comparator with an offset reads 0.2 mV of one sign wrongly. Move the centre of the inputs by bisection
*    until all six decisions are right, which puts the trip point within 0.2 mV of the centre.
* 2. Narrow that window with decisions of 0.02 mV, for at most five steps, so that the 0.2 mV of the slower
*    sign is not read from a centre that leaves it almost no overdrive.
* 3. Time the decisions of 0.2 mV about the refined centre.
while attempt lt 16
  alterparam centre = $&centre
  alterparam amplitude = $&amplitude
  reset

  * Tighten reltol to 1e-4 after each reset, which drops the options set before it
  * The inputs float through the reads of the kickback, and at the default of 1e-3 their difference wanders
  * by about 15 uV on the drawn cell, where 1e-5 moves it by under 0.1 uV.
  option reltol=1e-4
  destroy all

  * Transient
  * Let steps grow to 200 ps where nothing moves in the runs of the first phase, which count decisions of
  * 0.2 mV as comp_offset does. Hold them to 10 ps in the narrowing and the timed run, where steps of 200 ps
  * turned decisions of 0.02 mV and moved the centre by up to 25 uV on the drawn cell.
  if phase eq 1
    tran 10p 13n 0 200p
  else
    tran 10p 13n
  end
  let stop = time[length(time) - 1]
  if stop lt 12.999n
    break
  end

  * Count the wrong decisions of each sign
  * Read both outputs 0.1 ns before the next rise of CLKC. Both outputs on one side of VDD / 2 count as a
  * missing decision.
  let supply = v(vdd)[0]
  let wrong_plus = 0
  let wrong_minus = 0
  let step = 0
  while step lt 6
    let read_time = 2.9n + 2n * step
    meas tran compp_level find v(compp) at=$&read_time
    meas tran compn_level find v(compn) at=$&read_time
    let decided = (compp_level gt supply / 2) * (compn_level lt supply / 2) - (compp_level lt supply / 2) * (compn_level gt supply / 2)
    if decided ne expected[step]
      if expected[step] gt 0
        let wrong_plus = wrong_plus + 1
      else
        let wrong_minus = wrong_minus + 1
      end
    end
    let step = step + 1
  end
  echo comp_delay: phase $&phase centre $&centre V amplitude $&amplitude V gives $&wrong_plus wrong + and $&wrong_minus wrong - decisions

  * Phase 3: the timed run, which must decide all six right
  if phase eq 3
    if wrong_plus + wrong_minus eq 0
      let timed = 1
    end
    break
  end

  * Phase 2: halve the window, or close it on the probe that decides 0.02 mV of both signs right
  * Wrong decisions of both signs mean that 0.02 mV is not resolved in time; the window then stays as it is.
  if phase eq 2
    let refinements = refinements + 1
    if wrong_plus + wrong_minus eq 0
      let low = centre - amplitude
      let high = centre + amplitude
      let phase = 3
    else
      if wrong_plus gt 0 and wrong_minus gt 0
        let phase = 3
      else
        if wrong_plus gt 0
          let low = centre
        else
          let high = centre
        end
      end
    end
    if refinements ge 5
      let phase = 3
    end
    let centre = (low + high) / 2
    if phase eq 3
      let amplitude = 0.2m
    end
  end

  * Phase 1: halve the interval that holds the trip point
  * Wrong decisions of both signs mean a comparator that does not resolve 0.2 mV at all, and end the search.
  if phase eq 1
    if wrong_plus + wrong_minus eq 0
      let found = 1
      let phase = 2
      let low = centre - amplitude
      let high = centre + amplitude
      let amplitude = 0.02m
    else
      if wrong_plus gt 0 and wrong_minus gt 0
        break
      end
      if wrong_plus gt 0
        let low = centre
      else
        let high = centre
      end
      let centre = (low + high) / 2

      * Give up after ten runs, when the interval is 31 uV wide and no centre has decided all six right
      if attempt ge 9
        break
      end
    end
  end
  let attempt = attempt + 1
end
let half = supply / 2
let input_diff = v(inp) - v(inn)

* Print the figures, or void the run
* A run without a centre that gives six right decisions leaves no edge to time and no flip of the SR latch
* around the kickback reads. Print no figure then, and an error line that voids the run.
if stop lt 12.999n
  echo Error: comp_delay: the transient stopped at $&stop s and voids the run
  let timed = 0
else
  if found eq 0
    echo Error: comp_delay: no centre within plus or minus $&range V gave six right decisions, which voids the run
  else
    if timed eq 0
      echo Error: comp_delay: the timed run about the refined centre $&centre V did not decide all six right, which voids the run
    end
  end
end
if timed gt 0
  let trip_point_v = centre
  print trip_point_v

  * Decision at 3 ns, from - to +
  * Time both outputs and keep the later, when both hold the new decision.
  meas tran clock_pos when v(clkc)=$&half rise=1 from=2.9n
  meas tran rise_pos when v(compp)=$&half rise=1 from=$&clock_pos
  meas tran fall_pos when v(compn)=$&half fall=1 from=$&clock_pos
  let decision_time_pos_s = rise_pos - clock_pos
  if fall_pos gt rise_pos
    let decision_time_pos_s = fall_pos - clock_pos
  end

  * Decision at 5 ns, from + to -
  meas tran clock_neg when v(clkc)=$&half rise=1 from=4.9n
  meas tran rise_neg when v(compn)=$&half rise=1 from=$&clock_neg
  meas tran fall_neg when v(compp)=$&half fall=1 from=$&clock_neg
  let decision_time_neg_s = rise_neg - clock_neg
  if fall_neg gt rise_neg
    let decision_time_neg_s = fall_neg - clock_neg
  end

  * Slower sign
  let decision_time_s = decision_time_pos_s
  if decision_time_neg_s gt decision_time_s
    let decision_time_s = decision_time_neg_s
  end

  * Kickback around the floating decisions at 7 ns (+) and 11 ns (-)
  * Read INP - INN 0.1 ns before each of these decisions and 0.1 ns before the next rise of CLKC, both in reset,
  * so that only the flip of the SR latch and the charge that did not come back differ between the reads.
  meas tran before_pos find input_diff at=6.9n
  meas tran after_pos find input_diff at=8.9n
  meas tran before_neg find input_diff at=10.9n
  meas tran after_neg find input_diff at=12.9n
  let kickback_pos_v = after_pos - before_pos
  let kickback_neg_v = after_neg - before_neg

  * Larger magnitude, unsigned, for the row
  let kickback_v = abs(kickback_pos_v)
  if abs(kickback_neg_v) gt kickback_v
    let kickback_v = abs(kickback_neg_v)
  end

  * Supply current over the step from 3 to 5 ns
  let supply_charge = integ(-i(vdd))
  meas tran charge_start find supply_charge at=3n
  meas tran charge_end find supply_charge at=5n
  let supply_current_a = (charge_end - charge_start) / 2n
  print decision_time_s decision_time_pos_s decision_time_neg_s
  print kickback_v kickback_pos_v kickback_neg_v supply_current_a
end
.endc
"}
