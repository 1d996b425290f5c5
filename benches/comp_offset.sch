v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_offset: input-referred offset and hysteresis of the comparator, by two searches at the VCMI common mode in one transient} -400 -700 0 0 0.5 0.5 {}
T {CLKC has a period of 2 ns, is high for 1 ns and rises first at 0.2 ns, with 30 ps edges. The transient pauses before each fall to read the decision and set the next probe.} -400 -640 0 0 0.3 0.3 {}
T {A probe after a low decision serves the search on trip_up, and one after a high decision the search on trip_down. Each search borrows the other's bounds to place its probes.} -400 -610 0 0 0.3 0.3 {}
T {offset_v is the mean of trip_up_v and trip_down_v, hysteresis_v their difference and resolution_v the wider final interval between a search's own decisions.} -400 -580 0 0 0.3 0.3 {}
C {blocks/comparator/comparator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -180 -160 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -180 -120 0 0 {name=l3 lab=CLKC}
C {lab_pin.sym} -180 -80 0 0 {name=l24 lab=VDD}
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
C {vsource.sym} -700 500 0 0 {name=Vsetting value="dc 0"}
C {lab_pin.sym} -700 470 0 0 {name=l14 lab=SETTING}
C {lab_pin.sym} -700 530 0 0 {name=l15 lab=0}
C {res.sym} -600 400 1 0 {name=Rsetting value=1k m=1}
C {lab_pin.sym} -630 400 0 0 {name=l16 lab=SETTING}
C {lab_pin.sym} -570 400 0 1 {name=l17 lab=DIFFERENCE}
C {capa.sym} -500 500 0 0 {name=Csetting value=30f m=1}
C {lab_pin.sym} -500 470 0 0 {name=l18 lab=DIFFERENCE}
C {lab_pin.sym} -500 530 0 0 {name=l19 lab=0}
C {bsource.sym} -400 500 0 0 {name=Binp VAR=V FUNC="vcmi + v(DIFFERENCE) / 2" m=1}
C {lab_pin.sym} -400 470 0 0 {name=l20 lab=INP}
C {lab_pin.sym} -400 530 0 0 {name=l21 lab=0}
C {bsource.sym} -300 500 0 0 {name=Binn VAR=V FUNC="vcmi - v(DIFFERENCE) / 2" m=1}
C {lab_pin.sym} -300 470 0 0 {name=l22 lab=INN}
C {lab_pin.sym} -300 530 0 0 {name=l23 lab=0}
C {code_shown.sym} 600 -700 0 0 {name=DRIVE only_toplevel=true value="
* Input common mode at the virtual ground
.param vcmi = 0.3

* Differential input
* The control section sets each probe on Vsetting while the transient pauses. Rsetting and Csetting turn
* the step into an edge of 30 ps time constant, which settles long before the next rising edge of CLKC.
"}
C {code_shown.sym} 600 -400 0 0 {name=MEASURE only_toplevel=true value="
.control
* Search settings
* A search ends once its trip point lies in an interval no wider than resolution between two of its own
* decisions, or no wider than its undecided probes and resolution. allowance bounds the hysteresis that one
* search assumes of the other when it borrows bounds, band bounds the span of undecided probes, and most
* bounds the decisions of a run.
let range = 16m
let force = 32m
let resolution = 62.5u
let allowance = 0.1m
let band = 1m
let most = 60
let first = -1

* Search state
* Entry 0 is the search on trip_up, which probes after a low decision, and entry 1 the search on trip_down,
* which probes after a high one. own_low and own_high hold each search's own decisions. The borrowed bounds
* hold the other search's decisions widened by allowance, and only steer the probes. undecided counts each
* search's undecided probes, and undecided_low and undecided_high hold their span.
let own_low = 0 * vector(2) - range
let own_high = 0 * vector(2) + range
let borrowed_low = 0 * vector(2) - range
let borrowed_high = 0 * vector(2) + range
let borrowing = 1
let undecided = 0 * vector(2)
let undecided_low = 0 * vector(2)
let undecided_high = 0 * vector(2)
let closed = 0 * vector(2)
let done = 0 * vector(2)
let lower = 0 * vector(2)
let upper = 0 * vector(2)
let search = -1
let other = 0
let wanted = first
let probe = first * force
let decision = 0
let previous = 0
let count = 0
let void = 0
let fall = 1.199n
let stamp = 0
let last = 0
let supply = 0
let width = 0
let narrow = 0
let bracketed = 0

* Decisions
* The transient pauses just before each fall of CLKC, which is a breakpoint of the clock, so that the
* decision is read while CLKC is still high. The next probe then follows through the input filter during
* the reset. Keep tstep coarse, and let the step control find the decisions. Where the operating point
* needed gmin stepping, ngspice reports the first pause with the message that the direct solution left,
* too many iterations without convergence. The transient has not failed then.
* Give each node 1 TOhm to ground. Without it Gear's step control gave up at the latch node LP in one
* extracted sample at tt_1v2 (sample 24 after the enable was added), and with it that sample reads within
* 25 uV of runs with trap or a finer tmax.
option reltol=1e-4 method=gear rshunt=1e12
alter vsetting dc = $&probe
stop when time > $&fall
tran 200p 122n 0 200p
while count lt most

  * Void the run on a transient that stopped early
  let last = length(time) - 1
  let stamp = time[last]
  if stamp lt fall
    let void = 4
    break
  end

  * Read the decision
  * 1 for COMPP high, -1 for COMPN high and 0 otherwise.
  let supply = v(vdd)[0]
  let decision = (v(compp)[last] gt 0.75 * supply) * (v(compn)[last] lt 0.25 * supply) - (v(compn)[last] gt 0.75 * supply) * (v(compp)[last] lt 0.25 * supply)
  let count = count + 1
  echo comp_offset: decision $&count for search $&search at $&probe V is $&decision

  * Check a forced decision
  if search lt 0
    if decision ne wanted
      let void = 2
      break
    end
  end

  * Narrow the search and the other's borrowed bounds
  if search ge 0
    let other = 1 - search
    if decision gt 0
      if probe lt own_high[search]
        let own_high[search] = probe
      end
      if (borrowing gt 0) and (probe + allowance lt borrowed_high[other])
        let borrowed_high[other] = probe + allowance
      end
    end
    if decision lt 0
      if probe gt own_low[search]
        let own_low[search] = probe
      end
      if (borrowing gt 0) and (probe - allowance gt borrowed_low[other])
        let borrowed_low[other] = probe - allowance
      end
    end

    * Widen the span of undecided probes
    * An undecided probe lies within the comparator's metastable window about the trip point, so it
    * narrows no interval. The search then closes in on the span from both sides.
    if decision eq 0
      if (undecided[search] eq 0) or (probe lt undecided_low[search])
        let undecided_low[search] = probe
      end
      if (undecided[search] eq 0) or (probe gt undecided_high[search])
        let undecided_high[search] = probe
      end
      let undecided[search] = undecided[search] + 1
      if undecided_high[search] - undecided_low[search] gt band * 1.001
        let void = 1
        break
      end
    end

    * Void the run on decisions that contradict each other
    if own_low[search] ge own_high[search]
      let void = 6
      break
    end
  end

  * Stop borrowing once a borrowed bound proves wrong
  * A hysteresis beyond allowance leaves a borrowed bound outside the search's own.
  if borrowing gt 0
    if (borrowed_low[0] ge own_high[0]) or (borrowed_high[0] le own_low[0]) or (borrowed_low[1] ge own_high[1]) or (borrowed_high[1] le own_low[1])
      let borrowing = 0
      echo comp_offset: a borrowed bound lies outside a search's own decisions, so the searches stop borrowing
    end
  end

  * Working interval and end of each search
  * A search is closed when its working interval is no wider than resolution, or no further than half of it
  * from each end of the span of undecided probes. It ends when it is closed and both ends are its own.
  let other = 0
  while other lt 2
    let lower[other] = own_low[other]
    let upper[other] = own_high[other]
    if borrowing gt 0
      if borrowed_low[other] gt lower[other]
        let lower[other] = borrowed_low[other]
      end
      if borrowed_high[other] lt upper[other]
        let upper[other] = borrowed_high[other]
      end
    end
    let width = upper[other] - lower[other]
    let narrow = width le resolution * 1.001
    let bracketed = (undecided[other] gt 0) * (undecided_low[other] - lower[other] le resolution * 0.5001) * (upper[other] - undecided_high[other] le resolution * 0.5001)
    let closed[other] = (narrow + bracketed) gt 0
    let done[other] = closed[other] * (lower[other] le own_low[other]) * (upper[other] ge own_high[other])
    let other = other + 1
  end
  if (done[0] gt 0) and (done[1] gt 0)
    break
  end

  * Choose the next probe
  * A decision leaves the comparator in its state, so the next probe serves the search of that state. A
  * forced decision sets the state of an unfinished search after an undecided probe or a finished search.
  let previous = decision
  let search = -1
  if (previous lt 0) and (done[0] eq 0)
    let search = 0
  end
  if (previous gt 0) and (done[1] eq 0)
    let search = 1
  end
  if search lt 0
    let wanted = 1 - 2 * (done[0] eq 0)
    let probe = wanted * force
  else
    if closed[search] gt 0
      let probe = upper[search]
      if lower[search] gt own_low[search]
        let probe = lower[search]
      end
    else
      let probe = (lower[search] + upper[search]) / 2
      if undecided[search] gt 0
        let probe = (undecided_high[search] + upper[search]) / 2
        if undecided_low[search] - lower[search] gt resolution * 0.5001
          let probe = (lower[search] + undecided_low[search]) / 2
        end
      end
    end
  end

  * Next decision
  alter vsetting dc = $&probe
  delete all
  let fall = fall + 2n
  stop when time > $&fall
  resume
end

* Void the run on a search that did not end
if (void eq 0) and ((done[0] eq 0) or (done[1] eq 0))
  let void = 5
end

* Void the run on a trip point outside the range
* An interval that kept an end of the range holds no crossing, and its midpoint would be a number that
* the search never found.
if void eq 0
  if (vecmin(own_low) le -range) or (vecmax(own_high) ge range)
    let void = 3
  end
end

* Print the figures, or void the run
if void eq 4
  let count = count + 1
  echo Error: comp_offset: the transient stopped at $&stamp s before decision $&count and voids the run
end
if void eq 1
  echo Error: comp_offset: probes stayed undecided over more than $&band V about a trip point and void the run
end
if void eq 2
  echo Error: comp_offset: decision $&count did not take a forced state and voids the run
end
if void eq 3
  echo Error: comp_offset: a trip point lies outside the search range of plus or minus $&range V and voids the run
end
if void eq 5
  echo Error: comp_offset: the searches did not end within $&most decisions and void the run
end
if void eq 6
  echo Error: comp_offset: decision $&count contradicts an earlier one of its search and voids the run
end
if void eq 0
  let trip = (own_low + own_high) / 2
  let trip_up_v = trip[0]
  let trip_down_v = trip[1]
  let offset_v = mean(trip)
  let hysteresis_v = trip_up_v - trip_down_v
  let resolution_v = vecmax(own_high - own_low)
  echo comp_offset: both searches ended after $&count decisions
  print offset_v hysteresis_v resolution_v
  print trip_up_v trip_down_v
end
.endc
"}
