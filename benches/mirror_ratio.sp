* Mirror ratio

* Reference current
.param reference_current = 10u

* Supply
Vdd VDD 0 {vdd}

* nMOS 1:2 mirror
* Source the reference into REF, and hold OUT at the voltage of REF so that output resistance drops out
Iref_nmos 0 N_FEED dc {reference_current} ac 1
Vref_nmos N_FEED N_REF 0
Eout_nmos N_FORCE 0 N_REF 0 1
Vout_nmos N_FORCE N_OUT 0
Xn N_REF N_OUT 0 gallery_nmos_mirror

* pMOS 1:4 mirror
* Sink the reference from REF, and hold OUT at the voltage of REF
Iref_pmos P_FEED 0 dc {reference_current} ac 1
Vref_pmos P_REF P_FEED 0
Eout_pmos P_FORCE 0 P_REF 0 1
Vout_pmos P_OUT P_FORCE 0
Xp P_REF P_OUT VDD gallery_pmos_mirror

.control
* Compare output and reference currents
op
let nmos_mirror_ratio_error = i(vout_nmos) / (2 * i(vref_nmos)) - 1
let pmos_mirror_ratio_error = i(vout_pmos) / (4 * i(vref_pmos)) - 1
let nmos_reference_current = i(vref_nmos)
let pmos_reference_current = i(vref_pmos)
print nmos_mirror_ratio_error pmos_mirror_ratio_error

* Measure gm/ID of each reference device
* The 1 A of AC in the reference source makes v(REF) 1/(gm + gds) of the diode-connected device.
ac lin 1 1 1
let nmos_mirror_gm_id = 1 / mag(v(n_ref)) / op1.nmos_reference_current
let pmos_mirror_gm_id = 1 / mag(v(p_ref)) / op1.pmos_reference_current
print nmos_mirror_gm_id pmos_mirror_gm_id
.endc
