v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_noise: input-referred noise of the comparator's first stage, estimated from simulated gain, slope and device noise} -400 -700 0 0 0.5 0.5 {}
T {CLKC rises through VDD / 2 at 1, 3, 5 and 7 ns and stays high for 1.0 ns. INP - INN is -5, +5, -5 and +5 mV in turn, at VCMI, from ideal sources. Vin_ac carries the AC drive that measures the input capacitance in reset.} -400 -640 0 0 0.3 0.3 {}
T {Mrep is a replica of one input device (XM2 or XM3 of the cell), biased where the first stage's gain peaks. tests/test_comp_delay_noise.py checks its size against the cell.} -400 -610 0 0 0.3 0.3 {}
C {blocks/comparator/comparator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -180 -160 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -180 -120 0 0 {name=l3 lab=CLKC}
C {lab_pin.sym} -180 -80 0 0 {name=l42 lab=VDD}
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
C {vsource.sym} -100 -300 0 0 {name=Vdiff value="pwl(0 -5m 2.2n -5m 2.25n 5m 4.2n 5m 4.25n -5m 6.2n -5m 6.25n 5m)"}
C {lab_pin.sym} -100 -330 0 0 {name=l14 lab=DIFF}
C {lab_pin.sym} -100 -270 0 0 {name=l15 lab=0}
C {bsource.sym} -400 -100 0 0 {name=Binp VAR=V FUNC="vcmi + v(DIFF) / 2" m=1}
C {lab_pin.sym} -400 -130 0 0 {name=l16 lab=INP_SOURCE}
C {vsource.sym} -300 -200 0 0 {name=Vin_ac value="dc 0 ac 1"}
C {lab_pin.sym} -300 -230 0 0 {name=l40 lab=INP}
C {lab_pin.sym} -300 -170 0 0 {name=l41 lab=INP_SOURCE}
C {lab_pin.sym} -400 -70 0 0 {name=l17 lab=0}
C {bsource.sym} -500 -100 0 0 {name=Binn VAR=V FUNC="vcmi - v(DIFF) / 2" m=1}
C {lab_pin.sym} -500 -130 0 0 {name=l18 lab=INN}
C {lab_pin.sym} -500 -70 0 0 {name=l19 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=Mrep l=0.2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 330 0 1 {name=l20 lab=REP_D}
C {lab_pin.sym} -420 300 0 0 {name=l21 lab=REP_G}
C {lab_pin.sym} -380 270 0 1 {name=l22 lab=REP_S}
C {lab_pin.sym} -380 300 0 1 {name=l23 lab=VDD}
C {vsource.sym} -600 400 0 0 {name=Vrep_s value="dc 0.95"}
C {lab_pin.sym} -600 370 0 0 {name=l24 lab=REP_S}
C {lab_pin.sym} -600 430 0 0 {name=l25 lab=0}
C {vsource.sym} -700 400 0 0 {name=Vrep_g value="dc \{vcmi\} ac 1"}
C {lab_pin.sym} -700 370 0 0 {name=l26 lab=REP_G}
C {lab_pin.sym} -700 430 0 0 {name=l27 lab=0}
C {vsource.sym} -800 400 0 0 {name=Vrep_d value="dc 0.3"}
C {lab_pin.sym} -800 370 0 0 {name=l28 lab=REP_D}
C {lab_pin.sym} -800 430 0 0 {name=l29 lab=0}
C {ccvs.sym} -900 400 0 0 {name=Hrep vnam=Vrep_d value=1}
C {lab_pin.sym} -900 370 0 0 {name=l30 lab=REP_OUT}
C {lab_pin.sym} -900 430 0 0 {name=l31 lab=0}
C {bsource.sym} -1000 400 0 0 {name=Bkelvin VAR=V FUNC="temper + 273.15" m=1}
C {lab_pin.sym} -1000 370 0 0 {name=l32 lab=KELVIN}
C {lab_pin.sym} -1000 430 0 0 {name=l33 lab=0}
C {code_shown.sym} 600 -1300 0 0 {name=METHOD only_toplevel=true value="
* Method
* ngspice puts no device noise into a transient, where only trnoise and trrandom sources carry noise, and it has
* no periodic noise analysis. The kit's MOS noise can therefore not reach a transient of the comparator, and the
* bench estimates the first stage by hand from simulated quantities instead.
*
* The first stage integrates the pair's current on its drain nodes DP and DN until the latch takes over. Its
* differential gain A(t) = d(DN - DP) / d(INP - INN) grows from zero at the rise of CLKC and peaks where the
* latch's regeneration starts to pull the drains back through M12 and M13. The bench reads A at that peak, with
* the drains' common-mode level and slope and the tail voltage there. The replica Mrep at that bias gives the
* drain current I, gm and the gate-referred density S of one input device (.noise at 1 GHz, above the flicker
* corner).
*
* The drains each hold C = I / slope, and the pair has put A * C of differential charge on them per volt of input.
* Its channel noise, of density S * gm^2 per device with sid / gm taken as constant, then stands at the input as
* noise_pair_v^2 = S * gm / (C * A). The reset leaves kT / C on each drain, noise_reset_v^2 = 2 kT / (C * A^2).
* noise_v is their root sum square. It leaves out the noise of the latch, and it reads the pair high, because the
* latch goes on taking the difference of the drains through M12 and M13 after the peak.
"}
C {code_shown.sym} 600 -900 0 0 {name=DRIVE only_toplevel=true value="
* Input common mode at the virtual ground
.param vcmi = 0.3
"}
C {code_shown.sym} 600 -800 0 0 {name=MEASURE only_toplevel=true value="
.control
* Input capacitance in reset
* Drive INP alone at 100 MHz at the operating point of time zero, where CLKC is low. The capacitance loads the
* virtual ground and lowers the feedback factor, so the datasheet reports it.
ac lin 1 100meg 100meg
let input_capacitance_f = 0 - imag(i(vin_ac)) / (2 * pi * 100meg)
set capacitance_value = $&input_capacitance_f

* Transient of four decisions on a grid of 5 ps
* Drive 5 mV, above the systematic offset of the drawn cell and still small for the first stage. On the
* schematic its gain peaks at the same time and height, to 0.1 %, at 0.2, 1 and 5 mV.
option reltol=1e-4
tran 5p 9n
let half = v(vdd)[0] / 2

* Expected decisions, 1 for COMPP high and COMPN low
let expected = vector(4)
let expected[0] = -1
let expected[1] = 1
let expected[2] = -1
let expected[3] = 1

* Check every decision
let wrong = 0
let step = 0
while step lt 4
  let read_time = 2.9n + 2n * step
  meas tran compp_level find v(compp) at=$&read_time
  meas tran compn_level find v(compn) at=$&read_time
  let decided = (compp_level gt half) * (compn_level lt half) - (compp_level lt half) * (compn_level gt half)
  if decided ne expected[step]
    echo comp_noise: the decision at CLKC rise $&step is wrong or missing
    let wrong = wrong + 1
  end
  let step = step + 1
end

* Print the figures, or void the run
* A wrong or missing decision leaves the drains' differences without a known sign. Print no figure then, and an
* error line that voids the run.
if wrong gt 0
  echo Error: comp_noise: $&wrong of the four decisions are wrong or missing and void the run
else
  * Carry the supply past linearize, which starts a plot of its own
  let supply = v(vdd)[0]
  set supply_value = $&supply

  * First-stage gain against the time since CLKC rose
  * Put the drains on the 5 ps grid, where CLKC rises through VDD / 2 at index 1000 (-5 mV) and 1400 (+5 mV), and
  * take the difference of the two decisions over the 400 ps after each rise, so that an offset cancels.
  linearize v(xdut.dp) v(xdut.dn) v(xdut.tail)
  let drain_diff = v(xdut.dn) - v(xdut.dp)
  let drain_level = (v(xdut.dp) + v(xdut.dn)) / 2
  let gain = (drain_diff[1400,1480] - drain_diff[1000,1080]) / 10m

  * Peak of the gain
  let first_stage_gain = vecmax(gain)
  let peak = 0
  let index = 0
  while index lt 81
    if gain[index] eq first_stage_gain
      let peak = index
    end
    let index = index + 1
  end

  * Drains and tail at the peak
  let gain_peak_time_s = peak * 5p
  let drain_level_v = (drain_level[1400 + peak] + drain_level[1000 + peak]) / 2
  let drain_slope_v_per_s = (drain_level[1401 + peak] - drain_level[1399 + peak] + drain_level[1001 + peak] - drain_level[999 + peak]) / 20p
  let tail_v = (v(xdut.tail)[1400 + peak] + v(xdut.tail)[1000 + peak]) / 2

  * Check the peak
  * A peak at either end of the window, a drain level outside the supply or a falling slope means that the first
  * stage did not integrate, and the estimate would be meaningless.
  let outside = (peak lt 1) + (peak gt 79) + (first_stage_gain le 0) + (drain_slope_v_per_s le 0)
  let outside = outside + (drain_level_v lt 0.02 * $supply_value) + (drain_level_v gt 0.98 * $supply_value)

  * Void the run without a peak
  if outside gt 0
    echo Error: comp_noise: the gain of the first stage has no peak inside the window and the supply, which voids the run
    print first_stage_gain gain_peak_time_s drain_level_v drain_slope_v_per_s
  else
    * Carry the numbers past the next analyses, which start plots of their own
    set tail_value = $&tail_v
    set drain_value = $&drain_level_v
    set slope_value = $&drain_slope_v_per_s
    set gain_value = $&first_stage_gain
    set time_value = $&gain_peak_time_s

    * Replica at the peak's bias
    alter vrep_s dc = $tail_value
    alter vrep_d dc = $drain_value
    op
    set current_value = $&i(vrep_d)
    set temperature_value = $&v(kelvin)

    * Drain current noise and gate-referred density
    * Hrep turns the drain current into a voltage at 1 V/A, so that onoise is sid and inoise is sid / gm^2. Take
    * the densities from the totals over the 100 MHz band.
    noise v(rep_out) vrep_g lin 2 1g 1.1g
    let pair_noise_density_v2_per_hz = inoise_total ^ 2 / 100meg
    let pair_gm_s = onoise_total / inoise_total
    let pair_drain_current_a = $current_value

    * Estimate
    let first_stage_gain = $gain_value
    let gain_peak_time_s = $time_value
    let drain_level_v = $drain_value
    let drain_slope_v_per_s = $slope_value
    let tail_v = $tail_value
    let drain_capacitance_f = pair_drain_current_a / drain_slope_v_per_s
    let temperature_k = $temperature_value
    let noise_pair_v = sqrt(pair_noise_density_v2_per_hz * pair_gm_s / (drain_capacitance_f * first_stage_gain))
    let noise_reset_v = sqrt(2 * 1.380649e-23 * temperature_k / (drain_capacitance_f * first_stage_gain ^ 2))
    let noise_v = sqrt(noise_pair_v ^ 2 + noise_reset_v ^ 2)
    let input_capacitance_f = $capacitance_value
    print noise_v noise_pair_v noise_reset_v input_capacitance_f
    print first_stage_gain gain_peak_time_s drain_level_v drain_slope_v_per_s drain_capacitance_f tail_v
    print pair_drain_current_a pair_gm_s pair_noise_density_v2_per_hz temperature_k
  end
end
.endc
"}
