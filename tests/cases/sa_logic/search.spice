* SA logic on an ideal comparator
*
* One conversion of the SA logic alone. The comparator reports the analog code of the D lines below a target,
* so the search ends on the largest code below it. PH1 holds mid-scale until 17 ns, CLKC rises at 32.5, 34.5,
* ... 46.5 ns for 1.0 ns, and TOGGLE rises at 49 ns.
.param vdd=1.08
.param target=77.3
.include sa_logic.spice
Vph1 PH1 0 pwl(0 {vdd} 17n {vdd} 17.05n 0)
Vclkc CLKC 0 pwl(0 0 32.5n 0 32.55n {vdd} 33.5n {vdd} 33.55n 0 34.5n 0 34.55n {vdd} 35.5n {vdd} 35.55n 0
+ 36.5n 0 36.55n {vdd} 37.5n {vdd} 37.55n 0 38.5n 0 38.55n {vdd} 39.5n {vdd} 39.55n 0
+ 40.5n 0 40.55n {vdd} 41.5n {vdd} 41.55n 0 42.5n 0 42.55n {vdd} 43.5n {vdd} 43.55n 0
+ 44.5n 0 44.55n {vdd} 45.5n {vdd} 45.55n 0 46.5n 0 46.55n {vdd} 47.5n {vdd} 47.55n 0)
Vtoggle TOGGLE 0 pwl(0 0 49n 0 49.05n {vdd})
Bcode CODE 0 V = (v(D7) * 128 + v(D6) * 64 + v(D5) * 32 + v(D4) * 16 + v(D3) * 8 + v(D2) * 4 + v(D1) * 2
+ + v(D0)) / {vdd}
Bcompn COMPN 0 V = {vdd} * (v(CODE) < target)
Bcompp COMPP 0 V = {vdd} - v(COMPN)
xsa COMPP COMPN CLKC PH1 TOGGLE D7 D6 D5 D4 D3 D2 D1 D0 sa_logic
.control
tran 10p 52n
meas tran reset_code find v(code) at=20n
meas tran final_code find v(code) at=48.9n
meas tran toggled_code find v(code) at=51n
meas tran clock_fall when v(clkc)=0.54 fall=1
meas tran bit6_rise when v(d6)=0.54 rise=1
let sa_delay_s = bit6_rise - clock_fall
print sa_delay_s
.endc
.end
