* mdac_caps: capacitance of each MDAC unit onto its virtual ground, and each side's closed-loop ratio
* Each bottom plate in turn carries 1 V of AC at 1 MHz while every other net is AC ground, and the current
* into the virtual-ground source gives the unit's capacitance, parasitic coupling of the extracted cell
* included. The feedback unit is unit 4, so a side's ratio is (C1 + C2 + C3 + C4) / C4, 4 by design.

xdut VXP VXN BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4 VSS mdac_array

* Virtual grounds at VCMI, bottom plates at mid-rail
Vxp VXP 0 dc 0.3 ac 0
Vxn VXN 0 dc 0.3 ac 0
Vss VSS 0 dc 0
Vbp1 BP1 0 dc {vdd/2} ac 0
Vbp2 BP2 0 dc {vdd/2} ac 0
Vbp3 BP3 0 dc {vdd/2} ac 0
Vbp4 BP4 0 dc {vdd/2} ac 0
Vbn1 BN1 0 dc {vdd/2} ac 0
Vbn2 BN2 0 dc {vdd/2} ac 0
Vbn3 BN3 0 dc {vdd/2} ac 0
Vbn4 BN4 0 dc {vdd/2} ac 0

.control

* P side units onto VXP, then N side units onto VXN
alter @vbp1[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_p1 = abs(imag(i(vxp))) / omega
let cross_p1 = abs(imag(i(vxn))) / omega
alter @vbp1[acmag] = 0
alter @vbp2[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_p2 = abs(imag(i(vxp))) / omega
let cross_p2 = abs(imag(i(vxn))) / omega
alter @vbp2[acmag] = 0
alter @vbp3[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_p3 = abs(imag(i(vxp))) / omega
let cross_p3 = abs(imag(i(vxn))) / omega
alter @vbp3[acmag] = 0
alter @vbp4[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_p4 = abs(imag(i(vxp))) / omega
let cross_p4 = abs(imag(i(vxn))) / omega
alter @vbp4[acmag] = 0
alter @vbn1[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_n1 = abs(imag(i(vxn))) / omega
let cross_n1 = abs(imag(i(vxp))) / omega
alter @vbn1[acmag] = 0
alter @vbn2[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_n2 = abs(imag(i(vxn))) / omega
let cross_n2 = abs(imag(i(vxp))) / omega
alter @vbn2[acmag] = 0
alter @vbn3[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_n3 = abs(imag(i(vxn))) / omega
let cross_n3 = abs(imag(i(vxp))) / omega
alter @vbn3[acmag] = 0
alter @vbn4[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_n4 = abs(imag(i(vxn))) / omega
let cross_n4 = abs(imag(i(vxp))) / omega

* Ratios and figures, each unit's value from the AC run that drove it
let ratio_p = (ac1.c_p1 + ac2.c_p2 + ac3.c_p3 + ac4.c_p4) / ac4.c_p4
let ratio_n = (ac5.c_n1 + ac6.c_n2 + ac7.c_n3 + ac8.c_n4) / ac8.c_n4
let ratio_error = max(abs(ratio_p / 4 - 1), abs(ratio_n / 4 - 1))

* Differential ratio: a plate's charge onto the other side's virtual ground counts against it
let sum_diff = ac1.c_p1 + ac2.c_p2 + ac3.c_p3 + ac4.c_p4 + ac5.c_n1 + ac6.c_n2 + ac7.c_n3 + ac8.c_n4
let sum_diff = sum_diff - (ac1.cross_p1 + ac2.cross_p2 + ac3.cross_p3 + ac4.cross_p4)
let sum_diff = sum_diff - (ac5.cross_n1 + ac6.cross_n2 + ac7.cross_n3 + ac8.cross_n4)
let feedback_diff = ac4.c_p4 - ac4.cross_p4 + ac8.c_n4 - ac8.cross_n4
let ratio_diff = sum_diff / feedback_diff
let ratio_diff_error = abs(ratio_diff / 4 - 1)
let side_mismatch = abs((ac1.c_p1 + ac2.c_p2 + ac3.c_p3 + ac4.c_p4) / (ac5.c_n1 + ac6.c_n2 + ac7.c_n3 + ac8.c_n4) - 1)
let cross_max_f = max(max(max(ac1.cross_p1, ac2.cross_p2), max(ac3.cross_p3, ac4.cross_p4)), max(max(ac5.cross_n1, ac6.cross_n2), max(ac7.cross_n3, ac8.cross_n4)))
let unit_p1_f = ac1.c_p1
let unit_p2_f = ac2.c_p2
let unit_p3_f = ac3.c_p3
let unit_p4_f = ac4.c_p4
let unit_n1_f = ac5.c_n1
let unit_n2_f = ac6.c_n2
let unit_n3_f = ac7.c_n3
let unit_n4_f = ac8.c_n4
print unit_p1_f unit_p2_f unit_p3_f unit_p4_f unit_n1_f unit_n2_f unit_n3_f unit_n4_f
print ratio_p ratio_n ratio_error ratio_diff ratio_diff_error side_mismatch cross_max_f
.endc
.end
