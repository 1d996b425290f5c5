v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_codes: staircase of the correction C-DAC through all 256 codes, the cross-check of cdac_weights} -400 -700 0 0 0.5 0.5 {}
T {Reset at mid-scale (code 128) until 3 ns. The code then steps from 0 to 255, each code held for 2 ns from 4.1 + 2k ns and read 1.9 ns after its edge.} -400 -640 0 0 0.3 0.3 {}
T {Each output drives 250 fF to VSS and 1 TOhm to VCMO, as in cdac_weights.} -400 -610 0 0 0.3 0.3 {}
C {blocks/cdac_da/cdac_da.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -200 0 0 {name=l1 lab=D7}
C {lab_pin.sym} -180 -160 0 0 {name=l2 lab=D6}
C {lab_pin.sym} -180 -120 0 0 {name=l3 lab=D5}
C {lab_pin.sym} -180 -80 0 0 {name=l4 lab=D4}
C {lab_pin.sym} -180 -40 0 0 {name=l5 lab=D3}
C {lab_pin.sym} -180 0 0 0 {name=l6 lab=D2}
C {lab_pin.sym} -180 40 0 0 {name=l7 lab=D1}
C {lab_pin.sym} -180 80 0 0 {name=l8 lab=D0}
C {lab_pin.sym} -180 120 0 0 {name=l9 lab=RST}
C {lab_pin.sym} -180 160 0 0 {name=l10 lab=VCMO}
C {lab_pin.sym} 180 -40 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 180 40 0 1 {name=l12 lab=OUTN}
C {lab_pin.sym} 0 -300 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 0 300 0 0 {name=l14 lab=VSS}
C {vsource.sym} -400 -300 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -400 -270 0 0 {name=l16 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vss value=0}
C {lab_pin.sym} -300 -330 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -300 -270 0 0 {name=l18 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vcmo value="dc \{vdd/2\}"}
C {lab_pin.sym} -200 -330 0 0 {name=l19 lab=VCMO}
C {lab_pin.sym} -200 -270 0 0 {name=l20 lab=0}
C {vsource.sym} -100 -300 0 0 {name=Vrst value="pwl(0 \{vdd\} 3n \{vdd\} 3.05n 0)"}
C {lab_pin.sym} -100 -330 0 0 {name=l21 lab=RST}
C {lab_pin.sym} -100 -270 0 0 {name=l22 lab=0}
C {vsource.sym} -1100 500 0 0 {name=Vd0 value="pulse(0 \{vdd\} 6.1n 50p 50p 1.95n 4n)"}
C {lab_pin.sym} -1100 470 0 0 {name=l23 lab=D0}
C {lab_pin.sym} -1100 530 0 0 {name=l24 lab=0}
C {vsource.sym} -1000 500 0 0 {name=Vd1 value="pulse(0 \{vdd\} 8.1n 50p 50p 3.95n 8n)"}
C {lab_pin.sym} -1000 470 0 0 {name=l25 lab=D1}
C {lab_pin.sym} -1000 530 0 0 {name=l26 lab=0}
C {vsource.sym} -900 500 0 0 {name=Vd2 value="pulse(0 \{vdd\} 12.1n 50p 50p 7.95n 16n)"}
C {lab_pin.sym} -900 470 0 0 {name=l27 lab=D2}
C {lab_pin.sym} -900 530 0 0 {name=l28 lab=0}
C {vsource.sym} -800 500 0 0 {name=Vd3 value="pulse(0 \{vdd\} 20.1n 50p 50p 15.95n 32n)"}
C {lab_pin.sym} -800 470 0 0 {name=l29 lab=D3}
C {lab_pin.sym} -800 530 0 0 {name=l30 lab=0}
C {vsource.sym} -700 500 0 0 {name=Vd4 value="pulse(0 \{vdd\} 36.1n 50p 50p 31.95n 64n)"}
C {lab_pin.sym} -700 470 0 0 {name=l31 lab=D4}
C {lab_pin.sym} -700 530 0 0 {name=l32 lab=0}
C {vsource.sym} -600 500 0 0 {name=Vd5 value="pulse(0 \{vdd\} 68.1n 50p 50p 63.95n 128n)"}
C {lab_pin.sym} -600 470 0 0 {name=l33 lab=D5}
C {lab_pin.sym} -600 530 0 0 {name=l34 lab=0}
C {vsource.sym} -500 500 0 0 {name=Vd6 value="pulse(0 \{vdd\} 132.1n 50p 50p 127.95n 256n)"}
C {lab_pin.sym} -500 470 0 0 {name=l35 lab=D6}
C {lab_pin.sym} -500 530 0 0 {name=l36 lab=0}
C {vsource.sym} -400 500 0 0 {name=Vd7 value="pwl(0 \{vdd\} 4.1n \{vdd\} 4.15n 0 260.1n 0 260.15n \{vdd\})"}
C {lab_pin.sym} -400 470 0 0 {name=l37 lab=D7}
C {lab_pin.sym} -400 530 0 0 {name=l38 lab=0}
C {capa.sym} 300 -40 0 0 {name=Cp value=250f m=1}
C {lab_pin.sym} 300 -70 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 300 -10 0 0 {name=l40 lab=VSS}
C {capa.sym} 400 -40 0 0 {name=Cn value=250f m=1}
C {lab_pin.sym} 400 -70 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 400 -10 0 0 {name=l42 lab=VSS}
C {res.sym} 300 100 0 0 {name=Rp value=1T m=1}
C {lab_pin.sym} 300 70 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 300 130 0 0 {name=l44 lab=VCMO}
C {res.sym} 400 100 0 0 {name=Rn value=1T m=1}
C {lab_pin.sym} 400 70 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 400 130 0 0 {name=l46 lab=VCMO}
C {code_shown.sym} 600 -700 0 0 {name=MEASURE only_toplevel=true value="
.control
* Transient on a grid of 2 ns
* Tighten reltol to 1e-4 as in cdac_weights. The grid point 6 + 2k ns reads code k 1.9 ns after its edge.
option reltol=1e-4
tran 2n 518n
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
let level = vdiff[3,258]

* DNL of the staircase, against its end-point LSB
let lsb_codes_v = (level[255] - level[0]) / 255
let dnl_codes = (level[1,255] - level[0,254]) / lsb_codes_v - 1
let dnl_codes_max_lsb = vecmax(abs(dnl_codes))

* Bit weights from code 128 and 128 plus or minus one bit
let weight = vector(8)
let bit = 0
while bit lt 7
  let weight[bit] = level[128 + 2 ^ bit] - level[128]
  let bit = bit + 1
end
let weight[7] = level[128] - level[0]

* Output at every code from the weights
let code = vector(256)
let rebuilt = 0 * code
let bit = 0
while bit lt 8
  let rebuilt = rebuilt + weight[bit] * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
  let bit = bit + 1
end

* DNL from the weights, as cdac_weights computes it
let lsb_weights_v = rebuilt[255] / 255
let dnl_weights = (rebuilt[1,255] - rebuilt[0,254]) / lsb_weights_v - 1

* Largest difference of the two DNL values at any transition
let weights_agreement_lsb = vecmax(abs(dnl_codes - dnl_weights))
print dnl_codes_max_lsb weights_agreement_lsb lsb_codes_v lsb_weights_v
.endc
"}
