v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_weights: bit weights of the correction C-DAC, and its DNL computed from them} -400 -700 0 0 0.5 0.5 {}
T {Reset at mid-scale (code 128) until 3 ns. From 4 ns the code steps every 2 ns through 129, 130, 132, ... 192, then 0, and back to 128.} -400 -640 0 0 0.3 0.3 {}
T {Each code holds one bit away from mid-scale, bit 7 cleared and bits 0 to 6 set. Each output drives 250 fF to VSS and 1 TOhm to VCMO.} -400 -610 0 0 0.3 0.3 {}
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
C {vsource.sym} -1100 500 0 0 {name=Vd0 value="pwl(0 0 4n 0 4.05n \{vdd\} 6n \{vdd\} 6.05n 0)"}
C {lab_pin.sym} -1100 470 0 0 {name=l23 lab=D0}
C {lab_pin.sym} -1100 530 0 0 {name=l24 lab=0}
C {vsource.sym} -1000 500 0 0 {name=Vd1 value="pwl(0 0 6n 0 6.05n \{vdd\} 8n \{vdd\} 8.05n 0)"}
C {lab_pin.sym} -1000 470 0 0 {name=l25 lab=D1}
C {lab_pin.sym} -1000 530 0 0 {name=l26 lab=0}
C {vsource.sym} -900 500 0 0 {name=Vd2 value="pwl(0 0 8n 0 8.05n \{vdd\} 10n \{vdd\} 10.05n 0)"}
C {lab_pin.sym} -900 470 0 0 {name=l27 lab=D2}
C {lab_pin.sym} -900 530 0 0 {name=l28 lab=0}
C {vsource.sym} -800 500 0 0 {name=Vd3 value="pwl(0 0 10n 0 10.05n \{vdd\} 12n \{vdd\} 12.05n 0)"}
C {lab_pin.sym} -800 470 0 0 {name=l29 lab=D3}
C {lab_pin.sym} -800 530 0 0 {name=l30 lab=0}
C {vsource.sym} -700 500 0 0 {name=Vd4 value="pwl(0 0 12n 0 12.05n \{vdd\} 14n \{vdd\} 14.05n 0)"}
C {lab_pin.sym} -700 470 0 0 {name=l31 lab=D4}
C {lab_pin.sym} -700 530 0 0 {name=l32 lab=0}
C {vsource.sym} -600 500 0 0 {name=Vd5 value="pwl(0 0 14n 0 14.05n \{vdd\} 16n \{vdd\} 16.05n 0)"}
C {lab_pin.sym} -600 470 0 0 {name=l33 lab=D5}
C {lab_pin.sym} -600 530 0 0 {name=l34 lab=0}
C {vsource.sym} -500 500 0 0 {name=Vd6 value="pwl(0 0 16n 0 16.05n \{vdd\} 18n \{vdd\} 18.05n 0)"}
C {lab_pin.sym} -500 470 0 0 {name=l35 lab=D6}
C {lab_pin.sym} -500 530 0 0 {name=l36 lab=0}
C {vsource.sym} -400 500 0 0 {name=Vd7 value="pwl(0 \{vdd\} 18n \{vdd\} 18.05n 0 20n 0 20.05n \{vdd\})"}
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
* Transient read on a grid of 100 ps
* Tighten reltol to 1e-4. At the default of 1e-3 the charge on the floating top nodes wanders by about
* 0.01 LSB between the reads. Let steps grow to 1 ns where the levels stand still, since linearize
* interpolates the grid from the points that the step control places.
option reltol=1e-4
tran 100p 22n 0 1n
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)

* Bit weights
* Read each level 100 ps before the next edge: mid-scale at grid index 39 and 219, bit k alone set at
* 59 + 20k, and bit 7 alone cleared at 199. Take mid-scale at each read by interpolating between its two
* reads, so that a slow drift of the floating top nodes cancels.
let first = vdiff[39]
let last = vdiff[219]
let weight = vector(8)
let bit = 0
let read = 0
let middle = 0
while bit lt 7
  let read = 59 + 20 * bit
  let middle = first + (last - first) * (read - 39) / 180
  let weight[bit] = vdiff[read] - middle
  let bit = bit + 1
end

* Take bit 7 from its clearing, which steps the output down
let middle = first + (last - first) * (199 - 39) / 180
let weight[7] = middle - vdiff[199]

* Check each weight against its design value of 2^k times 1.25 mV
let weight_ratio = weight / (1.25m * 2 ^ vector(8))
let outside = vecmax((weight_ratio lt 0.5) + (weight_ratio gt 2))

* Output at every code
let code = vector(256)
let level = 0 * code
let bit = 0
while bit lt 8
  let level = level + weight[bit] * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
  let bit = bit + 1
end

* DNL of the 255 code transitions, against the average LSB
let lsb_out_v = level[255] / 255
let range_v = level[255] / 2
let midscale_drift_lsb = (last - first) / lsb_out_v
let dnl = (level[1,255] - level[0,254]) / lsb_out_v - 1
let dnl_max_lsb = vecmax(abs(dnl))
let weight_0_lsb = weight[0] / lsb_out_v
let weight_1_lsb = weight[1] / lsb_out_v
let weight_2_lsb = weight[2] / lsb_out_v
let weight_3_lsb = weight[3] / lsb_out_v
let weight_4_lsb = weight[4] / lsb_out_v
let weight_5_lsb = weight[5] / lsb_out_v
let weight_6_lsb = weight[6] / lsb_out_v
let weight_7_lsb = weight[7] / lsb_out_v

* Print the figures, or void the run
* A weight of the wrong sign or far from its design value means a bit is wired or measured wrongly, and
* its DNL would be meaningless. Print no figure then, and an error line that voids the run.
if outside gt 0
  echo Error: cdac_weights: a bit weight lies outside 0.5 to 2 times its design value and voids the run
  print weight_ratio
else
  print dnl_max_lsb lsb_out_v range_v midscale_drift_lsb
  print weight_0_lsb weight_1_lsb weight_2_lsb weight_3_lsb
  print weight_4_lsb weight_5_lsb weight_6_lsb weight_7_lsb
end
.endc
"}
