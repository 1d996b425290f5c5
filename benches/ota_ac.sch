v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_ac: open-loop gain and phase with the CMFB loop closed, and the CMFB loop gain} -400 -700 0 0 0.5 0.5 {}
T {Inputs at VCMI, each output loaded by cload. A DC-only servo holds the differential output at zero.} -400 -640 0 0 0.3 0.3 {}
T {The CMFB loop is broken between CMFB_OUT and CMFB_IN by Vbreak and Ibreak (Middlebrook double injection).} -400 -610 0 0 0.3 0.3 {}
C {blocks/ota_fc/ota_fc.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -160 -80 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -160 -40 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 160 -40 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} 160 40 0 1 {name=l4 lab=OUTN}
C {lab_pin.sym} -160 40 0 0 {name=l5 lab=VCMO}
C {lab_pin.sym} -160 80 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 40 160 0 1 {name=l7 lab=CMFB_OUT}
C {lab_pin.sym} 0 160 0 0 {name=l8 lab=CMFB_IN}
C {lab_pin.sym} -20 -160 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=VSS}
C {vsource.sym} -400 -300 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -400 -270 0 0 {name=l12 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vss value=0}
C {lab_pin.sym} -300 -330 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -300 -270 0 0 {name=l14 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vcmo value="dc \{vdd/2\}"}
C {lab_pin.sym} -200 -330 0 0 {name=l15 lab=VCMO}
C {lab_pin.sym} -200 -270 0 0 {name=l16 lab=0}
C {isource.sym} -100 -300 0 0 {name=Iref value=10u}
C {lab_pin.sym} -100 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -100 -270 0 0 {name=l18 lab=IREF}
C {vsource.sym} 300 200 0 0 {name=Vbreak value="dc 0 ac 0"}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=CMFB_OUT}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=CMFB_IN}
C {isource.sym} 400 200 0 0 {name=Ibreak value="dc 0 ac 0"}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=0}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=CMFB_IN}
C {capa.sym} 300 -40 0 0 {name=Cp value=\{cload\} m=1}
C {lab_pin.sym} 300 -70 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 300 -10 0 0 {name=l24 lab=0}
C {capa.sym} 400 -40 0 0 {name=Cn value=\{cload\} m=1}
C {lab_pin.sym} 400 -70 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 400 -10 0 0 {name=l26 lab=0}
C {code_shown.sym} 600 -700 0 0 {name=DRIVE only_toplevel=true value="
* Input common mode at the virtual ground
.param vcmi = 0.3

* Differential drive with a DC-only servo
* The servo feeds the output difference back through 1e9 H into 1 F, so that the loop holds the outputs
* together at DC and is open above a few microhertz. Any offset of the op-amp then leaves the outputs at VCMO.
Eservo SERVO_IN 0 OUTN OUTP 1
Lservo SERVO_IN SERVO 1e9
Cservo SERVO 0 1
Vac AC 0 dc 0 ac 1
"}
C {bsource.sym} -500 -80 0 0 {name=Binp VAR=V FUNC="vcmi + 0.5 * v(SERVO) + 0.5 * v(AC)" m=1}
C {lab_pin.sym} -500 -110 0 0 {name=l27 lab=INP}
C {lab_pin.sym} -500 -50 0 0 {name=l28 lab=0}
C {bsource.sym} -600 -80 0 0 {name=Binn VAR=V FUNC="vcmi - 0.5 * v(SERVO) - 0.5 * v(AC)" m=1}
C {lab_pin.sym} -600 -110 0 0 {name=l29 lab=INN}
C {lab_pin.sym} -600 -50 0 0 {name=l30 lab=0}
C {code_shown.sym} 600 -350 0 0 {name=MEASURE only_toplevel=true value="
.control
* Operating point
op
let supply_current_a = -i(vdd)
let output_common_mode_v = (v(outp) + v(outn)) / 2
print supply_current_a output_common_mode_v

* Differential gain, unity-gain frequency and phase margin
ac dec 40 10 10g
let gain = v(outp) - v(outn)
let gain_real = real(gain)
let gain_phase = cph(gain)
meas ac dc_gain_db find vdb(gain) at=1k
meas ac dc_gain_real find gain_real at=1k
meas ac dc_phase_rad find gain_phase at=1k
meas ac gbw_hz when vdb(gain)=0 fall=1
meas ac gain_phase_rad find gain_phase at=gbw_hz

* Count the margin from the phase lost since DC, which no wrap of the phase can hide, and take 180 deg off
* an op-amp that inverts, because the MDAC would then feed it back positively
let phase_margin_deg = 180 - (dc_phase_rad - gain_phase_rad) * 180 / pi - 180 * (dc_gain_real lt 0)
print dc_gain_db gbw_hz phase_margin_deg

* CMFB loop, voltage injection then current injection
alter @vac[acmag] = 0
alter @vbreak[acmag] = 1
ac dec 40 10 10g
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 40 10 10g

* Combine the two injections (Middlebrook): Tv = -v(y)/v(x) and Ti = i(y)/i(x), both currents leaving the
* junction, where y is CMFB_OUT, x is CMFB_IN and Ibreak drives x
let voltage_ratio = -ac2.v(cmfb_out) / ac2.v(cmfb_in)
let current_ratio = -ac3.i(vbreak) / (1 + ac3.i(vbreak))
let cm_loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let cm_loop_real = real(cm_loop)
let cm_loop_phase = cph(cm_loop)
meas ac cm_dc_gain_db find vdb(cm_loop) at=1k
meas ac cm_dc_real find cm_loop_real at=1k
meas ac cm_dc_phase_rad find cm_loop_phase at=1k
meas ac cm_ugf_hz when vdb(cm_loop)=0 fall=1
meas ac cm_phase_rad find cm_loop_phase at=cm_ugf_hz
let cm_phase_margin_deg = 180 - (cm_dc_phase_rad - cm_phase_rad) * 180 / pi - 180 * (cm_dc_real lt 0)
print cm_dc_gain_db cm_ugf_hz cm_phase_margin_deg
.endc
"}
