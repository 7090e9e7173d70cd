Lode-Warden V0 hold loop, broken at the buffer's sense input, with C_TMR and the top of C_m as its load
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* The DIS state: a bench copy of the hold buffer has its switches on and ICHG as its tail. lw_mult
* runs with DIS low for its bias, C_TMR and the core's loads, so its own buffer is off, and its ICHG
* pin is tied to TMR. lw_iref gives the tail and IB the corner's own currents.
* T = -v(out)/v(os), broken by 1e12 H and driven at the sense input through 1 F.
Vdd vdd 0 {vdd}
Vac ac 0 dc 0 ac 1
Vdis dis 0 {vdd}
Vdisn disn 0 0
Vlow low 0 0
Vv0 v0 0 0.2
.include benches/iref_bias.inc

* the drawn core by its pins, joined as at the top level
XCORE vdd 0 tmr tmr xm xm b b xn xn pb ib lw_mult_core
XCTL vdd 0 tmr tmr xm v0 low low ib pb lw_mult
XHOLD vdd 0 v0 out os tmr xm ichg dis disn lw_mult_hold

Lbreak out os 1e12
Cinject ac os 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
let t_real = real(-v(out)/v(os))
let t_imag = imag(-v(out)/v(os))
wrdata hold_loop.txt t_real t_imag
.endc
.end
