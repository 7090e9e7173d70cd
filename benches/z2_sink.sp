Lode-Warden second conveyor: Z sink current against TMR, as a share of the current in R_n
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* The core runs with its ring broken between Y1 and Z2: Y1 and the top of C_m sit at V0, B at
* 100 mV as on a ramp at slow_cold, and Z2 is swept from 0 to 0.65 V. R_n returns to VSS inside
* the core, so its current is read from a bench copy of the same rhigh unit driven to V(X2).
Vdd vdd 0 {vdd}
Ib vdd ib 20n
Ichg vdd ichg 50n
Vdis dis 0 0
Vdone done 0 0
Vv0 v0 0 0.2
Vy1 y1 0 0.2
Vb b 0 0.1
Vz1 z1 0 0.1
Vtmr tmr 0 0.2
Vctl tctl 0 0.2

XCORE vdd 0 y1 tmr xm xm z1 b xn xn pb ib lw_mult_core
XCTL vdd 0 ichg tctl xm v0 dis done ib pb lw_mult

* R_n copy
Ecopy copy 0 xn 0 1
Vrn copy rn 0
XRCOPY rn 0 0 rhigh w=0.5u l=846u b=0

.control
set wr_singlescale
set wr_vecnames
dc Vtmr 0 0.65 0.005
let ratio = -i(Vtmr) / i(Vrn)
wrdata z2_sink.txt ratio
meas dc z2_ratio_v0 find ratio at=0.18
meas dc z2_ratio_top find ratio at=0.65
meas dc z2_ratio_min min ratio from=0.18 to=0.65
.endc
.end
