* Two pairs of 4 um MIM units, each an array member of its own
.subckt cap_units TA TB BA BB VSS
XCA[1] TA BA cap_cmim w=4e-6 l=4e-6 m=1
XCA[0] TA BA cap_cmim w=4e-6 l=4e-6 m=1
XCB[1] TB BB cap_cmim w=4e-6 l=4e-6 m=1
XCB[0] TB BB cap_cmim w=4e-6 l=4e-6 m=1
.ends
