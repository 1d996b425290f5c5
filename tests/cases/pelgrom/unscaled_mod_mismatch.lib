* Mismatch draws without area scaling

.subckt sg13_lv_nmos d g s b w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w=w l=l nf=ng mult=m
+ delvto='agauss(0, sg13g2_lv_nmos_delvto_mm, 1)'
+ factuo='agauss(1, sg13g2_lv_nmos_factuo_mm, 1)'
.ends
