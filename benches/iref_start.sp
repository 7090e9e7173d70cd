lw_iref start-up: 10 us and 10 ms supply ramps against a start from the operating point
.include ../spice/lw_iref.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* run selection
* run_ic = 1 starts with the supply at vdd and the loop held near its operating point by .ic on
* internal nodes of lw_iref. The .ic values scale with run_ic, so the ramp runs pin those nodes at 0 V.
.param ramp=10u run_ic=0
.param start={run_ic*vdd}
.param pgate_ic={run_ic*(vdd-0.35)} cgate_ic={run_ic*0.33} ngate_ic={run_ic*0.14} kick_ic={run_ic*vdd}

* supply
Vsupply supply 0 pwl(0 {start} 1u {start} {1u+ramp} {vdd})
Rsupply supply VDD 10

X1 VDD 0 ib_cmp ib_cc ib_out ichg itrip vref lw_iref

* next-stage loads
XLCMP ib_cmp ib_cmp 0 0 sg13_lv_nmos w=0.5u l=10u
XLCC ib_cc ib_cc 0 0 sg13_lv_nmos w=0.5u l=10u
XLOUT ib_out ib_out 0 0 sg13_lv_nmos w=0.5u l=10u
Vichg ichg 0 0.35
XRT1 itrip trip_1 0 rppd w=0.5u l=5300u b=0
XRT2 trip_1 trip_2 0 rppd w=0.5u l=5300u b=0
XRT3 trip_2 trip_3 0 rppd w=0.5u l=5300u b=0
XRT4 trip_3 0 0 rppd w=0.5u l=5300u b=0
XLREF 0 vref 0 0 sg13_lv_nmos w=2u l=2u

.ic v(x1.pgate)={pgate_ic} v(x1.cgate)={cgate_ic} v(x1.ngate)={ngate_ic} v(x1.kick)={kick_ic}
.save i(Vichg)

.control
tran 1u 1m
meas tran ichg_ramp10us avg i(Vichg) from=0.8m to=1m
let i_ramp10us_na = ichg_ramp10us*1e9
echo "i_ramp10us_na = $&i_ramp10us_na"

alterparam ramp=10m
reset
tran 10u 11.5m
meas tran ichg_ramp10ms avg i(Vichg) from=11.3m to=11.5m
let i_ramp10ms_na = ichg_ramp10ms*1e9
echo "i_ramp10ms_na = $&i_ramp10ms_na"

alterparam ramp=10u
alterparam run_ic=1
reset
tran 1u 1m
meas tran ichg_ic avg i(Vichg) from=0.8m to=1m
let i_ic_na = ichg_ic*1e9
echo "i_ic_na = $&i_ic_na"
.endc
.end
