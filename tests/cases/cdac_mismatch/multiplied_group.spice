* Test input in the form of Magic's extraction of cdac_da, written by hand
* Group 7 of side P is one device with m=128, the form that design review R8 refuses.
.subckt cdac_da D7 D6 D5 D4 D3 D2 D1 D0 RST VCMO OUTP OUTN VDD VSS
X0 topp b7p cap_cmim l=1.6u w=1.6u m=128
X1 topp VSS cap_cmim l=1.6u w=1.6u
Cw0 b7p topp 2.1167e-14
.ends cdac_da
