* Stand-in of mdac_array: ideal 60 fF units, a test input and no model of the cell
.subckt mdac_array VXP VXN BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4 VSS
CP1 VXP BP1 60.0f
CP2 VXP BP2 60.0f
CP3 VXP BP3 60.0f
CP4 VXP BP4 60.0f
CN1 VXN BN1 60.0f
CN2 VXN BN2 60.0f
CN3 VXN BN3 60.0f
CN4 VXN BN4 60.0f
.ends
