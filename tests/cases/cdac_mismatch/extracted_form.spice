* Test input in the form of Magic's extraction of cdac_da, written by hand
* It holds groups 0 to 2 of each side, a dummy unit, two drivers and wiring capacitance, and no group 7. Inner nets
* are in lower case, as Magic writes them.
.subckt cdac_da D7 D6 D5 D4 D3 D2 D1 D0 RST VCMO OUTP OUTN VDD VSS
X0 topp b2p cap_cmim l=1.6u w=1.6u
X1 topn b2n cap_cmim l=1.6u w=1.6u
X2 VSS VSS cap_cmim l=1.6u w=1.6u
X3 topp b2p cap_cmim l=1.6u w=1.6u
X4 topn b1n cap_cmim l=1.6u w=1.6u
X5 topp b1p cap_cmim l=1.6u w=1.6u
X6 topp b0p cap_cmim l=1.6u w=1.6u
X7 topn b2n cap_cmim l=1.6u w=1.6u
X8 topp b2p cap_cmim
+ l=1.6u w=1.6u
X9 topn b0n cap_cmim l=1.6u w=1.6u
X10 topp b1p cap_cmim l=1.6u w=1.6u
X11 topn b2n cap_cmim l=1.6u w=1.6u
X12 topp b2p cap_cmim l=1.6u w=1.6u
X13 topn b1n cap_cmim l=1.6u w=1.6u
X14 b2p db2 VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u
X15 b2p db2 VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X16 topp OUTP cap_cmim l=5.55u w=5.55u
X17 topp VSS cap_cmim l=1.6u w=1.6u
X18 topn b2n cap_cmim l=1.6u w=1.6u
Cw0 b2p topp 2.1167e-16
Cw1 b2p VSS 1.2738e-16
Cw2 topp VSS 4.8499e-16
Cw3 b2n topn 2.1167e-16
Cw4 topn untied_substrate 4.8499e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac_da
