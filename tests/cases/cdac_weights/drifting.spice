* Planted stand-in of cdac_da, the ideal one with its P top node drifting
* Deliberate test input, and no model of the cell. A current of 1 uA into TOPP charges it steadily once
* the reset opens, so that mid-scale ramps by about 2 LSB over the run. tests/test_cdac_weights.py expects
* the weights of the ideal stand-in and the drift of its hand calculation.
.subckt cdac_da D7 D6 D5 D4 D3 D2 D1 D0 RST VCMO OUTP OUTN VDD VSS
+ params: unit=4.096f attenuation=47.09175f leak=1u

* Capacitors
* Take the values of cap_cmim at cap_typ, 1.5 fF/um2 of area and 0.04 fF/um of edge, for squares of
* 1.6 um (unit) and 5.55 um (attenuation).

* Binary groups, termination and attenuation, P side
C7P TOPP B7P {128 * unit}
C6P TOPP B6P {64 * unit}
C5P TOPP B5P {32 * unit}
C4P TOPP B4P {16 * unit}
C3P TOPP B3P {8 * unit}
C2P TOPP B2P {4 * unit}
C1P TOPP B1P {2 * unit}
C0P TOPP B0P {unit}
CTP TOPP VSS {unit}
CAP TOPP OUTP {attenuation}

* Binary groups, termination and attenuation, N side
C7N TOPN B7N {128 * unit}
C6N TOPN B6N {64 * unit}
C5N TOPN B5N {32 * unit}
C4N TOPN B4N {16 * unit}
C3N TOPN B3N {8 * unit}
C2N TOPN B2N {4 * unit}
C1N TOPN B1N {2 * unit}
C0N TOPN B0N {unit}
CTN TOPN VSS {unit}
CAN TOPN OUTN {attenuation}

* Bottom-plate drivers
* Drive the P plates with D and the N plates with its complement.
Bdrive7P B7P VSS V = v(D7, VSS)
Bdrive7N B7N VSS V = v(VDD, D7)
Bdrive6P B6P VSS V = v(D6, VSS)
Bdrive6N B6N VSS V = v(VDD, D6)
Bdrive5P B5P VSS V = v(D5, VSS)
Bdrive5N B5N VSS V = v(VDD, D5)
Bdrive4P B4P VSS V = v(D4, VSS)
Bdrive4N B4N VSS V = v(VDD, D4)
Bdrive3P B3P VSS V = v(D3, VSS)
Bdrive3N B3N VSS V = v(VDD, D3)
Bdrive2P B2P VSS V = v(D2, VSS)
Bdrive2N B2N VSS V = v(VDD, D2)
Bdrive1P B1P VSS V = v(D1, VSS)
Bdrive1N B1N VSS V = v(VDD, D1)
Bdrive0P B0P VSS V = v(D0, VSS)
Bdrive0N B0N VSS V = v(VDD, D0)

* Top-node reset to VCMO
* Close the switches while RST is above half the supply.
Bhalf HALF VSS V = v(VDD, VSS) / 2
SresetP TOPP VCMO RST HALF reset
SresetN TOPN VCMO RST HALF reset
* Drift
Ileak VSS TOPP {leak}
.model reset sw vt=0 vh=0 ron=100 roff=1e15
.ends
