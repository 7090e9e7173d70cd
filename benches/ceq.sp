Lode-Warden multiplier core: C_eq seen at TMR, ring closed, with lw_mult's loads and lw_iref's bias
.include ../spice/lw_iref.sp
.include ../spice/lw_mult.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* The DC point is held as in cc_loop: TMR through 1e12 H at vtmr, and a sink at the top of C_m
* standing in for the C_m current of a ramp. lw_iref supplies IB_CC and ICHG, so both are the
* corner's own (at fast_hot they run 30% above typical, which moves B and the conveyors' currents).
* A ramp puts ICHG C_m / C_eq into C_m, and that ratio is 24 / 328 at every corner because the
* cap corner scales C_m and C_TMR alike, so the sink is set to that share of the ICHG read at
* each level. The multiplier's own error changes the share by a few percent at most.
* C_eq is fitted, not read off a capacitive impedance: we take the imaginary part of the admittance
* at TMR over omega, so the conductance in parallel (1 to 2 nS at typical, up to 16 nS at fast_hot with
* TMR at 0.25 V) drops out. 10 Hz is far below the ring's crossover, and the fit there is flat within
* 1% from 0.4 to 40 Hz.
.param vtmr=0.35 ic=3.7n
Vsup vin 0 {vdd}
Rsup vin vdd 10
Vdis dis 0 0
Vdone done 0 0
Vv0 v0 0 0.2
Vtmr vt 0 {vtmr}
Lfeed vt tmr 1e12
Isink xm 0 {ic}
Iac 0 tmr dc 0 ac 1

.include benches/iref_bias.inc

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
  op
  let ichg = i(Vichg)
  let ichg_na = ichg * 1e9
  let sink = ichg * 24 / 328
  echo "ichg_na = $&ichg_na"
  * a reference left in its zero-current state voids the run
  if ichg < 20n
    echo "Error: lw_iref did not start, ICHG = $&ichg_na nA"
    quit 1
  end
  alterparam ic = $&sink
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
