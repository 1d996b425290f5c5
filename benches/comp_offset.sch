v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_offset: input-referred offset and hysteresis of the comparator, by two bisections at the VCMI common mode} -400 -700 0 0 0.5 0.5 {}
T {Each step is one transient of four decisions. CLKC has a period of 2 ns, is high for 1 ns and rises first at 0.2 ns, with 30 ps edges.} -400 -640 0 0 0.3 0.3 {}
T {INP - INN is -force, then below, then +force, then above, and changes 300 ps after each fall of CLKC. The decisions on below and above each follow a forced one.} -400 -610 0 0 0.3 0.3 {}
T {trip_up_v follows a low decision and trip_down_v a high one. offset_v is their mean, hysteresis_v their difference and resolution_v the wider final interval.} -400 -580 0 0 0.3 0.3 {}
C {blocks/comparator/comparator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -180 -160 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -180 -120 0 0 {name=l3 lab=CLKC}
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
C {vsource.sym} -200 -300 0 0 {name=Vclk value="pulse(0 \{vdd\} 0.2n 30p 30p 0.97n 2n)"}
C {lab_pin.sym} -200 -330 0 0 {name=l12 lab=CLKC}
C {lab_pin.sym} -200 -270 0 0 {name=l13 lab=0}
C {vsource.sym} -700 500 0 0 {name=Vinp value="pwl(0 \{vcmi - force / 2\} 1.5n \{vcmi - force / 2\} 1.53n \{vcmi + below / 2\} 3.5n \{vcmi + below / 2\} 3.53n \{vcmi + force / 2\} 5.5n \{vcmi + force / 2\} 5.53n \{vcmi + above / 2\})"}
C {lab_pin.sym} -700 470 0 0 {name=l14 lab=INP}
C {lab_pin.sym} -700 530 0 0 {name=l15 lab=0}
C {vsource.sym} -600 500 0 0 {name=Vinn value="pwl(0 \{vcmi + force / 2\} 1.5n \{vcmi + force / 2\} 1.53n \{vcmi - below / 2\} 3.5n \{vcmi - below / 2\} 3.53n \{vcmi - force / 2\} 5.5n \{vcmi - force / 2\} 5.53n \{vcmi - above / 2\})"}
C {lab_pin.sym} -600 470 0 0 {name=l16 lab=INN}
C {lab_pin.sym} -600 530 0 0 {name=l17 lab=0}
C {code_shown.sym} 600 -700 0 0 {name=DRIVE only_toplevel=true value="
* Input common mode at the virtual ground
.param vcmi = 0.3

* Differential inputs
* force sets the previous decision, low before below and high before above. Keep it at twice the search
* range, so that it holds for any trip point that the search can report. The control section moves below
* and above by alterparam.
.param force = 32m
.param below = 0
.param above = 0
"}
C {code_shown.sym} 600 -400 0 0 {name=MEASURE only_toplevel=true value="
.control
* Search settings
* Create every vector of the search before the first analysis. It then lives in the const plot, and each
* step's plot reads and updates it.
let range = 16m
let steps = 12
let band = 1m
let wide = 0
let low = 0 * vector(2) - range
let high = 0 * vector(2) + range
let probe = 0 * vector(2)
let probe_below = 0
let probe_above = 0
let decision = vector(4)
let supply = 0
let read = 0
let index = 0
let step = 0
let retry = 0
let stop = 0
let void = 0

* Bisection
* Entry 0 of low, high and probe is the search on below, which follows a low decision, and entry 1 the
* search on above, which follows a high one. Each step halves both intervals, unless a probe had to move.
while step lt steps
  if retry eq 0
    let probe = (low + high) / 2
  end
  let probe_below = probe[0]
  let probe_above = probe[1]
  alterparam below = $&probe_below
  alterparam above = $&probe_above
  reset

  * Tighten reltol to 1e-4 after each reset, which drops the options set before it. At the default of
  * 1e-3 the trip points of a mismatch sample moved by up to 0.6 mV with tstep, and its two searches
  * parted by 0.7 mV.
  * Integrate by Gear's method. With the trapezoidal rule one extracted mismatch sample at tt (seed 13) stopped
  * on a time step too small at DN, which voided it.
  option reltol=1e-4 method=gear

  * Four decisions
  * Drop the previous step's plot first, so that a transient that makes no plot leaves no time vector for
  * the reads. Keep tstep coarse. The breakpoints of the sources place the edges, and the step control
  * finds the decisions between them.
  destroy all
  tran 200p 7.2n

  * Void the run on a transient that stopped early
  * An aborted transient leaves a plot that ends at the failure, and the reads below would take its last
  * point for every later decision.
  let stop = time[length(time) - 1]
  if stop lt 7.199n
    let void = 4
    break
  end

  * Read the decisions
  * Take the last time point up to each fall of CLKC, which is a breakpoint of the clock, so that no
  * interpolation runs into the fall. A decision is 1 for COMPP high, -1 for COMPN high and 0 otherwise.
  let supply = v(vdd)[0]
  let read = 0
  while read lt 4
    let index = floor(mean(time le (1.2n + 2n * read + 1p)) * length(time) + 0.5) - 1
    let decision[read] = (v(compp)[index] gt 0.75 * supply) * (v(compn)[index] lt 0.25 * supply) - (v(compn)[index] gt 0.75 * supply) * (v(compp)[index] lt 0.25 * supply)
    let read = read + 1
  end
  echo comp_offset: step $&step probes $&probe_below V and $&probe_above V with decisions $&decision

  * Void the run on a forced decision that failed
  if decision[0] eq 0 or decision[2] eq 0
    let void = 1
    break
  end
  if decision[0] ne -1 or decision[2] ne 1
    let void = 2
    break
  end

  * Repeat a step with an undecided probe once
  * A probe within a few microvolts of the trip point can leave the latch unresolved at the end of the
  * high phase, and the SR latch then shows both outputs low. Move such a probe by a quarter of its
  * interval and repeat the step. A second undecided probe ends the search once both intervals are narrower
  * than band, since the trip points then lie within them, and voids the run otherwise.
  if decision[1] eq 0 or decision[3] eq 0
    if retry gt 0
      let wide = vecmax(high - low)
      if wide lt band
        echo comp_offset: step $&step leaves a probe undecided within intervals of $&wide V, which ends the search
        break
      end
      let void = 1
      break
    end
    let retry = 1
    echo comp_offset: step $&step repeats with each undecided probe moved by a quarter of its interval
    let probe[0] = probe[0] + (decision[1] eq 0) * (high[0] - low[0]) / 4
    let probe[1] = probe[1] + (decision[3] eq 0) * (high[1] - low[1]) / 4
  else

    * Narrow both intervals to the side of the trip point
    if decision[1] gt 0
      let high[0] = probe[0]
    else
      let low[0] = probe[0]
    end
    if decision[3] gt 0
      let high[1] = probe[1]
    else
      let low[1] = probe[1]
    end
    let retry = 0
    let step = step + 1
  end
end

* Void the run on a trip point outside the range
* An interval that kept an end of the range holds no crossing, and its midpoint would be a number that
* the search never found.
if void eq 0
  if vecmin(low) le -range or vecmax(high) ge range
    let void = 3
  end
end

* Print the figures, or void the run
if void eq 4
  echo Error: comp_offset: the transient of step $&step stopped at $&stop s and voids the run
end
if void eq 1
  echo Error: comp_offset: step $&step left COMPP and COMPN undecided at the end of a clock-high phase and voids the run
end
if void eq 2
  echo Error: comp_offset: step $&step did not take a forced state and voids the run
end
if void eq 3
  echo Error: comp_offset: a trip point lies outside the search range of plus or minus $&range V and voids the run
end
if void eq 0
  let trip = (low + high) / 2
  let trip_up_v = trip[0]
  let trip_down_v = trip[1]
  let offset_v = mean(trip)
  let hysteresis_v = trip_up_v - trip_down_v
  let resolution_v = vecmax(high - low)
  print offset_v hysteresis_v resolution_v
  print trip_up_v trip_down_v
end
.endc
"}
