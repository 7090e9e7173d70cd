Lode-Warden second conveyor: Z sink current against TMR, as a share of the current in R_n
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* B held at 100 mV, as on a ramp at slow_cold; TMR swept from 0 to 0.65 V
Vdd vdd 0 {vdd}
Ib vdd ib 20n
Vdone done 0 0
Vb b 0 0.1
Vtmr tmr 0 0.2
Vrn rn 0 0

XBIAS vdd 0 ib done pb lw_mult_bias
XC2 vdd 0 b xn xn tmr pb ib lw_mult_ccii2
XP tmrp xm bp xn rn 0 lw_mult_passives
Vtp tmrp 0 0.2
Vxm xm 0 0.2
Vbp bp 0 0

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
