* Group cases for cleat.recipe.group
.subckt group OUTA OUTB G VSS
XM1 OUTA G VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XM2 OUTB G VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XM3 OUTB G VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM4 OUTB G VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=2
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
.ends
