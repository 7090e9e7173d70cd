Lode-Warden multiplier loops: each conveyor's own loop and the ring, broken at each conveyor
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* Loop gain T = -v(return)/v(inject), broken by 1e12 H between a pair of the core's pins and driven
* at the input pin through 1 F.
* A break that is not selected has 1 uH and 1 aF, so the loop stays closed. While a conveyor's own
* loop is measured, the ring is held open at the first conveyor's Y by 1e12 H and 1 F to ground.
* The DC point is held by the bench: TMR through 1e12 H at vtmr, and a sink of ic at the top of C_m
* stands in for the C_m current of a ramp.
.param brk=1 vtmr=0.2 ic=0
.param l1={brk==3 ? 1e-6 : 1e12} c1={brk==1 ? 1 : 1e-18} g1={brk==2 || brk==4 ? 1 : 1e-18}
.param l2={brk==2 ? 1e12 : 1e-6} c2={brk==2 ? 1 : 1e-18}
.param l3={brk==3 ? 1e12 : 1e-6} c3={brk==3 ? 1 : 1e-18}
.param l4={brk==4 ? 1e12 : 1e-6} c4={brk==4 ? 1 : 1e-18}

Vdd vdd 0 {vdd}
Vac ac 0 dc 0 ac 1
Vdis dis 0 0
Vdone done 0 0
Vv0 v0 0 0.2
Vtmr vt 0 {vtmr}
Lfeed vt tmr 1e12
Isink xm 0 {ic}
.include benches/iref_bias.inc

* the drawn core by its paired pins, and lw_mult for its bias and its loads on TMR and the top of C_m
XCORE vdd 0 y1 tmr xm xs1 b y2 xn xs2 pb ib lw_mult_core
XCTL vdd 0 ichg tmr xm v0 dis done ib pb lw_mult

* 1: ring at the first conveyor, 2: first conveyor's own loop, 3: ring at the second, 4: second's own loop
L1 tmr y1 {l1}
C1 ac y1 {c1}
C1G y1 0 {g1}
L2 xm xs1 {l2}
C2 ac xs1 {c2}
L3 b y2 {l3}
C3 ac y2 {c3}
L4 xn xs2 {l4}
C4 ac xs2 {c4}

.control
set wr_singlescale
set wr_vecnames
let points = vector(3)
let levels = vector(3)
let levels[0] = 0.2
let levels[1] = 0.4
let levels[2] = 0.6
let currents = vector(3)
let currents[0] = 0
let currents[1] = 3e-9
let currents[2] = 3e-9
let k = 0
while k < 3
  let v = levels[k]
  let i = currents[k]
  alterparam vtmr = $&v
  alterparam ic = $&i
  alterparam brk = 1
  reset
  ac dec 20 1 100meg
  let t_real = real(-v(tmr)/v(y1))
  let t_imag = imag(-v(tmr)/v(y1))
  wrdata loop_cc1_ring_{$&k}.txt t_real t_imag
  alterparam brk = 2
  reset
  ac dec 20 1 100meg
  let t_real = real(-v(xm)/v(xs1))
  let t_imag = imag(-v(xm)/v(xs1))
  wrdata loop_cc1_own_{$&k}.txt t_real t_imag
  alterparam brk = 3
  reset
  ac dec 20 1 100meg
  let t_real = real(-v(b)/v(y2))
  let t_imag = imag(-v(b)/v(y2))
  wrdata loop_cc2_ring_{$&k}.txt t_real t_imag
  alterparam brk = 4
  reset
  ac dec 20 1 100meg
  let t_real = real(-v(xn)/v(xs2))
  let t_imag = imag(-v(xn)/v(xs2))
  wrdata loop_cc2_own_{$&k}.txt t_real t_imag
  let k = k + 1
end
.endc
.end
