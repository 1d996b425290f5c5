* Extracted-netlist stand-in for doc/scripts/node_capacitance.py
.subckt pair LP LN VDD VSS
X0 LP LN VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 LP VSS 3.5f
C1 LN VSS 2.5f
C2 LP LN 1e-15
C3 LN LP 0.5q
C4 VDD LP 4.0e-15
.ends
