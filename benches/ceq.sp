Lode-Warden multiplier core: C_eq seen at TMR, ring closed, with lw_mult's loads and bias
.include ../spice/lw_mult.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* The DC point is held as in cc_loop: TMR through 1e12 H at vtmr, and a sink at the top of C_m
* standing in for the C_m current of a nominal ramp (50 nA into 328 pF puts 3.7 nA into C_m).
* C_eq is fitted, not read off a capacitive impedance: we take the imaginary part of the admittance
* at TMR over omega, so the conductance in parallel (1 nS at typical, up to 9 nS at fast_hot) drops out.
* 10 Hz is far below the ring's crossover, and the fit there is flat within 1% from 0.4 to 40 Hz.
.param vtmr=0.35 ic=3.7n
Vsup vin 0 {vdd}
Rsup vin vdd 10
Ib vdd ib 20n
Ichg vdd ichg 50n
Vdis dis 0 0
Vdone done 0 0
Vv0 v0 0 0.2
Vtmr vt 0 {vtmr}
Lfeed vt tmr 1e12
Isink xm 0 {ic}
Iac 0 tmr dc 0 ac 1

XCORE vdd 0 tmr tmr xm xm b b xn xn pb ib lw_mult_core
XCTL vdd 0 ichg tmr xm v0 dis done ib pb lw_mult

.control
let levels = vector(3)
let levels[0] = 0.25
let levels[1] = 0.35
let levels[2] = 0.45
let k = 0
while k < 3
  let v = levels[k]
  alterparam vtmr = $&v
  reset
  ac lin 1 10 10
  let ceq = imag(1 / v(tmr)) / (2 * pi * real(frequency)) * 1e12
  let phase = 180 / pi * cph(v(tmr))
  echo "ceq_pf = $&ceq"
  echo "ceq_phase_deg = $&phase"
  let k = k + 1
end
.endc
.end
