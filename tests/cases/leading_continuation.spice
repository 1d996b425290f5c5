+ w=1u l=0.13u
.subckt leading_continuation D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.end
