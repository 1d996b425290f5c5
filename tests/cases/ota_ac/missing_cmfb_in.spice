* Two-pole stand-in of ota_fc without its CMFB_IN port
.subckt ota_fc INP INN OUTP OUTN VCMO IREF CMFB_OUT VDD VSS
+ params: gm=1m ro=180k co=100f r2=1k c2=300f isupply=150u

* Input halves through the second pole
Ep XP VSS INP INN 0.5
Rp XP MP {r2}
Cp MP VSS {c2}
En XN VSS INN INP 0.5
Rn XN MN {r2}
Cn MN VSS {c2}

* Output transconductors
Gp VSS OUTP MP VSS {gm}
Gn VSS OUTN MN VSS {gm}

* Output resistance and capacitance
* Return each output resistance to VCMO, so that the outputs sit at VCMO without the CMFB pins.
Rop OUTP VCMO {ro}
Ron OUTN VCMO {ro}
Cop OUTP VSS {co}
Con OUTN VSS {co}

* Supply and reference input
Isupply VDD VSS {isupply}
Rref IREF VSS 10k

* CMFB pins
* Give the CMFB pins a one-pole loop of their own that leaves the outputs alone. The bench divides by the
* current into CMFB_IN, so open pins would stop its common-mode section.
Vref REF VSS 0.5
Gloop CMFB_OUT REF CMFB_IN REF 100u
Rloop CMFB_OUT REF 100k
Cloop CMFB_OUT REF 50f
Cin CMFB_IN VSS 20f
.ends
