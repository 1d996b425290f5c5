* Two MIM units given as one instance with m = 2, which the recipe refuses (design review R8)
.subckt cap_multiplier TA BA VSS
XCA TA BA cap_cmim w=4e-6 l=4e-6 m=2
.ends
