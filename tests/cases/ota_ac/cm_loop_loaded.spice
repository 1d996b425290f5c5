* Common-mode loop stand-in of ota_fc, loaded at the break
.subckt ota_fc INP INN OUTP OUTN VCMO IREF CMFB_OUT CMFB_IN VDD VSS
+ params: gm=1m ro=180k co=100f r2=1k c2=300f isupply=150u
+ gcm=1m gs=25u rs=20k cs=50f rout=20k rin=20k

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
* Return each output resistance to VCMO, so that the loop settles with the outputs at VCMO and CMFB_IN at REF.
Rop OUTP VCMO {ro}
Ron OUTN VCMO {ro}
Cop OUTP VSS {co}
Con OUTN VSS {co}

* Supply and reference input
Isupply VDD VSS {isupply}
Rref IREF VSS 10k

* Common-mode drive from CMFB_IN
* Pull both outputs down as CMFB_IN rises, as the pMOS sources of ota_fc do, so that the loop is negative.
Vref REF VSS 0.5
Gcp OUTP VSS CMFB_IN REF {gcm}
Gcn OUTN VSS CMFB_IN REF {gcm}
Rin CMFB_IN REF {rin}

* Common-mode sense with the second pole
Gsp REF SENSE OUTP VCMO {gs/2}
Gsn REF SENSE OUTN VCMO {gs/2}
Rs SENSE REF {rs}
Cs SENSE REF {cs}

* Buffer to CMFB_OUT
Ebuffer BUFFER VSS SENSE VSS 1
Rout BUFFER CMFB_OUT {rout}
.ends
