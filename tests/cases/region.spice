* Region cases for cleat.recipe.region
.subckt region OUTA OUTB INA INB TAIL OUT G VDD VSS
XM1 OUTA INA TAIL VDD sg13_lv_pmos w=2u l=0.3u ng=2 m=1
XM2 OUTB INB TAIL VDD sg13_lv_pmos w=2u l=0.3u ng=2 m=1
XM3 TAIL G VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM4 OUT G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM5 OUT G VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
XM6 OUT G VDD VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMD1 OUTA VDD OUTA VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XMD2 OUTA VDD OUTA VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
.ends
