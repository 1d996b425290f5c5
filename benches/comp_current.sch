v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_current: supply current of the comparator with EN high and with EN low} -400 -700 0 0 0.5 0.5 {}
T {EN is high until 20 ns and low after it. CLKC is held low until 8 ns and after 32 ns, and between them rises through VDD / 2 at 9, 11, 13 ns and so on and stays high for 1.0 ns, as in comp_delay.} -400 -640 0 0 0.3 0.3 {}
T {INP - INN is -5 and +5 mV in turn about VCMI, so that the SR latch flips at every decision. Each figure is the charge drawn from Vdd over a window of whole clock periods, divided by its length.} -400 -610 0 0 0.3 0.3 {}
C {blocks/comparator/comparator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -180 -160 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -180 -120 0 0 {name=l3 lab=CLKC}
C {lab_pin.sym} -180 -80 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 180 -40 0 1 {name=l5 lab=COMPP}
C {lab_pin.sym} 180 40 0 1 {name=l6 lab=COMPN}
C {lab_pin.sym} 0 -300 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 0 300 0 0 {name=l8 lab=VSS}
C {vsource.sym} -400 -300 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -400 -270 0 0 {name=l10 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vss value=0}
C {lab_pin.sym} -300 -330 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -300 -270 0 0 {name=l12 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vpulse value="pulse(0 \{vdd\} 0.975n 50p 50p 0.95n 2n)"}
C {lab_pin.sym} -200 -330 0 0 {name=l13 lab=PULSE}
C {lab_pin.sym} -200 -270 0 0 {name=l14 lab=0}
C {vsource.sym} -100 -300 0 0 {name=Vgate value="pwl(0 0 8n 0 8.05n 1 32n 1 32.05n 0)"}
C {lab_pin.sym} -100 -330 0 0 {name=l15 lab=GATE}
C {lab_pin.sym} -100 -270 0 0 {name=l16 lab=0}
C {bsource.sym} -600 -300 0 0 {name=Bclk VAR=V FUNC="v(PULSE) * v(GATE)" m=1}
C {lab_pin.sym} -600 -330 0 0 {name=l17 lab=CLKC}
C {lab_pin.sym} -600 -270 0 0 {name=l18 lab=0}
C {vsource.sym} 0 -500 0 0 {name=Ven value="pwl(0 \{vdd\} 20n \{vdd\} 20.05n 0)"}
C {lab_pin.sym} 0 -530 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 0 -470 0 0 {name=l20 lab=0}
C {vsource.sym} -100 -500 0 0 {name=Vsign value="pulse(-1 1 2.2n 50p 50p 1.95n 4n)"}
C {lab_pin.sym} -100 -530 0 0 {name=l21 lab=SIGN}
C {lab_pin.sym} -100 -470 0 0 {name=l22 lab=0}
C {bsource.sym} -400 -100 0 0 {name=Binp VAR=V FUNC="vcmi + amplitude * v(SIGN) / 2" m=1}
C {lab_pin.sym} -400 -130 0 0 {name=l23 lab=INP}
C {lab_pin.sym} -400 -70 0 0 {name=l24 lab=0}
C {bsource.sym} -500 -100 0 0 {name=Binn VAR=V FUNC="vcmi - amplitude * v(SIGN) / 2" m=1}
C {lab_pin.sym} -500 -130 0 0 {name=l25 lab=INN}
C {lab_pin.sym} -500 -70 0 0 {name=l26 lab=0}
C {code_shown.sym} 600 -900 0 0 {name=DRIVE only_toplevel=true value="
* Input common mode at the virtual ground, and the differential input
.param vcmi = 0.3
.param amplitude = 5m
"}
C {code_shown.sym} 600 -800 0 0 {name=MEASURE only_toplevel=true value="
.control
* Transient
* Vgate and Ven change only while CLKC is low, so that no decision is cut short.
tran 10p 40n
let stop = time[length(time) - 1]
let supply = v(vdd)[0]
let half = supply / 2

* Check the decisions
* The decisions at 13 and 15 ns read -5 and +5 mV, and the SR latch holds them until 14.9 and 16.9 ns. Void the
* run when COMPP does not follow them, because a comparator that does not decide draws another current.
meas tran low_read find v(compp) at=14.9n
meas tran high_read find v(compp) at=16.9n
let followed = (low_read lt half) * (high_read gt half)

* Print the figures, or void the run
if stop lt 39.999n
  echo Error: comp_current: the transient stopped at $&stop s and voids the run
else
  if followed eq 0
    echo Error: comp_current: COMPP reads $&low_read V at 14.9 ns and $&high_read V at 16.9 ns, not low then high, which voids the run
  else
    * Charge drawn from Vdd over each window
    * Integrate over each window alone. A difference of two readings of one running integral keeps only the
    * seven digits that meas stores, which leaves nothing of the current with EN and CLKC low.
    let supply_in = -i(vdd)
    meas tran charge_enabled integ supply_in from=12n to=20n
    meas tran charge_disabled integ supply_in from=24n to=32n
    meas tran charge_enabled_clock_low integ supply_in from=4n to=8n
    meas tran charge_disabled_clock_low integ supply_in from=36n to=40n

    * EN high, CLKC running, from 12 to 20 ns
    let supply_current_enabled_a = charge_enabled / 8n

    * EN low, CLKC running, from 24 to 32 ns
    let supply_current_disabled_a = charge_disabled / 8n

    * EN high, CLKC low, from 4 to 8 ns, where the tail's current flows to VSS through M4 and M5
    let supply_current_enabled_clock_low_a = charge_enabled_clock_low / 4n

    * EN low, CLKC low, from 36 to 40 ns, 4 ns after the last decision
    let supply_current_disabled_clock_low_a = charge_disabled_clock_low / 4n
    print supply_current_enabled_a supply_current_disabled_a
    print supply_current_enabled_clock_low_a supply_current_disabled_clock_low_a
  end
end
.endc
"}
