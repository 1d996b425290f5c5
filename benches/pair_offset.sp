* Diff pair offset

* Bias points
.param pmos_common_mode = 0.3
.param pmos_drain_voltage = 0.15
.param pmos_tail_current = 140u
.param nmos_common_mode = 0.7
.param nmos_drain_voltage = 0.8
.param nmos_tail_current = 20u

* Supply
Vdd VDD 0 {vdd}

* Gate difference
* Set INN - INP of both pairs from one swept source, so that every point is an ordinary operating point.
* A balance loop on INN instead can settle with INN at tens of volts, where gate leakage carries the difference.
Vtrim TRIM 0 0
Etrim_pmos P_INN P_INP TRIM 0 1
Etrim_nmos N_INN N_INP TRIM 0 1

* pMOS pair at the op-amp's virtual ground
Itail_pmos VDD P_TAIL {pmos_tail_current}
Vinp_pmos P_INP 0 {pmos_common_mode}
Vdp_pmos P_DP 0 {pmos_drain_voltage}
Vdn_pmos P_DN 0 {pmos_drain_voltage}
Xp P_INP P_INN P_DP P_DN P_TAIL VDD gallery_pmos_pair

* nMOS pair
Itail_nmos N_TAIL 0 {nmos_tail_current}
Vinp_nmos N_INP 0 {nmos_common_mode}
Vdp_nmos VDD N_DP {vdd - nmos_drain_voltage}
Vdn_nmos VDD N_DN {vdd - nmos_drain_voltage}
Xn N_INP N_INN N_DP N_DN N_TAIL 0 gallery_nmos_pair

.control
* Sweep the gate difference
* Step by 1 mV: the crossing is interpolated linearly, which is off by under a microvolt at this curvature.
dc Vtrim -0.2 0.2 1m

* Take each difference rising with INN - INP
let pmos_difference = i(vdp_pmos) - i(vdn_pmos)
let nmos_difference = i(vdn_nmos) - i(vdp_nmos)
let pmos_slope = deriv(pmos_difference)
let nmos_slope = deriv(nmos_difference)

* Find the balance
meas dc pmos_pair_trim_v when pmos_difference=0
meas dc nmos_pair_trim_v when nmos_difference=0
let pmos_pair_offset_v = -pmos_pair_trim_v
let nmos_pair_offset_v = -nmos_pair_trim_v
print pmos_pair_offset_v nmos_pair_offset_v

* Read gm/ID at balance
meas dc pmos_pair_gm_s find pmos_slope when pmos_difference=0
meas dc pmos_pair_drain_current_a find i(vdp_pmos) when pmos_difference=0
meas dc nmos_pair_gm_s find nmos_slope when nmos_difference=0
meas dc nmos_pair_drain_current_a find i(vdp_nmos) when nmos_difference=0
let pmos_pair_gm_id = pmos_pair_gm_s / pmos_pair_drain_current_a
let nmos_pair_gm_id = nmos_pair_gm_s / nmos_pair_drain_current_a
print pmos_pair_gm_id nmos_pair_gm_id
.endc
